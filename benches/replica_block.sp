jewlna replica stack alone, enable transient

.include ../ip/lna_replica.sp

vdd vdd 0 {vdd}

xreplica enb vss_bypass vcas cas vdd 0 lna_replica
vbypass vss_bypass 0 0

* gates of m2 and m3c on vcas, about 0.5 pF
xload vcas 0 cap_cmim w=18.2u l=18.2u

* enabled while enb is low, through 1 kOhm
venb enb_source 0 pulse({vdd} 0 0.2u 100p 100p 10u 20u)
renb enb_source enb 1k

.control
set num_threads=1
save vcas vdd#branch
tran 0.5n 2.5u

* a failed meas keeps the value set here, and an average over a missing window reads 0
set measures = ( vcas_avg vcas_early i_off i_off_early )
foreach name $measures
  let $name = -1e30
end

* enabled, over the last 200 ns
meas tran vcas_avg avg v(vcas) from=2.3u to=2.5u
meas tran vcas_early avg v(vcas) from=2.0u to=2.2u

* disabled, before the edge
let i_supply = -i(vdd)
meas tran i_off avg i_supply from=0.1u to=0.19u
meas tran i_off_early avg i_supply from=0.02u to=0.1u

let failed = 0
foreach name $measures
  let value = $name
  if value < -1e29 | value = 0
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed = 0
  if abs(vcas_early - vcas_avg) > 0.002
    echo "error: vcas still moves after 2 us"
    let failed = failed + 1
  end
  if abs(i_off_early - i_off) > 0.1 * abs(i_off) + 1e-9
    echo "error: the disabled state is not static before the edge"
    let failed = failed + 1
  end
  if vcas_avg < 0.3
    echo "error: vcas did not come up"
    let failed = failed + 1
  end
end
if failed > 0
  quit 1
end

let off_ua = i_off * 1e6
echo "vcas_v = $&vcas_avg"
echo "off_ua = $&off_ua"
.endc
.end
