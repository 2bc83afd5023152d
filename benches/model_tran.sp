model_tran: single-tone transient of jewlna at one level, for the model's compression
.param level_dbm = -40
.param bypass = 0
.include fixture.sp
.include ../ip/lna.sp
.csparam supply = {vdd}
.csparam level = {level_dbm}
.csparam bypass_select = {bypass}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
xibias ibias bias_supply 0 bias_source

vsrc src 0 dc 0 ac 1 sin(0 1m 2.45g 0)
rsrc src rf 50
xdut rf out ibias en byp tune0 tune1 tune2 vdd 0 lna
vmixer_supply mixer_supply 0 {vdd}
xmixer out mg mixer_supply 0 mixer_load

ven en_drive 0 dc {vdd}
ren en_drive en 1k
vbyp byp_drive 0 0
rbyp byp_drive byp 1k
vtune0 tune0_drive 0 0
rtune0 tune0_drive tune0 1k
vtune1 tune1_drive 0 0
rtune1 tune1_drive tune1 1k
vtune2 tune2_drive 0 0
rtune2 tune2_drive tune2 1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include code_loop.sp

* the code is chosen in the amplifier mode and kept in bypass, as the radio does
let byp_level = bypass_select*code_supply
alter vbyp dc = $&byp_level

* available power p from 50 ohm needs an emf of sqrt(8*50*p) peak
echo "f0 = 2.45e9" > model_tran.txt
echo "t_start = 10e-9" >> model_tran.txt
echo "t_stop = 30e-9" >> model_tran.txt
echo "bypass = $&bypass_select" >> model_tran.txt
let level_emf = sqrt(8*50*1e-3*10^(level/10))
alter vsrc sin = [ 0 $&level_emf 2.45g 0 ]
tran 5p 30n 0 5p
linearize
wrdata model_level.dat v(src) v(mg)
.endc
.end
