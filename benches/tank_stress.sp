jewlna tank at code 0 under the compression swing: device voltages, off-node levels and static current
.include ../ip/coil.sp
.include ../ip/lna_tank.sp

* mixer load
.include fixture.sp

.param vdd=1.32
.csparam vdd={vdd}
.param swing=1.0 margin=1.2 frequency=2.45g
.csparam swing={swing}
.csparam margin={margin}
.param first=0 second=0

vsupply vdd 0 {vdd}
vbank bankvdd 0 {vdd}

* drive at the compression swing, then 20% above it
* each amplitude ramps in over 10 ns to keep the start-up beat of the tank out of the peaks
bdrive vdd out i = {first}*min(max((time-20n)/10n, 0), 1)*sin(2*pi*{frequency}*(time-20n))
+ + {second}*min(max((time-170n)/10n, 0), 1)*sin(2*pi*{frequency}*(time-20n))
iprobe vdd out dc 0 ac 1

* core stand-in, returned to vdd so that it carries no dc
ccore out 0 0.41p
rcore out vdd 1.64k

* wire on out in the assembly: its extraction over those of the core and the tank alone
cwire out 0 7f

xlt out vdd coil l=3n q=12 f=2.45g
xtank out tune0 tune1 tune2 enable_b bankvdd 0 lna_tank
xmixer out gate vdd 0 mixer_load

* enabled, tune bits
venable enable_b 0 dc 0
vbit0 drive0 0 dc 0
vbit1 drive1 0 dc 0
vbit2 drive2 0 dc 0
rbit0 drive0 tune0 1k
rbit1 drive1 tune1 1k
rbit2 drive2 tune2 1k

.control
set num_threads=1
define maxof(a, b) (a gt b)*a + (a le b)*b
define minof(a, b) (a lt b)*a + (a ge b)*b

* drive amplitude from the impedance at code 0
ac lin 3 2.44g 2.46g
let zdrive = -1
meas ac zdrive find vm(out) at=2.45g
if zdrive <= 0
  echo "Error: no impedance at 2.45 GHz"
end
let amplitude = swing/zdrive
let extra = (margin - swing)/zdrive
echo "z_drive_ohm = $&zdrive"
alterparam first = $&amplitude
alterparam second = $&extra
reset

save out vdd bankvdd tune0 tune1 tune2 xtank.bottom0 xtank.bottom1 xtank.bottom2
+ xtank.hold0 xtank.hold1 xtank.hold2 xtank.mid xtank.long1 xtank.long2 xtank.long3 xtank.long5
+ xtank.long6 xtank.long7 xtank.chain1 xtank.chain2 xtank.chain3 xtank.chain5 xtank.chain6
+ xtank.chain7 vbank#branch
+ vbit0#branch vbit1#branch vbit2#branch
tran 5p 320n 0 5p

* windows of 120 periods at the end of each drive
let period = 1/2.45e9
let end1 = 170e-9
let start1 = end1 - 120*period
let end2 = 320e-9
let start2 = end2 - 120*period
let window1 = (time ge start1)*(time le end1)
let window2 = (time ge start2)*(time le end2)

* static current before the drive
let ibank = 1e30
let itune0 = 1e30
let itune1 = 1e30
let itune2 = 1e30
meas tran ibank avg i(vbank) from=2n to=18n
meas tran itune0 avg i(vbit0) from=2n to=18n
meas tran itune1 avg i(vbit1) from=2n to=18n
meas tran itune2 avg i(vbit2) from=2n to=18n
if abs(ibank) + abs(itune0) + abs(itune1) + abs(itune2) > 1e29
  echo "Error: a static current was not measured"
end
let bank_static = -1e6*ibank
let tune_static = 1e6*(abs(itune0) + abs(itune1) + abs(itune2))
echo "bank_static_ua = $&bank_static"
echo "tune_static_ua = $&tune_static"

