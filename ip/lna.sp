* jewlna top level: the drawn assembly (lna_top, from its extraction or ip/lna_top.sp) and the
* lumped coils around it
.include coil.sp

* tank coil, a lumped model of an on-chip spiral
.subckt lna_coil out vdd
xl out vdd coil l=3n q=12 f=2.45g
.ends lna_coil

* everything but the tank coil, which the model bench loads separately
.subckt lna_front rf out ibias en byp tune0 tune1 tune2 vdd vss
* lg stands for the bond wire, the package lead and a board inductor
xlg rf pad coil l=6.4n q=40 f=2.45g
xtop pad src out ibias en byp tune0 tune1 tune2 vdd vss lna_top
* a bond wire or down-bond of 1.4 nH has 0.1 to 0.3 ohm at dc, which the mirror is centred on
xls src vss coil l=1.4n q=15 f=2.45g rdc=0.2
.ends lna_front

.subckt lna rf out ibias en byp tune0 tune1 tune2 vdd vss
xfront rf out ibias en byp tune0 tune1 tune2 vdd vss lna_front
xlt out vdd lna_coil
.ends lna
