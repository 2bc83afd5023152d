function: whole jewlna from enable, then a -40 dBm tone at 2.45 GHz
.include fixture.sp
.include ../ip/lna.sp
.csparam supply = {vdd}
.param t_en = 50n
.param t_tone = 0.4u
.param t_stop = 0.4251u
.csparam ten = {t_en}
.csparam ttone = {t_tone}
.csparam tstop = {t_stop}

* 1 pA/V from every node to ground, well under the leakage that the off-current row reads: with
* enable low at ss_cold, the tank's cut tap chain, the bypass drive's nand stack and the bias
* block's off stack are held only by leakage, and the operating point at time zero failed with no
* shunt, with 1e13, 1e14 and 1e15 ohm and with a transient operating point, each on some layout or
* seed (design notes, A time-zero point that never settles)
.option rshunt=1e12

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
xibias ibias_source bias_supply 0 bias_source
vpin ibias_source ibias 0

* -40 dBm available from 50 ohm is 6.325 mV peak of emf
vsrc src 0 dc 0 ac 1 sin(0 6.325m 2.45g {t_tone})
rsrc src rf 50
xdut rf out ibias en byp tune0 tune1 tune2 vdd 0 lna
vmixer_supply mixer_supply 0 {vdd}
xmixer out mg mixer_supply 0 mixer_load

ven en_drive 0 dc {vdd} pulse(0 {vdd} {t_en} 100p 100p 1 2)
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

* m2's own operating point, so that its margin carries m2's own mismatch draw; the extracted
* assembly names it xcore_xm2 (tools/extracted.py writes the core's devices back by name)
save v(src) v(mg) v(xdut.xfront.xtop.xcore_x) v(xdut.xfront.xtop.xcore_xb) v(xdut.xfront.xtop.vcas) v(ibias) i(vdd) i(vpin) l.xdut.xfront.xls.l1#branch
save @n.xdut.xfront.xtop.xcore_xm2.nsg13_lv_nmos[vds] @n.xdut.xfront.xtop.xcore_xm2.nsg13_lv_nmos[vdss] @n.xdut.xfront.xtop.xcore_xm2.nsg13_lv_nmos[ids]
tran 5p $&tstop 0 5p

* bias and supply before the tone, off state before enable
let t_on_from = ttone - 100n
let t_on_to = ttone - 10n
let t_off_from = ten - 40n
let t_off_to = ten - 5n
let ils = l.xdut.xfront.xls.l1#branch
let isupply = -i(vdd)
let ipin = i(vpin)
meas tran i_m1 avg ils from=$&t_on_from to=$&t_on_to
meas tran i_pin avg ipin from=$&t_on_from to=$&t_on_to
meas tran i_vdd avg isupply from=$&t_on_from to=$&t_on_to
meas tran vx_v avg v(xdut.xfront.xtop.xcore_x) from=$&t_on_from to=$&t_on_to
meas tran vcas_v avg v(xdut.xfront.xtop.vcas) from=$&t_on_from to=$&t_on_to
meas tran vxb_v avg v(xdut.xfront.xtop.xcore_xb) from=$&t_on_from to=$&t_on_to
meas tran pin_v avg v(ibias) from=$&t_on_from to=$&t_on_to
meas tran i_off_vdd avg isupply from=$&t_off_from to=$&t_off_to
meas tran i_off_pin avg ipin from=$&t_off_from to=$&t_off_to
* settled once the current stays within 10% of its final value, overshoot included
let settle_band = abs(ils - i_m1) - 0.1*i_m1
meas tran t_settle when settle_band=0 cross=last
meas tran m1_peak max ils from=$&ten to=$&t_on_to
let mirror_ratio = i_m1/i_pin
let supply_mw = code_supply*(i_vdd + i_pin)*1e3
let off_ua = (i_off_vdd + i_off_pin)*1e6
let settle_ns = (t_settle - ten)*1e9
let overshoot_pct = (m1_peak/i_m1 - 1)*100
print mirror_ratio supply_mw off_ua settle_ns overshoot_pct

* tone window: 49 periods after 5 ns of settling
let t_start = ttone + 5n
let t_stop = t_start + 49/2.45e9
echo "f0 = 2.45e9" > tone.txt
echo "t_start = $&t_start" >> tone.txt
echo "t_stop = $&t_stop" >> tone.txt
wrdata tone.dat v(src) v(mg)

* m2's margin above saturation, from m2's own drain-source and saturation voltages
meas tran m2_vds avg @n.xdut.xfront.xtop.xcore_xm2.nsg13_lv_nmos[vds] from=$&t_on_from to=$&t_on_to
meas tran m2_vdsat avg @n.xdut.xfront.xtop.xcore_xm2.nsg13_lv_nmos[vdss] from=$&t_on_from to=$&t_on_to
meas tran m2_ids avg @n.xdut.xfront.xtop.xcore_xm2.nsg13_lv_nmos[ids] from=$&t_on_from to=$&t_on_to
* the device read must be m2: it carries m1's current
let m2_share = m2_ids/i_m1
if abs(m2_share - 1) > 0.05
  echo "error: the device read as m2 carries $&m2_share of m1's current, so it is not m2"
  quit 1
end
let m2_margin_v = m2_vds - m2_vdsat
print m2_vdsat m2_share m2_margin_v

.endc
.end
