* mirror bias of jewlna: reference for m1, enable and the rppd gate feed
.subckt lna_bias ibias en enb gate vcas vdd vss

* enable inverter
* sized for about 0.2 pF of switch gates on enb
xinvp enb en vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xinvn enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* enable switches
* the diode is closed through xsense, which carries no dc current, so the pin sits at m3's
* gate voltage and the drop across xpass is taken from m3c's drain headroom instead
* sense switch: only charges the reference node at turn-on
xsense ref enb ibias ibias sg13_lv_pmos w=2u l=0.13u ng=1
* pass switch: about 20 mV at 200 uA with 0.6 V of gate drive, wells on the pin against body effect
xpass top enb ibias ibias sg13_lv_pmos w=80u l=0.13u ng=40

* mirror reference
* m2's finger and length at ratio 20, so node mid tracks vx (about 35 mV lower, as m3c has the
* smaller vds)
xm3c top vcas mid vss sg13_lv_nmos w=20u l=0.14u ng=5
* m1's finger at ratio 20, its source on vss: ls's dc resistance of 0.1 to 0.3 ohm lifts m1's
* source by under 1.2 mV, about 1% of its current. The ratio reads 20.08 to 20.31 over the
* corners in the function bench, with 0.2 ohm.
xm3 mid ref vss vss sg13_lv_nmos w=12u l=0.13u ng=3

* reference decoupling
* 3 pF, 22 ohm at 2.45 GHz against 1/gm3 of about 300 ohm
xcref ref vss cap_cmim w=45u l=45u

* gate feed
* 68 kOhm, at least 60 kOhm at bcs and -40 C, so rg adds under 0.05 dB of nf
xrg ref gate vss rppd w=0.5u l=21.725u b=5

* fast start
* xboost shorts rg until the rc delay on enb has run out, because rg (cin + ct) alone
* takes over 1 us to settle at the slow corners
* 104 kOhm and 2.8 pF hold xboost on for about 150 to 300 ns. The reference settles with vcas, and
* with 1.9 pF the gate was released a few mV high at ss_hot, which rg then took microseconds to
* remove (the ratio read 2% high in the function bench's window).
* dly charges only while en is low, so after a power-down shorter than that delay xboost stays
* off and rg alone recharges the gate (datasheet, Enable timing).
xdlyr enb dly vss rppd w=0.5u l=24.365u b=7
xdlyc dly vss cap_cmim w=36u l=54u
* minimum-size inverter
xlatep late dly vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xlaten late dly vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* about 3 kOhm at ss_cold, so the gate node follows ref within about 12 ns
xboost gate late ref ref sg13_lv_pmos w=4u l=0.13u ng=2

* pull-downs while disabled, minimum size
xpdref ref enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xpdgate gate enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends lna_bias
