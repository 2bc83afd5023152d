* cascode core of jewlna with the PCSNIM capacitor cex across m1
.subckt lna_core pad gate src vcas out vss

* input device at 16.7 uA/um: 4 mA at gm/Id 11 keeps the bias pin under 0.7 V at ss_cold.
* Four-micron fingers, because the kit's rf model gives 0.4 dB less fmin than with two.
xm1 x gate src vss sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1

* cascode at 10 uA/um, well below m1's density, so vcas leaves the replica feed its headroom
xm2 out vcas x vss sg13_lv_nmos w=400u l=0.13u ng=100 rfmode=1

* cex sets ct = cgs + cex for Re(Zopt) at the gate that the pad network maps to 50 ohm
xcex gate src cap_cmim w=13.5u l=13.5u

* cin at 5 ct (ct about 0.72 pF), so it moves the input resonance by under 20%
xcin pad gate cap_cmim w=49u l=49u

* estimated wire loads until drawn
cw_gate gate vss 15f
cw_src src vss 20f
cw_x x vss 25f
cw_out out vss 30f
cw_pad pad vss 20f
.ends lna_core
