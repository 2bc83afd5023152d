jewlna mirror bias and replica stack, enable transient

.include ../ip/coil.sp
.include ../ip/lna_core.sp
.include ../ip/lna_bias.sp
.include ../ip/lna_replica.sp
.include fixture.sp

* supplies, with the bias and replica currents read apart from the core
vdd vdd 0 {vdd}
vbiasdd vdd vdd_bias 0
vrepdd vdd vdd_rep 0
vgendd vdd_gen 0 {vdd}

* input network as at the top level
rsource pad_source 0 50
xlg pad_source pad coil l=6.4n q=40 f=2.45g
* the pad's extracted wiring in the assembly; its diodes are left out of this bias bench
cpad pad 0 100f

* amplifier
xcore pad gate src cas vdd out vdd 0 lna_core
xls src 0 coil l=1.4n q=15 f=2.45g
xlt out vdd coil l=3n q=12 f=2.45g
xbias ibias en enb gate_feed vcas vdd_bias 0 lna_bias
xreplica enb bypass_low vcas cas vdd_rep 0 lna_replica
vbypass bypass_low 0 0

* wires between blocks: capacitance from the extraction of the assembly, over that of the
* blocks alone; the gate riser's resistance is not extracted and stays at its 1 ohm estimate
rw_gate gate_feed gate 1
cw_gate gate 0 3f
cw_vcas vcas 0 11f
cw_enb enb 0 21f
cw_out out 0 7f

* bias generator of the radio
xgen pin_source vdd_gen 0 bias_source
vpin pin_source ibias 0

* enable through 1 kOhm
ven en_source 0 pulse(0 {vdd} 0.2u 100p 100p 10u 20u)
ren en_source en 1k

.control
set num_threads=1
save en vdd ibias xcore.x vcas vdd#branch vbiasdd#branch vrepdd#branch vpin#branch l.xls.l1#branch
tran 0.5n 2.5u

* a failed meas keeps the value set here, and an average over a missing window reads 0
set measures = ( v_supply t_en vx_v vcas_v i_core i_core_early i_pin pin_v i_rep i_bias i_supply i_off i_off_early t_last t_fall )
foreach name $measures
  let $name = -1e30
end

* enabled, over the last 200 ns
meas tran v_supply avg v(vdd) from=0 to=2.5u
meas tran vx_v avg v(xcore.x) from=2.3u to=2.5u
meas tran vcas_v avg v(vcas) from=2.3u to=2.5u
meas tran i_core avg i(l.xls.l1) from=2.3u to=2.5u
meas tran i_core_early avg i(l.xls.l1) from=2.0u to=2.2u
meas tran i_pin avg i(vpin) from=2.3u to=2.5u
meas tran pin_v avg v(ibias) from=2.3u to=2.5u
meas tran i_rep avg i(vrepdd) from=2.3u to=2.5u
meas tran i_bias avg i(vbiasdd) from=2.3u to=2.5u
meas tran i_supply avg i(vdd) from=2.3u to=2.5u

* disabled, before the edge
let i_idle = i(vpin) - i(vdd)
meas tran i_off avg i_idle from=0.1u to=0.19u
meas tran i_off_early avg i_idle from=0.02u to=0.1u

* m1's current into a 10% band around its final value
let v_half = 0.5 * v_supply
meas tran t_en when v(en)=v_half rise=1
let band = abs(i(l.xls.l1) - i_core) - 0.1 * abs(i_core)
meas tran t_last when band=0 cross=last
meas tran t_fall when band=0 fall=last

let failed = 0
foreach name $measures
  let value = $name
  if value < -1e29 | value = 0
    echo "error: measure $name failed"
    let failed = failed + 1
  end
end
if failed = 0
  if t_last <> t_fall
    echo "error: m1's current is outside its 10% band at the end of the run"
    let failed = failed + 1
  end
  if abs(i_core_early - i_core) > 0.005 * abs(i_core)
    echo "error: m1's current still moves after 2 us"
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

let mirror_ratio = i_core / i_pin
let replica_ua = i_rep * 1e6
let bias_ua = i_bias * 1e6
let supply_ma = -i_supply * 1e3
let off_ua = i_off * 1e6
let settle_ns = (t_last - t_en) * 1e9
echo "vx_v = $&vx_v"
echo "vcas_v = $&vcas_v"
echo "mirror_ratio = $&mirror_ratio"
echo "pin_v = $&pin_v"
echo "replica_ua = $&replica_ua"
echo "bias_ua = $&bias_ua"
echo "supply_ma = $&supply_ma"
echo "off_ua = $&off_ua"
echo "settle_ns = $&settle_ns"
.endc
.end
