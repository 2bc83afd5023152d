* lumped coil: series loss set by q at frequency f, with a dc resistance of its own
* rdc is the winding's resistance at dc. The rest of the loss at f, 2*pi*f*l/q - rdc, comes from
* a resistor across the inductance, whose share grows with frequency as a skin and substrate loss
* does, so the loss at f and the dc drop can be set apart.
.subckt coil a b l=1n q=10 f=2.45g rdc=-1
.param rloss = {2*3.14159265358979*f*l/q}
.param rseries = {rdc < 0 ? rloss : min(rdc, rloss)}
.param rshunt = {rloss - rseries > 1e-6 ? (2*3.14159265358979*f*l)**2/(rloss - rseries) : 1e12}
l1 a mid {l}
rp a mid {rshunt}
r1 mid b {rseries}
.ends coil
