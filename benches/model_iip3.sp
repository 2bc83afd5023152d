model_iip3: two-tone intercept of jewlna at 2.44 and 2.45 GHz in either mode, for the model bench
.param bypass = 0
.param first_dbm = -50
.param last_dbm = -30
.include fixture.sp
.include ../ip/lna.sp
.csparam supply = {vdd}
.csparam bypass_select = {bypass}
.csparam first_level = {first_dbm}
.csparam last_level = {last_dbm}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
xibias ibias bias_supply 0 bias_source

* two tones of equal available power in series
vtone1 src1 0 dc 0 ac 1 sin(0 1m 2.44g 0)
vtone2 src src1 dc 0 sin(0 1m 2.45g 0)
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
let step_dbm = first_level
let step_n = 0
let step_emf = 0
.include code_loop.sp

* the code is chosen in the amplifier mode and kept in bypass, as the radio does
let byp_level = bypass_select*code_supply
alter vbyp dc = $&byp_level

* window of one beat period, 100 ns, after 10 ns of settling
echo "f1 = 2.44e9" > iip3.txt
echo "f2 = 2.45e9" >> iip3.txt
echo "t_start = 10e-9" >> iip3.txt
echo "t_stop = 110e-9" >> iip3.txt
echo "bypass = $&bypass_select" >> iip3.txt
while step_dbm < last_level + 1
  let step_emf = sqrt(8*50*1e-3*10^(step_dbm/10))
  alter vtone1 sin = [ 0 $&step_emf 2.44g 0 ]
  alter vtone2 sin = [ 0 $&step_emf 2.45g 0 ]
  tran 5p 110n 0 5p
  linearize v(src) v(mg)
  set step_file = iip3_step{$&step_n}.dat
  wrdata $step_file v(src) v(mg)
  destroy all
  let step_dbm = step_dbm + 5
  let step_n = step_n + 1
end
.endc
.end
