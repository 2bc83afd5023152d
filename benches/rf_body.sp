* match, gain and stability of the whole amplifier, shared by rf and core_block
.include fixture.sp
.csparam supply = {vdd}
.csparam bypass_select = {bypass}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
xibias ibias bias_supply 0 bias_source

* source and mixer load for gain, s11 and the code loop
vsrc src 0 dc 0 ac 1
rsrc src rf 50
xdut rf out ibias en byp tune0 tune1 tune2 vdd 0 lna
vmixer_supply mixer_supply 0 {vdd}
xmixer out mg mixer_supply 0 mixer_load

* static pins through 1 kohm
ven en_drive 0 {vdd}
ren en_drive en 1k
vbyp byp_drive 0 0
rbyp byp_drive byp 1k
vtune0 tune0_drive 0 0
rtune0 tune0_drive tune0 1k
vtune1 tune1_drive 0 0
rtune1 tune1_drive tune1 1k
vtune2 tune2_drive 0 0
rtune2 tune2_drive tune2 1k

* two-port copy for k and delta, port 2 at vdd in dc
vport1 e1 0 dc 0 ac 0
rport1 e1 p1 50
vport2 e2 0 dc {vdd} ac 0
rport2 e2 p2 50
xibias2 ibias2 bias_supply 0 bias_source
xdut2 p1 p2 ibias2 en2 byp2 tune0_2 tune1_2 tune2_2 vdd 0 lna
ren2 en_drive en2 1k
rbyp2 byp_drive byp2 1k
rtune0_2 tune0_drive tune0_2 1k
rtune1_2 tune1_drive tune1_2 1k
rtune2_2 tune2_drive tune2_2 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include code_loop.sp

* the code is chosen in the amplifier mode and kept in bypass, as the radio does
let byp_level = bypass_select*code_supply
alter vbyp dc = $&byp_level
echo "bypass = $&bypass_select"
ac lin 81 2.40e9 2.48e9
wrdata ac.dat v(src) v(rf) v(mg)
alter vsrc ac = 0
alter vport1 ac = 1
ac dec 40 0.1e9 10e9
wrdata port1.dat v(e1) v(p1) v(p2)
alter vport1 ac = 0
alter vport2 ac = 1
ac dec 40 0.1e9 10e9
wrdata port2.dat v(e2) v(p1) v(p2)
.endc
.end
