* compression sweep shared by p1db and bank_stress
.include ../ip/lna.sp
.csparam supply = {vdd}
.csparam forced_code = {force_code}
.csparam bypass_select = {bypass}
.csparam sweep_from = {sweep_start}
.csparam sweep_to = {sweep_stop}
.csparam sweep_step = {sweep_size}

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
let step_dbm = sweep_from
let step_n = 0
let step_emf = 0
.include code_loop.sp

* a bench may hold the code, to stress the bank where most units are off
if forced_code >= 0
  let code_best = forced_code
  let code_b0 = code_best - 2*floor(code_best/2)
  let code_b1 = floor(code_best/2) - 2*floor(code_best/4)
  let code_b2 = floor(code_best/4)
  let code_v0 = code_b0*code_supply
  let code_v1 = code_b1*code_supply
  let code_v2 = code_b2*code_supply
  alter vtune0 dc = code_v0
  alter vtune1 dc = code_v1
  alter vtune2 dc = code_v2
  echo "forced_tank_code = $&code_best"
end

* the code is chosen in the amplifier mode and kept in bypass, as the radio does
let byp_level = bypass_select*code_supply
alter vbyp dc = $&byp_level

* available power p from 50 ohm needs an emf of sqrt(8*50*p) peak
echo "f0 = 2.45e9" > p1db.txt
echo "t_start = 10e-9" >> p1db.txt
echo "t_stop = 30e-9" >> p1db.txt
while step_dbm < sweep_to + 0.001
  let step_emf = sqrt(8*50*1e-3*10^(step_dbm/10))
  alter vsrc sin = [ 0 $&step_emf 2.45g 0 ]
  tran 5p 30n 0 5p
  linearize
  set step_file = p1db_step{$&step_n}.dat
  wrdata $step_file v(src) v(mg)
  * gate against every terminal and drain against source; junctions are rated higher
  let core_m1_ds = v(xdut.xfront.xtop.xcore_x) - v(xdut.xfront.src)
  let core_m1_gd = v(xdut.xfront.xtop.gate) - v(xdut.xfront.xtop.xcore_x)
  let core_m1_gs = v(xdut.xfront.xtop.gate) - v(xdut.xfront.src)
  let core_m1_gb = v(xdut.xfront.xtop.gate)
  let core_m2_ds = v(xdut.xfront.xtop.xcore_xb) - v(xdut.xfront.xtop.xcore_x)
  let core_m2_gd = v(xdut.xfront.xtop.cas) - v(xdut.xfront.xtop.xcore_xb)
  let core_m2_gs = v(xdut.xfront.xtop.cas) - v(xdut.xfront.xtop.xcore_x)
  let core_m2_gb = v(xdut.xfront.xtop.cas)
  let core_m2b_ds = v(out) - v(xdut.xfront.xtop.xcore_xb)
  let core_m2b_gd = v(vdd) - v(out)
  let core_m2b_gs = v(vdd) - v(xdut.xfront.xtop.xcore_xb)
  let core_m2b_gb = v(vdd)
  let bank_sw0_ds = v(xdut.xfront.xtop.xtank_bottom0)
  let bank_sw0_gd = v(tune0) - v(xdut.xfront.xtop.xtank_bottom0)
  let bank_sw0_gs = v(tune0)
  let bank_sw0_gb = v(tune0)
  let bank_hold0_ds = v(xdut.xfront.xtop.xtank_hold0) - v(xdut.xfront.xtop.xtank_mid)
  let bank_hold0_gd = v(tune0) - v(xdut.xfront.xtop.xtank_hold0)
  let bank_hold0_gs = v(tune0) - v(xdut.xfront.xtop.xtank_mid)
  let bank_hold0_gb = v(tune0) - v(vdd)
  let bank_sw1_ds = v(xdut.xfront.xtop.xtank_bottom1)
  let bank_sw1_gd = v(tune1) - v(xdut.xfront.xtop.xtank_bottom1)
  let bank_sw1_gs = v(tune1)
  let bank_sw1_gb = v(tune1)
  let bank_hold1_ds = v(xdut.xfront.xtop.xtank_hold1) - v(xdut.xfront.xtop.xtank_mid)
  let bank_hold1_gd = v(tune1) - v(xdut.xfront.xtop.xtank_hold1)
  let bank_hold1_gs = v(tune1) - v(xdut.xfront.xtop.xtank_mid)
  let bank_hold1_gb = v(tune1) - v(vdd)
  let bank_sw2_ds = v(xdut.xfront.xtop.xtank_bottom2)
  let bank_sw2_gd = v(tune2) - v(xdut.xfront.xtop.xtank_bottom2)
  let bank_sw2_gs = v(tune2)
  let bank_sw2_gb = v(tune2)
  let bank_hold2_ds = v(xdut.xfront.xtop.xtank_hold2) - v(xdut.xfront.xtop.xtank_mid)
  let bank_hold2_gd = v(tune2) - v(xdut.xfront.xtop.xtank_hold2)
  let bank_hold2_gs = v(tune2) - v(xdut.xfront.xtop.xtank_mid)
  let bank_hold2_gb = v(tune2) - v(vdd)
  set stress_file = stress_step{$&step_n}.dat
  wrdata $stress_file core_m1_ds core_m1_gd core_m1_gs core_m1_gb core_m2_ds core_m2_gd core_m2_gs core_m2_gb core_m2b_ds core_m2b_gd core_m2b_gs core_m2b_gb bank_sw0_ds bank_sw0_gd bank_sw0_gs bank_sw0_gb bank_hold0_ds bank_hold0_gd bank_hold0_gs bank_hold0_gb bank_sw1_ds bank_sw1_gd bank_sw1_gs bank_sw1_gb bank_hold1_ds bank_hold1_gd bank_hold1_gs bank_hold1_gb bank_sw2_ds bank_sw2_gd bank_sw2_gs bank_sw2_gb bank_hold2_ds bank_hold2_gd bank_hold2_gs bank_hold2_gb
  destroy all
  let step_dbm = step_dbm + sweep_step
  let step_n = step_n + 1
end
.endc
.end
