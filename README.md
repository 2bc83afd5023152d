# jewlna

jewlna is the 2.45 GHz receive low-noise amplifier of a wireless microcontroller's radio, on IHP
SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 105 C). It is an inductively degenerated
cascode with an extra capacitor Cex across the input device's gate and source, sized by
power-constrained simultaneous noise and input matching (PCSNIM), so that the optimum source
reflection lies on the conjugate of the input reflection at a fixed 4 mA. The technique is carried
from the 0.25 um, 1 V design of "The Study on Design of the CMOS Cascode LNA" (section 2.2) to this
process. A third stacked device M2b, with its gate at VDD, shares the output swing with the cascode,
so that no device sees more than 1.5 V at 1.32 V and input P1dB. The output is an LC tank with a
3-bit cap_cmim fine-tune bank, loaded by the gate of the following mixer transconductor. For strong
signals the static pin `byp` selects a bypass gain step: the cascode's gate is pulled low, 70% of
Cex is switched out, and a passive path from the pad to the tank node gives about -6 dB, with a
match element that supplies the input's real part.

```
 rf ──Lg──┬── pad ──Cin──┬── gate ──┤M1├── src ──Ls── vss
          │              │     └──Cex──────┘
     ESD, pad       Rg (lna_bias)        ┤M2├── vcas (lna_replica)
          │              │                 │
         vss     M3 mirror, enable        ┤M2b├── vdd
                                           │
                                          out ──┬── tank coil ── vdd
                                                ├── lna_tank (tune2:0, enb, RL)
                                                ├── mixer gate
 pad ── attenuator ── series switches ── c2 ────┘  (lna_bypass, byp and en)
  └── match resistor ── switch ── vss
```

| port | direction | level | function |
|---|---|---|---|
| rf | in | 0 V DC, 50 ohm | reference plane for S11, NF and Gamma_opt |
| out | out | VDD DC | tank node, loaded by the mixer transconductor |
| ibias | in | 200 uA at 0.4 to 0.7 V while enabled | bias current from the radio's bias generator |
| en | in | 1.2 V CMOS | 1 enables, 0 opens the ibias path and every branch current |
| byp | in | 1.2 V CMOS | 1 selects the bypass gain step (with en high), 0 the amplifier |
| tune2:0 | in | 1.2 V CMOS | tank code, binary, chosen once per corner |
| vdd, vss | supply | 1.08 to 1.32 V | ideal at the pins (datasheet, Ground) |

