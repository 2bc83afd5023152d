* noise figure and optimum source from a source-impedance sweep, shared by noise and noise_bypass
.include fixture.sp
.include ../ip/lna.sp
.csparam supply = {vdd}
.csparam bypass_select = {bypass}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
xibias ibias bias_supply 0 bias_source

* the source resistor is noiseless; the fit adds its 290 K noise
vsrc src 0 dc 0 ac 1
rsrc src s1 50 noisy=0
lsrc s1 s2 1f
csrc s2 rf 1
rdc rf 0 1g noisy=0
xdut rf out ibias en byp tune0 tune1 tune2 vdd 0 lna
vmixer_supply mixer_supply 0 {vdd}
xmixer out mg mixer_supply 0 mixer_load

ven en_drive 0 {vdd}
ren en_drive en 1k noisy=0
vbyp byp_drive 0 0
rbyp byp_drive byp 1k noisy=0
vtune0 tune0_drive 0 0
rtune0 tune0_drive tune0 1k noisy=0
vtune1 tune1_drive 0 0
rtune1 tune1_drive tune1 1k noisy=0
vtune2 tune2_drive 0 0
rtune2 tune2_drive tune2 1k noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* source cases: resistance, series inductance, series capacitance
compose case_r values 50 25 100 50 50 25 100 200
compose case_l values 1e-15 1e-15 1e-15 2e-9 1e-15 3e-9 1e-15 4e-9
compose case_c values 1 1 1 1 1.5e-12 1 0.8e-12 1
let case_rv = 0
let case_lv = 0
let case_cv = 0
let case_n = 0
.include code_loop.sp

* the code is chosen in the amplifier mode and kept in bypass, as the radio does
let byp_level = bypass_select*code_supply
alter vbyp dc = $&byp_level
echo "bypass = $&bypass_select"

* input impedance at the reference plane
ac lin 81 2.40e9 2.48e9
let zin = 50*v(rf)/(v(src) - v(rf))
wrdata zin.dat zin

while case_n < 8
  let case_rv = case_r[case_n]
  let case_lv = case_l[case_n]
  let case_cv = case_c[case_n]
  alter rsrc = case_rv
  alter lsrc = case_lv
  alter csrc = case_cv
  let case_rv = @rsrc[resistance]
  let case_lv = @lsrc[inductance]
  let case_cv = @csrc[capacitance]
  noise v(mg) vsrc lin 81 2.40e9 2.48e9
  setplot previous
  let omega = 2*pi*frequency
  let zs = case_rv + j(omega*case_lv) - j(1/(omega*case_cv))
  set case_file = noise_case{$&case_n}.dat
  wrdata $case_file inoise_spectrum zs
  destroy all
  let case_n = case_n + 1
end
.endc
.end