* swing reached on out
let swing_out = v(out) - v(vdd)
let out_peak = vecmax(abs(swing_out)*window1)
let out_peak_margin = vecmax(abs(swing_out)*window2)
echo "out_peak_v = $&out_peak"
echo "out_peak_margin_v = $&out_peak_margin"
if abs(out_peak/swing - 1) > 0.05
  echo "Error: out swings $&out_peak V, not $&swing V"
end
if abs(out_peak_margin/margin - 1) > 0.05
  echo "Error: out swings $&out_peak_margin V, not $&margin V"
end

* every terminal pair of every tank device
let worst = 0*time
let worst = maxof(worst, abs(v(out) - v(bankvdd)))
let worst = maxof(worst, abs(v(out) - v(xtank.bottom0)))
let worst = maxof(worst, abs(v(out) - v(xtank.bottom1)))
let worst = maxof(worst, abs(v(out) - v(xtank.bottom2)))
let worst = maxof(worst, abs(v(xtank.bottom0) - v(tune0)))
let worst = maxof(worst, abs(v(xtank.bottom1) - v(tune1)))
let worst = maxof(worst, abs(v(xtank.bottom2) - v(tune2)))
let worst = maxof(worst, abs(v(xtank.bottom0)))
let worst = maxof(worst, abs(v(xtank.bottom1)))
let worst = maxof(worst, abs(v(xtank.bottom2)))
let worst = maxof(worst, abs(v(tune0)))
let worst = maxof(worst, abs(v(tune1)))
let worst = maxof(worst, abs(v(tune2)))
let worst = maxof(worst, abs(v(xtank.bottom0) - v(xtank.hold0)))
let worst = maxof(worst, abs(v(xtank.bottom1) - v(xtank.hold1)))
let worst = maxof(worst, abs(v(xtank.bottom2) - v(xtank.hold2)))
let worst = maxof(worst, abs(v(xtank.hold0)))
let worst = maxof(worst, abs(v(xtank.hold1)))
let worst = maxof(worst, abs(v(xtank.hold2)))
let worst = maxof(worst, abs(v(xtank.hold0) - v(tune0)))
let worst = maxof(worst, abs(v(xtank.hold1) - v(tune1)))
let worst = maxof(worst, abs(v(xtank.hold2) - v(tune2)))
let worst = maxof(worst, abs(v(xtank.hold0) - v(xtank.mid)))
let worst = maxof(worst, abs(v(xtank.hold1) - v(xtank.mid)))
let worst = maxof(worst, abs(v(xtank.hold2) - v(xtank.mid)))
let worst = maxof(worst, abs(v(tune0) - v(xtank.mid)))
let worst = maxof(worst, abs(v(tune1) - v(xtank.mid)))
let worst = maxof(worst, abs(v(tune2) - v(xtank.mid)))
let worst = maxof(worst, abs(v(xtank.hold0) - v(bankvdd)))
let worst = maxof(worst, abs(v(xtank.hold1) - v(bankvdd)))
let worst = maxof(worst, abs(v(xtank.hold2) - v(bankvdd)))
let worst = maxof(worst, abs(v(tune0) - v(bankvdd)))
let worst = maxof(worst, abs(v(tune1) - v(bankvdd)))
let worst = maxof(worst, abs(v(tune2) - v(bankvdd)))

