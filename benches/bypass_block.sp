jewlna bypass path alone: drive transient and on-resistance from pad to out

.include ../ip/lna_bypass.sp

vdd vdd 0 {vdd}

* enb falls, then byp rises, through 1 kOhm
* the dc values hold the bypass mode for the ac probe, and the transient starts disabled
venb enb_source 0 dc 0 pulse({vdd} 0 1n 100p 100p 40n 80n)
renb enb_source enb 1k
vbyp byp_source 0 dc {vdd} pulse(0 {vdd} 5n 100p 100p 40n 80n)
rbyp byp_source byp 1k

* pad at 0 V with the ac probe, out held at vdd as by the tank's load
vpad pad 0 dc 0 ac 1
vout out 0 dc {vdd}

xbypass pad out enb byp amplify bypass vdd 0 lna_bypass

.control
set num_threads=1
save vdd amplify bypass byp xbypass.gate2 pad vout#branch

* each analysis writes a plot of its own, so its measures are checked in that plot, where a
* failed meas keeps the sentinel set before it
tran 10p 30n
set measures = ( amplify_en bypass_en drive_s gate_s amplify_on )
foreach name $measures
  let $name = -1e30
end
let level = v(vdd)[0]
let half = 0.5 * level
let settled = level - 0.01

* enable alone keeps the bypass switches open
meas tran amplify_en find v(amplify) at=4.5n
meas tran bypass_en find v(bypass) at=4.5n

* byp: drive delay at half supply, then the gate of series2 within 10 mV of vdd
meas tran drive_s trig v(byp) val=$&half rise=1 targ v(bypass) val=$&half rise=1
meas tran gate_s trig v(byp) val=$&half rise=1 targ v(xbypass.gate2) val=$&settled rise=1
meas tran amplify_on find v(amplify) at=30n

let failed = 0
foreach name $measures
  let value = $name
  if value < -1e29
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed = 0
  if amplify_en < 0.9 * level | bypass_en > 0.1 * level
    echo "error: enable alone closes the bypass path"
    let failed = failed + 1
  end
  if amplify_on > 0.1 * level
    echo "error: amplify stays high with enable and byp high"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end
let drive_ps = drive_s * 1e12
let gate_ns = gate_s * 1e9
set drive_ps = "$&drive_ps"
set gate_ns = "$&gate_ns"

* bypass mode: series path from pad to out, with the match branch and the middle node's
* shunt and hold beside it
* c2 gives about -110 ohm of reactance, so a switch that stays open shows as a reactance many
* times the real part, whose value is then meaningless
ac lin 11 2.4g 2.5g
let ron_ohm = -1e30
let xon_ohm = -1e30
let zpath = v(pad) / i(vout)
let zreal = real(zpath)
let zimag = abs(imag(zpath))
meas ac ron_ohm find zreal at=2.45g
meas ac xon_ohm find zimag at=2.45g
if ron_ohm < -1e29 | xon_ohm < -1e29
  echo "error: measure of the closed path failed"
  quit 1
end
if ron_ohm <= 0 | xon_ohm > ron_ohm
  echo "error: the path is not closed in bypass"
  quit 1
end
set ron_ohm = "$&ron_ohm"

* amplifier mode: the same path open
alter @vbyp[dc] = 0
ac lin 11 2.4g 2.5g
let zoff_ohm = -1e30
let zoff = abs(v(pad) / i(vout))
meas ac zoff_ohm find zoff at=2.45g
if zoff_ohm < -1e29
  echo "error: measure of the open path failed"
  quit 1
end
if zoff_ohm < 10 * $ron_ohm
  echo "error: the path is not open in the amplifier mode"
  quit 1
end
let zoff_kohm = zoff_ohm * 1e-3

echo "ron_ohm = $ron_ohm"
echo "zoff_kohm = $&zoff_kohm"
echo "drive_ps = $drive_ps"
echo "gate_ns = $gate_ns"
.endc
.end
