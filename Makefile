PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
MAIN := signoff/jewlna.toml
BENCHES := rf noise function p1db iip3

.PHONY: all test signoff ci gmid blocks clean

all:
	$(SIGNOFF) sim $(MAIN) $(BENCHES) --corner tt --samples 0 --out build/signoff/typical
	cat build/signoff/typical/spec/table.md

test:
	$(PYTHON) -m pytest -q tests

gmid:
	$(SIGNOFF) sim $(MAIN) gmid --corner tt

blocks:
	$(SIGNOFF) sim $(MAIN) bias tank tank_stress --corner tt

signoff:
	@set -e; for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
	  echo "== signoff run $$config"; $(SIGNOFF) run $$config; done

ci: test signoff
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
