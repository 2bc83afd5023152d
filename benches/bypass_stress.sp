bypass_stress: device voltages and forward junctions of jewlna in bypass at 0 dBm
.include fixture.sp
.include ../ip/lna.sp
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
xibias ibias bias_supply 0 bias_source

* 0 dBm available from 50 ohm is 632 mV peak of emf
vsrc src 0 dc 0 sin(0 0.6325 2.45g 0)
rsrc src rf 50
xdut rf out ibias en byp tune0 tune1 tune2 vdd 0 lna
vmixer_supply mixer_supply 0 {vdd}
xmixer out mg mixer_supply 0 mixer_load

ven en_drive 0 dc {vdd}
ren en_drive en 1k
vbyp byp_drive 0 dc {vdd}
rbyp byp_drive byp 1k
vtune0 tune0_drive 0 0
rtune0 tune0_drive tune0 1k
vtune1 tune1_drive 0 0
rtune1 tune1_drive tune1 1k
vtune2 tune2_drive 0 0
rtune2 tune2_drive tune2 1k

* reference junctions, set after the run to the largest forward voltage that the swing reached
vdiode_ref diode_ref 0 dc 0
xdiode_ref vdd diode_ref 0 diodevss_2kv
vjunction_ref junction_ref 0 dc 0
xjunction_ref junction_ref junction_ref 0 0 sg13_lv_nmos w=4u l=0.13u ng=1

.control
set num_threads=1
* the code loop is skipped: the path does not pass through the tank bank, and code 0 leaves
* every bank unit off, which is the bank's own worst case
tran 10p 150n 120n 10p

* node names of the flat extraction
set top = xdut.xfront.xtop
let pad = v(xdut.xfront.pad)
let gate = v({$top}.gate)
let src = v(xdut.xfront.src)
let x = v({$top}.xcore_x)
let cexb = v({$top}.xcore_cexb)
let cexgate = v({$top}.xcore_cexgate)
let near = v({$top}.xbypass_near)
let middle = v({$top}.xbypass_middle)
let tap = v({$top}.xbypass_tap)
let gate1 = v({$top}.xbypass_gate1)
let gate2 = v({$top}.xbypass_gate2)
let gshunt = v({$top}.xbypass_gate_shunt)
let gmatch = v({$top}.xbypass_gate_match)
let load = v({$top}.xbypass_load)
let ref = v({$top}.xbias_ref)
let late = v({$top}.xbias_late)
let enb = v({$top}.enb)
let cas = v({$top}.cas)
let supply_v = v(vdd)

* gate against every terminal and drain against source; junctions are rated higher. Gate to
* bulk is left out for a switch that is on, whose inverted channel shields the bulk from the gate.
let m1_v = max(vecmax(abs(gate - x)), max(vecmax(abs(gate - src)), vecmax(abs(x - src))))
let cex_switch_v = max(vecmax(abs(cexgate - cexb)), max(vecmax(abs(cexgate - src)), max(vecmax(abs(cexgate)), vecmax(abs(cexb - src)))))
let series1_v = max(vecmax(abs(gate1 - near)), max(vecmax(abs(gate1 - middle)), vecmax(abs(near - middle))))
let shunt_v = max(vecmax(abs(gshunt - middle)), max(vecmax(abs(gshunt)), vecmax(abs(middle))))
let series2_v = max(vecmax(abs(gate2 - middle)), max(vecmax(abs(gate2 - tap)), vecmax(abs(middle - tap))))
let match_v = max(vecmax(abs(gmatch - load)), max(vecmax(abs(gmatch)), vecmax(abs(load))))
let pulldown_gate_v = max(vecmax(abs(enb - gate)), max(vecmax(abs(enb)), vecmax(abs(gate))))
let boost_v = max(vecmax(abs(late - gate)), max(vecmax(abs(late - ref)), max(vecmax(abs(late - supply_v)), vecmax(abs(gate - ref)))))
let pulldown_ref_v = max(vecmax(abs(enb - ref)), max(vecmax(abs(enb)), vecmax(abs(ref))))
let m2_v = max(vecmax(abs(cas - x)), vecmax(abs(cas)))
let peak_bypass_v = max(m1_v, max(cex_switch_v, max(series1_v, max(shunt_v, max(series2_v, max(match_v, max(pulldown_gate_v, max(boost_v, max(pulldown_ref_v, m2_v)))))))))
print m1_v cex_switch_v series1_v shunt_v series2_v match_v pulldown_gate_v boost_v pulldown_ref_v m2_v
print peak_bypass_v

* gate to bulk of the series switches, printed only
let series1_gb_v = vecmax(abs(gate1))
let series2_gb_v = vecmax(abs(gate2))
print series1_gb_v series2_gb_v

* forward bias: n+ nodes below the substrate, the boost pmos's p+ drain above its well (ref)
let nplus_low = min(vecmin(pad), min(vecmin(near), min(vecmin(middle), min(vecmin(tap), min(vecmin(load), min(vecmin(cexb), min(vecmin(src), min(vecmin(x), min(vecmin(gate), vecmin(ref))))))))))
let pad_forward_v = max(0, -vecmin(pad))
let nplus_forward_v = max(0, -nplus_low)
let pplus_forward_v = max(0, vecmax(gate - ref))
let pad_above_supply_v = max(0, vecmax(pad - supply_v))
print pad_forward_v nplus_forward_v pplus_forward_v pad_above_supply_v

* swing at the pad, for reference: about 2.2 times the 316 mV available amplitude
let pad_peak_v = vecmax(abs(pad))
print pad_peak_v

* the kit's 2 kV diode to vss and a 4 um switch's drain junction at the largest forward voltage
set diode_v = "$&pad_forward_v"
set junction_v = "$&nplus_forward_v"
alter vdiode_ref dc = -$diode_v
alter vjunction_ref dc = -$junction_v
op
let diode_forward_ua = abs(i(vdiode_ref))*1e6
let junction_forward_ua = abs(i(vjunction_ref))*1e6
print diode_forward_ua junction_forward_ua
.endc
.end
