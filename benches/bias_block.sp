jewlna mirror bias alone, enable transient

.include ../ip/lna_bias.sp
.include ../ip/lna_replica.sp
.include fixture.sp

* supplies, with the replica apart so that the bias block's own current can be read
vdd vdd 0 {vdd}
vrepdd vdd_rep 0 {vdd}
vgendd vdd_gen 0 {vdd}

xbias ibias en enb gate vcas vdd 0 lna_bias
xreplica enb bypass_low vcas cas vdd_rep 0 lna_replica
vbypass bypass_low 0 0

* gate of m1, about 0.7 pF
xload gate 0 cap_cmim w=21.6u l=21.6u

* bias generator of the radio
xgen pin_source vdd_gen 0 bias_source
vpin pin_source ibias 0

* enable through 1 kOhm
ven en_source 0 pulse(0 {vdd} 0.2u 100p 100p 10u 20u)
ren en_source en 1k

.control
set num_threads=1
save ibias vdd#branch vpin#branch
tran 0.5n 2.5u

* a failed meas keeps the value set here, and an average over a missing window reads 0
set measures = ( pin_avg pin_early i_pin i_off i_off_early )
foreach name $measures
  let $name = -1e30
end

* enabled, over the last 200 ns
meas tran pin_avg avg v(ibias) from=2.3u to=2.5u
meas tran pin_early avg v(ibias) from=2.0u to=2.2u
meas tran i_pin avg i(vpin) from=2.3u to=2.5u

* disabled, before the edge: supply and pin current
let i_idle = i(vpin) - i(vdd)
meas tran i_off avg i_idle from=0.1u to=0.19u
meas tran i_off_early avg i_idle from=0.02u to=0.1u

let failed = 0
foreach name $measures
  let value = $name
  if value < -1e29 | value = 0
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed = 0
  if abs(pin_early - pin_avg) > 0.002
    echo "error: the pin voltage still moves after 2 us"
    let failed = failed + 1
  end
  if abs(i_off_early - i_off) > 0.1 * abs(i_off) + 1e-9
    echo "error: the disabled state is not static before the edge"
    let failed = failed + 1
  end
  if i_pin < 100e-6
    echo "error: the ibias pin takes under 100 uA"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let off_ua = i_off * 1e6
echo "pin_v = $&pin_avg"
echo "off_ua = $&off_ua"
.endc
.end