| block | file | contents |
|---|---|---|
| cascode core | `ip/lna_core.sp` | M1 (240 um, 60 fingers of 4 um), M2 (480 um at L = 0.14 um) and M2b (480 um at L = 0.25 um), all rfmode 1, Cin, and Cex in a fixed part and a part that a 240 um switch removes in bypass |
| mirror bias | `ip/lna_bias.sp` | M3 at ratio 20 cascoded by M3c (M2's finger and length) on vcas, enable switches, fast start held until the reference settles, 68 kOhm rppd gate feed |
| replica stack | `ip/lna_replica.sp` | diode-connected M2r (48 um in twelve fingers at L = 0.14 um) over a low-density diode with a triode shunt, rppd feed gated by enb, a PMOS pass from vcas to M2's gate with a pull-down for bypass, 5.6 pF on M2's gate |
| tank | `ip/lna_tank.sp` | 480 fF fixed cap, 7.3 kOhm rppd load, 3-bit bank whose units each carry a divider capacitor, off plates held at VDD/2 by a tap that enable cuts |
| bypass | `ip/lna_bypass.sp` | 560 ohm rppd attenuator, two series switches with a shunt switch between them, 20 um cap_cmim into out, 430 ohm match element at the pad, and the drive from enb and byp |
| assembly | `ip/lna_top.sp` | the five blocks, the RF pad and its 2 kV diode pair, as drawn |
| coils | `ip/coil.sp` | lumped Lg (6.4 nH, Q 40), Ls (1.4 nH, Q 15, 0.2 ohm at dc) and tank coil (3 nH, Q 12) |
| top level | `ip/lna.sp` | the assembly and the coils around it |

Lg is more than a bond wire gives (about 1 nH/mm), so it stands for the bond wire, the package lead
and a series inductor on the board.

## Layout

Each block is drawn by one klayout.db script under `layout/` that places the kit's PCells, and
`make gds` writes the GDS files into `build/gds/`. The core draws M1, M2 and M2b in three rows, in
which each M2 finger shares its drain diffusion with an M2b finger. The tank interdigitates its
bank units by bit weight with dummies at the row ends. Each block has its own configuration of
kind analog in `signoff/` (DRC, LVS, extraction and one row on the block alone), and every block
passes there.

The bypass block draws its four switches in one row under their 50 kOhm gate feeds, with the
attenuator and the match resistor at the pad end, the series and match switches' pad-side drains on
their shared middle strips, c2 above the row and the drive's gates at the far end.

The assembly (`layout/lna_top.py`, 73,576 um2) places the five blocks' GDS, the kit's 80 um
bondpad on topmetal2 over topmetal1 above the core's input capacitor, the bypass block beside the
pad with the wires of byp and its drive, and the kit's diodevdd_2kv and diodevss_2kv beside the
pad. The bias and replica blocks are mirrored below the core, with
their substrate ties facing the core's tie ring across a 10 um channel that carries enb and vcas
on metal2, vdd on metal4 and a vss bus on metal1. out leaves the core on metal3 and reaches the
tank on topmetal1, 10.6 um clear of the pad's plate. The script reads every block port from the
block's GDS (the shape under its label), so a block that changes with its schematic is still
reached. `signoff/lna_top.toml` passes DRC, LVS and its S11 row on the extracted assembly.

| cell | layout |
|---|---|
| lna_top | ![lna_top](doc/images/lna_top.png) |
| lna_core | ![lna_core](doc/images/lna_core.png) |
| lna_bias | ![lna_bias](doc/images/lna_bias.png) |
| lna_replica | ![lna_replica](doc/images/lna_replica.png) |
| lna_tank | ![lna_tank](doc/images/lna_tank.png) |
| lna_bypass | ![lna_bypass](doc/images/lna_bypass.png) |

The pictures come from `make images` (`tools/layout_png.py`). `tools/rules.py` measures LU.b and
the wide-metal spacing rules on every drawn cell in CI. The sign-off simulates the assembly from
`tools/extracted.py`: Magic extracts it flat, matched against the schematic without the ESD
diodes, which Magic cannot extract; the script joins the per-finger transistors of the RF blocks
(core and tank) back into the schematic's multi-finger devices with their rfmode, gives every
other finger the rfmode of its schematic device, writes the two diodes back and keeps every
extracted wiring capacitance, the pad's plate among them.

## Results

Two runs give the figures below, on the design of this release.

- Extracted: `signoff run signoff/jewlna.toml`, which simulates the drawn assembly from its
  extraction (the five blocks, the wires between them, the pad's plate and its two diodes), with
  the coils lumped.
- Schematic: `signoff sim signoff/jewlna.toml rf noise --schematic --samples 0` at the four
  corners. The schematic of the assembly carries no wiring, so it lacks the pad's plate (100 fF
  in the extraction), which moves S11 and the tank code. The function, p1db and bank_stress
  benches probe nodes inside the core by the extracted netlist's flat names, so they run on the
  extraction only.

The worst corner is the one of tt, ss_hot, ff_cold and ss_cold that gives the worst value.

| figure (bench) | schematic, tt | schematic, worst | extracted, tt | extracted, worst | limit |
|---|---|---|---|---|---|
| noise figure, 2.40 to 2.48 GHz (noise) | 2.89 dB | 3.55 dB, ss_hot | 2.78 to 2.88 dB | 3.69 dB, ss_hot | 4.0 dB (stretch 3.0 dB at tt; own stretch 2.4 dB at tt, 3.2 dB at ss_hot, missed) |
| S11, 2.40 to 2.48 GHz (rf) | -9.5 dB | -8.2 dB, ff_cold | -12.7 dB | -12.4 dB, ss_hot | -8 dB |
| gain, available source voltage to mixer gate, 2.45 GHz (rf) | 24.9 dB | 23.8 dB, ss_hot | 25.9 dB | 24.7 dB, ss_hot | 12 dB |
| abs(Gamma_opt - conj(Gamma_in)), 2.45 GHz (noise) | 0.081 | 0.102, ff_cold | 0.103 | 0.123, ff_cold | 0.25 |
| least Rollett K, 0.1 to 10 GHz (rf) | 11.3 | 9.37, ff_cold | 7.88 | 6.33, ss_cold | above 1 |
| largest abs(Delta), 0.1 to 10 GHz (rf) | 0.882 | 0.890, ss_cold | 0.909 | 0.920, ss_cold | below 1 |
| supply power with the bias current (function) |  |  | 5.09 mW |  | 10.4 mW |
| input P1dB, single tone (p1db) |  |  | -19.9 dBm |  | -25 dBm |
| IIP3, tones at 2.44 and 2.45 GHz (iip3) |  |  | -5.1 dBm |  | -12 dBm (stretch) |
| transient gain from enable (function) |  |  | 25.9 dB | 24.7 dB, ss_hot | 12 dB |
| gain over 10 mismatch samples at tt (rf) |  |  | 25.42 to 26.20 dB |  | 12 dB |
| cascode node Vx (function) |  |  | 0.310 V | 0.2619 V, ss_cold | 0.25 to 0.35 V |
| Vx over 10 mismatch seeds, ss_cold and ss_hot (function) |  |  |  | 0.2573 V, ss_cold | 0.25 to 0.35 V |
| M2 above its saturation voltage (function) |  |  |  | 0.113 V, ss_cold | 0.1 V at ss_cold and ss_hot |
| M2 above its saturation voltage over 10 mismatch seeds (function) |  |  |  | 0.109 V, ss_cold | 0.1 V |
| mirror ratio (function) |  |  | 20.29 | 20.31, ff_cold | 19 to 21 |
| mirror ratio over 10 mismatch seeds, ss_cold and ss_hot (function) |  |  |  | 17.82 to 21.88, 4 of 20 outside | 19 to 21, missed |
| bias pin voltage while enabled (function) |  |  | 0.582 V | 0.666 V, ss_cold | 0.4 to 0.7 V |
| vcas at ss_cold (function) |  |  |  | 0.896 V | 0.9 V |
| vcas at ss_cold over 10 mismatch seeds (function) |  |  |  | 0.8971 V | 0.9 V |
| enable to settled bias, from start-up (function) |  |  | 95 ns | 136 ns, ss_cold | 1000 ns |
| current with enable low (function) |  |  | 0.014 uA | 0.045 uA, ff_cold | 1 uA |
| current with enable low at ff, 105 C, 1.08 V (function) |  |  |  | 0.49 uA | 1 uA |
| NF at ff, 105 C, 1.08 V (noise) |  |  |  | 3.68 dB | 4.0 dB |
| largest device voltage, 1.32 V, input P1dB, code 0 (bank_stress) |  |  | 1.36 V | 1.39 V, ff_cold | 1.5 V |
| largest bank device voltage, 1.32 V, input P1dB, code 0 (bank_stress) |  |  | 1.36 V | 1.37 V, ff_cold | 1.5 V |
| largest device voltage at -10 dBm, 1.32 V, code 0 (bank_stress) |  |  | 1.45 V | 1.59 V, ss_cold | printed only |
| model gain at 2.45 GHz (model) |  |  | 25.89 dB | 24.73 dB, ss_hot | 12 dB |
| model gain minus transistor gain (model) |  |  | -0.009 dB | -0.012 dB, ff_cold | -0.5 to 0.5 dB |
| model input P1dB (model) |  |  | -19.8 dBm | -21.2 dBm, ff_cold | printed beside p1db |

In bypass (en and byp high), on the extracted assembly:

| figure (bench) | tt | worst | limit |
|---|---|---|---|
| S11, 2.40 to 2.48 GHz (rf_bypass) | -12.8 to -10.4 dB | -9.6 dB, ss_cold | -8 dB |
| gain, available source voltage to mixer gate, 2.45 GHz (rf_bypass) | -5.08 dB | -5.64 dB, ss_hot | -10 to 0 dB |
| least Rollett K, 0.1 to 10 GHz (rf_bypass) | 26.0 | 23.7, ff_cold | above 1 |
| largest abs(Delta), 0.1 to 10 GHz (rf_bypass) | 0.912 | 0.922, ss_hot | below 1 |
| noise figure, 2.40 to 2.48 GHz (noise_bypass) | 17.8 to 18.1 dB |  | printed (20 dB) |
| input P1dB, single tone up to +3 dBm (p1db_bypass) | above 3.0 dBm |  | -5 dBm |
| largest device voltage at 0 dBm, 1.32 V (bypass_stress) | 1.46 V | 1.47 V, ss_cold | 1.5 V |
| largest diode forward current at 0 dBm, 1.32 V (bypass_stress) | 53.4 uA |  | printed (1000 uA) |
| largest switch junction forward current at 0 dBm, 1.32 V (bypass_stress) | 1.11 uA |  | printed (10 uA) |
| supply power with the bias current (mode_change) | 0.287 mW |  | 0.5 mW |
| bias pin voltage (mode_change) | 0.583 V | 0.666 V, ss_cold | printed (0.4 to 0.7 V) |
| byp edge to the gain within 1 dB of the new mode's (mode_change) | 82 ns | 159 ns, ss_cold | 1 us |
| model gain minus transistor gain (model) | -0.0002 dB | 0.001 dB, ss_hot | -0.5 to 0.5 dB |

The model figures come from the model bench (`tools/model_bench.py`), which takes the model's
parameters from runs of the extracted assembly at the same corner (the front with its output held,
and the tank coil with the mixer load, in both modes) and runs the model in Icarus. The extracted
run is the one that `.ci/run` made on this release. It ends with SIGNOFF OPEN: every row is met at
every corner except the mirror ratio over mismatch, which `signoff/pending` lists with its figure
after five recorded attempts (design notes, The mirror ratio over mismatch), beside the project's
own noise stretch targets, which are printed and gate nothing. The bias rows over mismatch run
10 fixed seeds at ss_cold and ss_hot; their means and 3 sigma bands are in the datasheet. The
bypass's NF cost in the amplifier mode is 0.053 dB at tt, 0.071 dB at ss_hot and
0.059 dB at ff, 105 C, 1.08 V, the largest NF over the band against the release before the bypass
rebuilt and run on the same bench. The datasheet is `doc/datasheet.rst`. The crossings outside the
four corners are in `doc/crossings.rst`, the design notes in `doc/notes.rst` and the review of the
plan in `doc/design_review.rst`. Above the amplifier's P1dB the swing keeps growing, so at -10 dBm a
device sees up to 1.59 V at ss_cold and 1.32 V, and strong inputs are taken in bypass.

## Tools

The project needs these tools, which it does not contain:

- `signoff`, the sign-off command. Its last line decides, and only `SIGNOFF PASS` is signed off.
  While rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`, which is not a sign-off.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- KLayout with the kit's PCells, for `make gds` and the layout pictures.
- Python 3 with numpy and the klayout module, pytest for the tests and matplotlib for the curves.
- Icarus Verilog and Verilator, for the real-number model and its testbench.

jewlna has no synthesised logic, since enable, byp and the tune code are static pins decoded by
transistors, so no OpenROAD flow runs.

## Commands

Set up and run the main job, then the tests:

```
python3 -m pip install pytest numpy klayout matplotlib && make
make ci
```

| command | what it does |
|---|---|
| `make` | draws the blocks and the assembly, extracts them, runs the amplifier's rf, noise, function, p1db and iip3 benches and the bypass's rf_bypass, noise_bypass, p1db_bypass and mode_change benches at tt through `signoff sim`, and prints the results table |
| `make test` | runs the tests of the measurement, rule, model bench and plot scripts |
| `make gds` | draws the five blocks and the assembly into `build/gds/` |
| `make extracted` | writes the netlists that the sign-off simulates (the assembly, and the RF blocks for their own configurations) into `build/extracted/jewlna/` |
| `make rules` | measures LU.b and the wide-metal spacing rules on every drawn cell |
| `make ci` | the model testbench, the tests, the rule script, then `signoff run` on every configuration in `signoff/`, then `signoff/pending`; `.ci/run` installs what it needs and calls it |
| `make breakdown` | the noise of each element at 2.45 GHz as its share of F - 1, at tt |
| `make images` | the layout pictures in `doc/images/` |
| `make gmid` | the gm/Id, fT and noise-parameter sweep of M1's finger used in sizing |
| `make blocks` | the bias and tank block benches at tt (`benches/blocks.toml`) |
| `make model` | the model's self-checking testbench in Icarus and in Verilator |
| `make datasheet` | the design sweeps at tt and the datasheet's curves in `doc/images/` |
| `make touchstone` | the two-port with noise parameters at tt, in `build/jewlna_tt.s2p` |

`tools/center_input.py` searches Cex, Ls and Lg on the whole circuit for the least noise figure with
S11 under -14 dB and a Gamma error under 0.10, and prints the values to type into the netlists.
With `--drawn` it holds Cex as drawn and searches Ls and Lg on the extraction, and with `--grid` it
runs given Ls and Lg values at given corners. The crossings run
with `signoff sim benches/crossings.toml BENCH --corner NAME`.
