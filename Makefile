PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/jewlna.toml
BENCHES := rf noise function p1db iip3 rf_bypass noise_bypass p1db_bypass mode_change
BLOCKS := lna_core lna_bias lna_replica lna_tank lna_bypass
RF_BLOCKS := lna_core lna_tank lna_bypass
TOP := lna_top
TOP_SCHEMATICS := ip/lna_top.sp $(BLOCKS:%=ip/%.sp)
PDK_ROOT ?= /opt/pdk
comma := ,
empty :=
space := $(empty) $(empty)
KLAYOUT ?= klayout
export KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: touchstone all test signoff ci gmid blocks gds extracted rules breakdown images model datasheet clean

all: gds extracted
	$(SIGNOFF) sim $(MAIN) $(BENCHES) --corner tt --samples 0 --out build/signoff/typical
	cat build/signoff/typical/spec/table.md

test:
	$(PYTHON) -m pytest -q tests

gmid:
	$(SIGNOFF) sim $(MAIN) gmid --corner tt

blocks: gds extracted
	$(SIGNOFF) sim benches/blocks.toml bias tank tank_stress --corner tt

# the sweeps run at tt only, each in its own folder under build/signoff/datasheet.sim.*
datasheet:
	for sweep in sweep_bias sweep_fingers sweep_cex; do \
	  $(SIGNOFF) sim benches/datasheet.toml $$sweep --corner tt || exit 1; done
	test -d build/signoff/jewlna.sim.gmid/spec/gmid/tt || $(MAKE) gmid
	test -d "build/signoff/blocks.sim.bias+tank+tank_stress/spec/tank/tt" || $(MAKE) blocks
	$(PYTHON) tools/datasheet_plots.py

breakdown: gds extracted
	$(SIGNOFF) sim $(MAIN) noise_breakdown --corner tt

# two-port with noise parameters at tt for system simulation, left in build/
touchstone: gds extracted
	$(SIGNOFF) sim $(MAIN) rf noise --corner tt --samples 0 --out build/signoff/touchstone
	$(PYTHON) tools/touchstone.py build/signoff/touchstone/spec/rf/tt build/signoff/touchstone/spec/noise/tt build/jewlna_tt.s2p

images: gds
	@mkdir -p doc/images
	for block in $(BLOCKS) $(TOP); do \
	  $(KLAYOUT) -zz -r tools/layout_png.py -rd gds=build/gds/$$block.gds -rd png=doc/images/$$block.png || exit 1; done

gds: $(BLOCKS:%=build/gds/%.gds) build/gds/$(TOP).gds

# the kit's pcell library writes fixed-name files into the temp folder, so two builds side by
# side (the planted faults) can delete each other's; each block gets a temp folder of its own
build/gds/%.gds: layout/%.py ip/%.sp
	@mkdir -p build/gds build/tmp/$*
	TMPDIR=$(abspath build/tmp/$*) $(KLAYOUT) -zz -r $< -rd output=$@

build/gds/lna_bias.gds build/gds/lna_replica.gds build/gds/lna_bypass.gds: layout/draw.py

# the assembly reads the blocks' GDS
build/gds/$(TOP).gds: $(BLOCKS:%=build/gds/%.gds)

rules: gds
	@ls build/gds/*.gds >/dev/null 2>&1 || { echo "rules: no GDS file in build/gds" >&2; exit 1; }
	$(PYTHON) tools/rules.py build/gds/*.gds

# the rf blocks are simulated with their fingers joined again, see tools/extracted.py
extracted: $(RF_BLOCKS:%=build/extracted/jewlna/%.spice) build/extracted/jewlna/$(TOP).spice

build/extracted/jewlna/%.spice: build/gds/%.gds ip/%.sp tools/extracted.py
	$(SIGNOFF) extract layout/extract.toml $*
	$(PYTHON) tools/extracted.py $* ip/$*.sp build/extracted/$*.spice $@

# the assembly is extracted flat: Magic matches it without the ESD diodes, which it can't
# extract, and the rf blocks' fingers are joined and the diodes written back afterwards
build/extracted/jewlna/$(TOP).spice: build/gds/$(TOP).gds $(TOP_SCHEMATICS) tools/extracted.py
	$(PYTHON) tools/extracted.py --bare ip/$(TOP).sp build/schematic/$(TOP).sp
	$(SIGNOFF) extract layout/extract.toml $(TOP)
	$(PYTHON) tools/extracted.py $(TOP) $(subst $(space),$(comma),$(TOP_SCHEMATICS)) build/extracted/$(TOP).spice $@ \
	  --rebuild xcore,xtank

signoff: gds extracted
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

ci: model test rules signoff
	@echo "== signoff/pending"; cat signoff/pending

model:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/jewlna_model_tb.vvp model/jewlna_model.sv model/jewlna_model_tb.sv
	vvp -n build/model/jewlna_model_tb.vvp
	verilator --binary -j 1 --Mdir build/model/verilator --top-module jewlna_model_tb \
	  -o jewlna_model_tb model/jewlna_model.sv model/jewlna_model_tb.sv
	build/model/verilator/jewlna_model_tb

clean:
	rm -rf build
