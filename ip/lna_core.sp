* cascode core of jewlna with the PCSNIM capacitor cex across m1
.subckt lna_core pad gate src vcas out vdd vss

* input device at 16.7 uA/um: 4 mA at gm/Id 11 keeps the bias pin under 0.7 V at ss_cold.
* Four-micron fingers, because the kit's rf model gives 0.4 dB less fmin than with two.
xm1 x gate src vss sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1

* cascode at 8.3 uA/um, well below m1's density, so that vcas stays under 0.9 V at ss_cold
xm2 xb vcas x vss sg13_lv_nmos w=480u l=0.13u ng=120 rfmode=1

* stress divider with its gate at vdd: takes the top of the swing on out, so that no core
* device sees more than 1.5 V at 1.32 V and input P1dB. 0.25 um, not the minimum, because the
* kit's reverse short-channel effect then gives 60 mV less vgs at ss_cold, which m2 needs to
* stay 0.1 V above saturation. m2's finger count, so that the two share diffusion.
xm2b out vdd xb vss sg13_lv_nmos w=480u l=0.25u ng=120 rfmode=1

* cex sets ct = cgs + cex for Re(Zopt) at the gate that the pad network maps to 50 ohm; 85% of
* the area that suited a 100 fF pad, since the drawn pad with its diodes is about 150 fF
xcex gate src cap_cmim w=12.45u l=12.45u

* cin at 5 ct (ct about 0.72 pF), so it moves the input resonance by under 20%
xcin pad gate cap_cmim w=49u l=49u

.ends lna_core