* the reference's nodes lie between the rails, so their spread bounds every pair among them
let high = maxof(v(bankvdd), v(xtank.mid))
let low = v(xtank.mid)
let high = maxof(high, v(xtank.long1))
let high = maxof(high, v(xtank.long2))
let high = maxof(high, v(xtank.long3))
let high = maxof(high, v(xtank.long5))
let high = maxof(high, v(xtank.long6))
let high = maxof(high, v(xtank.long7))
let high = maxof(high, v(xtank.chain1))
let high = maxof(high, v(xtank.chain2))
let high = maxof(high, v(xtank.chain3))
let high = maxof(high, v(xtank.chain5))
let high = maxof(high, v(xtank.chain6))
let high = maxof(high, v(xtank.chain7))
let low = minof(low, v(xtank.long1))
let low = minof(low, v(xtank.long2))
let low = minof(low, v(xtank.long3))
let low = minof(low, v(xtank.long5))
let low = minof(low, v(xtank.long6))
let low = minof(low, v(xtank.long7))
let low = minof(low, v(xtank.chain1))
let low = minof(low, v(xtank.chain2))
let low = minof(low, v(xtank.chain3))
let low = minof(low, v(xtank.chain5))
let low = minof(low, v(xtank.chain6))
let low = minof(low, v(xtank.chain7))
let worst = maxof(worst, high - minof(low, 0*time))
let peak_device = vecmax(worst*window1)
let peak_device_margin = vecmax(worst*window2)
echo "peak_device_v = $&peak_device"
echo "peak_device_margin_v = $&peak_device_margin"

* the load resistor's body lies on field oxide over the substrate, so out against vss is
* left out of the figure above and printed apart
let body = abs(v(out))
let peak_rl_body = vecmax(body*window1)
echo "peak_rl_body_v = $&peak_rl_body"

* lowest switch drain or hold node, lowest reference node, and the pmos junctions to their wells
let lowest = v(xtank.bottom0)
let lowest = minof(lowest, v(xtank.bottom1))
let lowest = minof(lowest, v(xtank.bottom2))
let lowest = minof(lowest, v(xtank.hold0))
let lowest = minof(lowest, v(xtank.hold1))
let lowest = minof(lowest, v(xtank.hold2))
let lowest = minof(lowest, v(xtank.mid))
let min_node = vecmin(lowest*window1 + 10*(1 - window1))
let min_node_margin = vecmin(lowest*window2 + 10*(1 - window2))
let min_reference = vecmin(low*window2 + 10*(1 - window2))
echo "min_node_v = $&min_node"
echo "min_node_margin_v = $&min_node_margin"
echo "min_reference_v = $&min_reference"
let forward = v(xtank.hold0) - v(bankvdd)
let forward = maxof(forward, v(xtank.hold1) - v(bankvdd))
let forward = maxof(forward, v(xtank.hold2) - v(bankvdd))
let pmos_forward = vecmax(forward*window2 - 10*(1 - window2))
echo "pmos_forward_v = $&pmos_forward"

* off-node levels and their drift between the last two windows of the first drive
let early = start1 - 120*period
let mean_late = 1e30
let mean_early = 1e30
let mid_level = 1e30
meas tran mean_late avg v(xtank.bottom2) from=$&start1 to=$&end1
meas tran mean_early avg v(xtank.bottom2) from=$&early to=$&start1
meas tran mid_level avg v(xtank.mid) from=$&start1 to=$&end1
if abs(mean_late) + abs(mean_early) + abs(mid_level) > 1e29
  echo "Error: an off-node level was not measured"
end
let drift = 1e3*(mean_late - mean_early)
echo "bottom_level_v = $&mean_late"
echo "bottom_drift_mv = $&drift"
echo "mid_level_v = $&mid_level"
if abs(drift) > 5
  echo "Error: the off nodes are still moving at the end of the first drive"
end

* static current with every bit on
alterparam first = 0
alterparam second = 0
reset
alter vbit0 dc = $&vdd
alter vbit1 dc = $&vdd
alter vbit2 dc = $&vdd
tran 50p 20n
let ibank_on = 1e30
meas tran ibank_on avg i(vbank) from=2n to=18n
if abs(ibank_on) > 1e29
  echo "Error: the static current with every bit on was not measured"
end
let bank_static_on = -1e6*ibank_on
let bit_high = vecmin(v(tune0))
echo "bank_static_on_ua = $&bank_static_on"
if bit_high < 0.95*vdd
  echo "Error: the bits did not go high for the static current"
end
.endc
.end
