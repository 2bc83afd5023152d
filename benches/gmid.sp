gmid: gm/Id, fT and noise parameters of the m1 finger at L = 0.13 um
* one finger for gm/Id and fT, drain at the cascode node voltage
vdrain drain 0 dc 0.3
vgate gate 0 dc 0.6 ac 1
xfinger drain gate 0 0 sg13_lv_nmos w=4u l=0.13u ng=1 rfmode=1

* the whole m1 at 4 mA for its noise parameters, noiseless bench parts
vsrc src 0 dc 0 ac 1
rsrc src s1 100 noisy=0
lsrc s1 s2 1f
csrc s2 g1 1
rfeed g1 vfeed 10meg noisy=0
vfeed vfeed 0 dc 0.6
xm1 d1 g1 0 0 sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
rload d1 vload 25 noisy=0
vload vload 0 dc 0.4

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
compose case_r values 100 200 400 200 200 100 400 300
compose case_l values 1e-15 1e-15 1e-15 10e-9 1e-15 15e-9 1e-15 12e-9
compose case_c values 1 1 1 1 0.3e-12 1 0.5e-12 1
let case_rv = 0
let case_lv = 0
let case_cv = 0
let case_n = 0
let sweep_v = 0.30
let sweep_i = 0
let sweep_gm = 0
let sweep_c = 0
let bias_low = 0.4
let bias_high = 0.9
let bias_v = 0
let bias_i = 0
let bias_n = 0
let bias_ma = 0

* gm/Id and fT sweep
echo "w_um = 4" > gmid.txt
echo "noise_w_um = 240" >> gmid.txt
echo "vgs id gm cgg" > gmid.dat
while sweep_v < 1.001
  alter vgate dc = sweep_v
  op
  let sweep_i = -i(vdrain)
  let sweep_gm = @n.xfinger.nsg13_lv_nmos[gm]
  ac lin 1 100e6 100e6
  let sweep_c = imag(-i(vgate))/(2*pi*100e6)
  echo "$&sweep_v $&sweep_i $&sweep_gm $&sweep_c" >> gmid.dat
  destroy all
  let sweep_v = sweep_v + 0.01
end

* m1 bias at 4 mA by bisection, drain held near 0.3 V
while bias_n < 30
  let bias_v = (bias_low + bias_high)/2
  alter vfeed dc = bias_v
  op
  let bias_i = -i(vload)
  if bias_i > 4e-3
    let bias_high = bias_v
  else
    let bias_low = bias_v
  end
  destroy all
  let bias_n = bias_n + 1
end
echo "m1_vgs_v = $&bias_v"
let bias_ma = bias_i*1e3
echo "m1_id_ma = $&bias_ma"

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
  noise v(d1) vsrc lin 3 2.40e9 2.50e9
  setplot previous
  let omega = 2*pi*frequency
  let zs = case_rv + j(omega*case_lv) - j(1/(omega*case_cv))
  set case_file = gmid_noise_case{$&case_n}.dat
  wrdata $case_file inoise_spectrum zs
  destroy all
  let case_n = case_n + 1
end
.endc
.end
