* lumped coil: series loss set by q at frequency f
.subckt coil a b l=1n q=10 f=2.45g
l1 a mid {l}
r1 mid b {2*3.14159265358979*f*l/q}
.ends coil
