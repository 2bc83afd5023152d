* cascode core of jewlna with the PCSNIM capacitor cex across m1
.subckt lna_core pad gate src vcas amplify out vdd vss

* input device at 16.7 uA/um: 4 mA at gm/Id 11 keeps the bias pin under 0.7 V at ss_cold.
* Four-micron fingers, because the kit's rf model gives 0.4 dB less fmin than with two.
xm1 x gate src vss sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1

* cascode at 8.3 uA/um, well below m1's density, so that vcas stays under 0.9 V at ss_cold.
* 0.14 um, because the kit's reverse short-channel effect then takes 9 mV off its vgs at ss_cold
* with no nf change to 0.01 dB at tt, which widens the room between vx's floor and vcas's ceiling
* there. A wider m2 costs far more: 720 um with m2b alike took 21 mV for 0.3 dB at tt.
xm2 xb vcas x vss sg13_lv_nmos w=480u l=0.14u ng=120 rfmode=1

* stress divider with its gate at vdd: takes the top of the swing on out, so that no core
* device sees more than 1.5 V at 1.32 V and input P1dB. 0.25 um, not the minimum, because the
* kit's reverse short-channel effect then gives 60 mV less vgs at ss_cold, which m2 needs to
* stay 0.1 V above saturation. m2's finger count, so that the two share diffusion.
xm2b out vdd xb vss sg13_lv_nmos w=480u l=0.25u ng=120 rfmode=1

* cex sets ct = cgs + cex for Re(Zopt) at the gate that the pad network maps to 50 ohm. 70% of
* it is switched out in bypass, where m1 sits in triode with its whole channel under the gate
* and the pad would otherwise carry too much capacitance for any resistive match.
* 6.5 and 9.9 um squares, 90% of the area drawn before the switch, whose junctions add the rest.
xcex gate src cap_cmim w=6.5u l=6.5u
xcexsw gate cexb cap_cmim w=9.9u l=9.9u

* cex switch: m1's finger, so that its 3 ohm adds about 0.025 dB of nf at ss_hot in the amplifier mode
xcexon cexb cexgate src vss sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
* 50 kOhm gate feed: the open switch's gate follows the swing on cexb in bypass
xcexgate amplify cexgate vss rppd w=0.5u l=16u b=5
* holds cexb at src in bypass, 100 kOhm
xcexhold cexb src vss rppd w=0.5u l=24u b=7

* cin at 5 ct (ct about 0.72 pF), so it moves the input resonance by under 20%
xcin pad gate cap_cmim w=49u l=49u

.ends lna_core
