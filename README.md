# jewlna

jewlna is the 2.45 GHz receive low-noise amplifier of a wireless microcontroller's radio, on IHP
SG13G2 sg13_lv devices at 1.2 V (1.08 to 1.32 V, -40 to 105 C). It is an inductively degenerated
cascode with an extra capacitor Cex across the input device's gate and source, sized by
power-constrained simultaneous noise and input matching (PCSNIM), so that the optimum source
reflection lies on the conjugate of the input reflection at a fixed 4 mA. The technique is carried
from the 0.25 um, 1 V design of "The Study on Design of the CMOS Cascode LNA" (section 2.2) to this
process. The output is an LC tank with a 3-bit cap_cmim fine-tune bank, loaded by the gate of the
following mixer transconductor.

```
 rf ──Lg──┬── pad ──Cin──┬── gate ──┤M1├── src ──Ls── vss
          │              │     └──Cex──────┘
        Cpad        Rg (lna_bias)        ┤M2├── out ──┬── tank coil ── vdd
          │              │                 │           ├── lna_tank (tune2:0, RL)
         vss     M3 mirror, enable   vcas (lna_replica) └── mixer gate
```

| block | file | contents |
|---|---|---|
| cascode core | `ip/lna_core.sp` | M1 (240 um, 60 fingers of 4 um, rfmode 1), M2 (400 um, rfmode 1), Cex and Cin |
| mirror bias | `ip/lna_bias.sp` | M3 at ratio 20 cascoded by M3c on vcas, enable switches, fast start, 68 kOhm rppd gate feed |
| replica stack | `ip/lna_replica.sp` | diode-connected M2r over a low-density diode, rppd feed gated by enb, 5.6 pF on vcas |
| tank | `ip/lna_tank.sp` | 830 fF fixed cap, 7.3 kOhm rppd load, 3-bit bank with off plates held at VDD/2 |
| coils | `ip/coil.sp` | lumped Lg (6.55 nH, Q 40), Ls (2.03 nH, Q 15) and tank coil (3 nH, Q 12) |
| top level | `ip/lna.sp` | the blocks, the coils, the 100 fF pad and the estimated wires between blocks |

Lg is more than a bond wire gives (about 1 nH/mm), so it stands for the bond wire, the package lead
and a series inductor on the board.

## Results

Every figure below comes from `signoff run signoff/jewlna.toml` on the schematic with estimated wire
loads. No block is drawn yet, so none is from an extracted layout. The worst corner is the one of
tt, ss_hot, ff_cold and ss_cold that gives the worst value.

| figure | tt | worst, at | limit |
|---|---|---|---|
| noise figure, 2.40 to 2.48 GHz (noise bench) | 2.45 dB | 3.05 dB, ss_hot | 4.0 dB (stretch 3.0 dB at tt) |
| S11, 2.40 to 2.48 GHz (rf bench) | -14.2 dB | -13.2 dB, ff_cold | -8 dB |
| gain from the available source voltage to the mixer gate at 2.45 GHz (rf bench) | 23.9 dB | 23.1 dB, ss_hot | 12 dB |
| abs(Gamma_opt - conj(Gamma_in)) at 2.45 GHz (noise bench) | 0.099 | 0.133, ff_cold | 0.25 |
| least Rollett K, 0.1 to 10 GHz (rf bench) | 2.46 | 2.18, ss_cold | above 1 |
| largest abs(Delta), 0.1 to 10 GHz (rf bench) | 0.937 | 0.942, ss_cold | below 1 |
| supply power with the bias current (function bench) | 5.12 mW | | 10.4 mW |
| input P1dB, single tone (p1db bench) | -13.3 dBm | | -25 dBm |
| IIP3, tones at 2.44 and 2.45 GHz (iip3 bench) | +0.3 dBm | | -12 dBm (stretch) |
| transient gain of the whole circuit from enable (function bench) | 23.8 dB | 23.1 dB, ss_hot | 12 dB |
| gain over 10 mismatch samples at tt (rf bench) | 23.79 to 23.95 dB | | 12 dB |
| cascode node Vx (function bench) | 0.307 V | 0.259 V, ss_cold | 0.25 to 0.35 V |
| mirror ratio (function bench) | 20.40 | 20.61, ss_hot | 19 to 21 |
| bias pin voltage while enabled (function bench) | 0.592 V | 0.675 V, ss_cold | 0.4 to 0.7 V |
| vcas at ss_cold (function bench) | | 0.885 V | 0.9 V |
| enable to settled bias (function bench) | 47 ns | 91 ns, ss_hot | 1000 ns |
| current with enable low (function bench) | 0.033 uA | 0.054 uA, ff_cold | 1 uA |
| largest device voltage at input P1dB, 1.32 V, code 0 (bank_stress bench) | 1.89 V | | 1.5 V, missed |
| largest bank device voltage at input P1dB, 1.32 V, code 0 (bank_stress bench) | 1.56 V | | 1.5 V, missed |

The rf bench's AC gain and the function bench's transient gain agree at tt: 23.86 dB against
23.84 dB. The two device-voltage rows are missed because the amplifier compresses only when `out`
swings about 1 V. They stand in `signoff/pending` with the reason, together with the model, every
layout and the datasheet, which are not built yet. The design notes are in `doc/notes.rst` and the
review of the plan in `doc/design_review.rst`.

## Tools

The project needs these tools, which it does not contain:

- `signoff`, the sign-off command. Its last line decides, and only `SIGNOFF PASS` is signed off.
  While rows stand in `signoff/pending` it ends with `SIGNOFF OPEN`, which is not a sign-off.
- ngspice 45 and the IHP SG13G2 kit under `$PDK_ROOT` (ihp-sg13g2).
- Python 3 with numpy, and pytest for the tests.

## Commands

| command | what it does |
|---|---|
| `make` | runs the rf, noise, function, p1db and iip3 benches at tt through `signoff sim` and prints the results table |
| `make test` | runs the tests of the measurements in `tools/rfmeas.py` |
| `make ci` | the test command of CI: the tests, then `signoff run` on every configuration in `signoff/`, then `signoff/pending` |
| `make gmid` | the gm/Id, fT and noise-parameter sweep of M1's finger used in sizing |
| `make blocks` | the bias and tank block benches at tt |

`tools/center_input.py` searches Cex, Ls and Lg on the whole circuit for the least noise figure with
S11 under -14 dB and a Gamma error under 0.10, and prints the values to type into the netlists.
