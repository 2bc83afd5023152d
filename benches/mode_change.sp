mode_change: jewlna with a -30 dBm tone while byp rises and falls
.include fixture.sp
.include ../ip/lna.sp
.csparam supply = {vdd}
* the return to the amplifier is read over 300 ns, so a settling beyond about 250 ns fails the
* measurement (gain still moving) rather than passing the 1 us row; this keeps the run near 2 minutes
.param t_rise = 20n
.param t_fall = 120n
.param t_end = 420n
.csparam trise = {t_rise}
.csparam tfall = {t_fall}
.csparam tend = {t_end}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
xibias ibias_source bias_supply 0 bias_source
vpin ibias_source ibias 0

* -30 dBm available from 50 ohm is 20 mV peak of emf
vsrc src 0 dc 0 ac 1 sin(0 20m 2.45g 0)
rsrc src rf 50
xdut rf out ibias en byp tune0 tune1 tune2 vdd 0 lna
vmixer_supply mixer_supply 0 {vdd}
xmixer out mg mixer_supply 0 mixer_load

ven en_drive 0 dc {vdd}
ren en_drive en 1k
* byp through 1 kOhm with 100 ps edges, low for the code loop's ac runs
vbyp byp_drive 0 dc 0 pulse(0 {vdd} {t_rise} 100p 100p {t_fall - t_rise} 10u)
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

save v(src) v(mg) v(ibias) i(vdd) i(vpin)
tran 20p $&tend 0 20p

* supply power and bias pin in bypass, over 50 ns before byp falls
let bypass_from = tfall - 60n
let bypass_to = tfall - 10n
let isupply = -i(vdd)
let ipin = i(vpin)
meas tran i_vdd_bypass avg isupply from=$&bypass_from to=$&bypass_to
meas tran i_pin_bypass avg ipin from=$&bypass_from to=$&bypass_to
meas tran pin_bypass_v avg v(ibias) from=$&bypass_from to=$&bypass_to
let bypass_mw = code_supply*(i_vdd_bypass + i_pin_bypass)*1e3
print bypass_mw pin_bypass_v

echo "f0 = 2.45e9" > mode.txt
echo "t_rise = $&trise" >> mode.txt
echo "t_fall = $&tfall" >> mode.txt
echo "t_end = $&tend" >> mode.txt
wrdata mode.dat v(src) v(mg)
.endc
.end
