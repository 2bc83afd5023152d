* jewlna top level: the drawn assembly and the lumped coils around it
.include coil.sp

* assembly as blocks with its pad and wires estimated, until it is drawn
.subckt lna_top pad src out ibias en tune0 tune1 tune2 vdd vss

* 80 um pad on topmetal2 with its 2 kV diode pair, estimated
cpad pad vss 100f

xcore pad gate src vcas out vdd vss lna_core
xbias ibias en enb gate_feed vcas vdd vss lna_bias
xreplica enb vcas vdd vss lna_replica
xtank out tune0 tune1 tune2 enb vdd vss lna_tank

* wires between blocks, estimated
rw_gate gate_feed gate 1
cw_gate gate vss 10f
cw_vcas vcas vss 15f
cw_enb enb vss 5f
cw_out out vss 40f
.ends lna_top

* tank coil, a lumped model of an on-chip spiral
.subckt lna_coil out vdd
xl out vdd coil l=3n q=12 f=2.45g
.ends lna_coil

* everything but the tank coil, which the model bench loads separately
.subckt lna_front rf out ibias en tune0 tune1 tune2 vdd vss
* lg stands for the bond wire, the package lead and a board inductor
xlg rf pad coil l=6.4n q=40 f=2.45g
xtop pad src out ibias en tune0 tune1 tune2 vdd vss lna_top
xls src vss coil l=1.35n q=15 f=2.45g
.ends lna_front

.subckt lna rf out ibias en tune0 tune1 tune2 vdd vss
xfront rf out ibias en tune0 tune1 tune2 vdd vss lna_front
xlt out vdd lna_coil
.ends lna
