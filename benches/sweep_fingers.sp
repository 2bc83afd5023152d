sweep_fingers: NFmin of m1 (240 um, rfmode 1) at 4 mA against finger width, drain on an ideal 0.3 V node

* one copy of m1 for each finger width, 1, 2, 4 and 8 um, each with its own source and feed
vsrc1 src1 0 dc 0 ac 1
rsrc1 src1 s1_1 100 noisy=0
lsrc1 s1_1 s2_1 1f
csrc1 s2_1 gate1 1
rfeed1 gate1 vfeed1 10meg noisy=0
vfeed1 vfeed1 0 dc 0.6
xm1_1 drain1 gate1 0 0 sg13_lv_nmos w=240u l=0.13u ng=240 rfmode=1
vdrain1 drain1 0 dc 0.3
hsense1 sense1 0 vdrain1 1

vsrc2 src2 0 dc 0 ac 1
rsrc2 src2 s1_2 100 noisy=0
lsrc2 s1_2 s2_2 1f
csrc2 s2_2 gate2 1
rfeed2 gate2 vfeed2 10meg noisy=0
vfeed2 vfeed2 0 dc 0.6
xm1_2 drain2 gate2 0 0 sg13_lv_nmos w=240u l=0.13u ng=120 rfmode=1
vdrain2 drain2 0 dc 0.3
hsense2 sense2 0 vdrain2 1

vsrc4 src4 0 dc 0 ac 1
rsrc4 src4 s1_4 100 noisy=0
lsrc4 s1_4 s2_4 1f
csrc4 s2_4 gate4 1
rfeed4 gate4 vfeed4 10meg noisy=0
vfeed4 vfeed4 0 dc 0.6
xm1_4 drain4 gate4 0 0 sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
vdrain4 drain4 0 dc 0.3
hsense4 sense4 0 vdrain4 1

vsrc8 src8 0 dc 0 ac 1
rsrc8 src8 s1_8 100 noisy=0
lsrc8 s1_8 s2_8 1f
csrc8 s2_8 gate8 1
rfeed8 gate8 vfeed8 10meg noisy=0
vfeed8 vfeed8 0 dc 0.6
xm1_8 drain8 gate8 0 0 sg13_lv_nmos w=240u l=0.13u ng=30 rfmode=1
vdrain8 drain8 0 dc 0.3
hsense8 sense8 0 vdrain8 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

compose case_r values 100 200 400 200 200 100 400 300
compose case_l values 1e-15 1e-15 1e-15 10e-9 1e-15 15e-9 1e-15 12e-9
compose case_c values 1 1 1 1 0.3e-12 1 0.5e-12 1
let width_um = 240
let target = 4e-3
let point_n = 0
let fingers = 0
let bias_low = 0
let bias_high = 0
let bias_v = 0
let bias_i = 0
let bias_n = 0
let bias_ma = 0
let point_error = 0
let case_rv = 0
let case_lv = 0
let case_cv = 0
let case_n = 0

set suffix = um_v
echo "point finger_um fingers id_ma vgs_v" > fingers.dat

foreach finger 1 2 4 8
  let fingers = width_um/$finger

  * gate voltage for 4 mA by bisection
  let bias_low = 0.3
  let bias_high = 1.1
  let bias_n = 0
  while bias_n < 30
    let bias_v = (bias_low + bias_high)/2
    alter vfeed$finger dc = bias_v
    op
    let bias_i = -i(vdrain$finger)
    if bias_i > target
      let bias_high = bias_v
    else
      let bias_low = bias_v
    end
    destroy all
    let bias_n = bias_n + 1
  end
  let point_error = abs(bias_i/target - 1)
  if point_error > 1e-4
    echo "Error: m1 with $finger um fingers misses 4 mA by a fraction $&point_error"
  end
  let bias_ma = bias_i*1e3
  echo "$&point_n $finger $&fingers $&bias_ma $&bias_v" >> fingers.dat
  echo "vgs_finger_$finger$suffix = $&bias_v"

  let case_n = 0
  while case_n < 8
    let case_rv = case_r[case_n]
    let case_lv = case_l[case_n]
    let case_cv = case_c[case_n]
    alter rsrc$finger = case_rv
    alter lsrc$finger = case_lv
    alter csrc$finger = case_cv
    set case_source = @rsrc{$finger}[resistance]
    let case_rv = $case_source
    set case_source = @lsrc{$finger}[inductance]
    let case_lv = $case_source
    set case_source = @csrc{$finger}[capacitance]
    let case_cv = $case_source
    noise v(sense$finger) vsrc$finger lin 3 2.40e9 2.50e9
    setplot previous
    let omega = 2*pi*frequency
    let zs = case_rv + j(omega*case_lv) - j(1/(omega*case_cv))
    set case_file = fingers_point{$&point_n}_case{$&case_n}.dat
    wrdata $case_file inoise_spectrum zs
    destroy all
    let case_n = case_n + 1
  end
  let point_n = point_n + 1
end
.endc
.end
