* jewlna assembly: the five blocks, the RF pad and its 2 kV diode pair, as drawn by
* layout/lna_top.py; the coils stay lumped outside it. The blocks come from their own files.

.subckt lna_top pad src out ibias en byp tune0 tune1 tune2 vdd vss
xcore pad gate src cas amplify out vdd vss lna_core
xbias ibias en enb gate vcas vdd vss lna_bias
xreplica enb bypass vcas cas vdd vss lna_replica
xtank out tune0 tune1 tune2 enb vdd vss lna_tank
xbypass pad out enb byp amplify bypass vdd vss lna_bypass

* the 80 um pad on topmetal2 over topmetal1 is drawn from the kit's bondpad, which the kit's
* model leaves open and its LVS deck reads as wiring; its plate's capacitance comes from the
* extraction
* diode to vdd and diode to vss, 2 kV each, beside the pad
xdvdd vdd pad vss diodevdd_2kv
xdvss vdd pad vss diodevss_2kv
.ends lna_top
