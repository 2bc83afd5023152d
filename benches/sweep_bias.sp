sweep_bias: NFmin and gm/Id of m1 (240 um, 4 um fingers, rfmode 1) against drain current density, drain on an ideal 0.3 V node

* m1 as in lna_core, source grounded
vsrc src 0 dc 0 ac 1
rsrc src s1 100 noisy=0
lsrc s1 s2 1f
csrc s2 gate 1
rfeed gate vfeed 10meg noisy=0
vfeed vfeed 0 dc 0.6
xm1 drain gate 0 0 sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1

* the drain current is read through a ccvs, so the drain sees no load at rf
vdrain drain 0 dc 0.3
hsense sense 0 vdrain 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source cases around m1's optimum source, as in the gmid bench
compose case_r values 100 200 400 200 200 100 400 300
compose case_l values 1e-15 1e-15 1e-15 10e-9 1e-15 15e-9 1e-15 12e-9
compose case_c values 1 1 1 1 0.3e-12 1 0.5e-12 1

* drain currents from 5 to 60 uA/um, with the 4 mA of the design among them
compose point_ma values 1.2 1.8 2.4 3.0 4.0 4.8 6.0 7.2 9.6 12.0 14.4
let width_um = 240
let chosen_ma = 4
let point_n = 0
let point_count = length(point_ma)
let target = 0
let bias_low = 0
let bias_high = 0
let bias_v = 0
let bias_i = 0
let bias_n = 0
let point_gm = -1
let point_density = 0
let point_ratio = 0
let point_error = 0
let chosen_ratio = -1
let chosen_vgs = -1
let case_rv = 0
let case_lv = 0
let case_cv = 0
let case_n = 0

echo "chosen_ma = $&chosen_ma" > bias.txt
echo "width_um = $&width_um" >> bias.txt
echo "point id_ma density_ua_per_um vgs_v gm_over_id" > bias.dat

while point_n < point_count
  let target = point_ma[point_n]*1e-3

  * gate voltage by bisection
  let bias_low = 0.3
  let bias_high = 1.1
  let bias_n = 0
  while bias_n < 30
    let bias_v = (bias_low + bias_high)/2
    alter vfeed dc = bias_v
    op
    let bias_i = -i(vdrain)
    let point_gm = @n.xm1.nsg13_lv_nmos[gm]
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
    echo "Error: m1 misses $&target A at point $&point_n by a fraction $&point_error"
  end
  if point_gm <= 0
    echo "Error: no gm for m1 at point $&point_n"
  end
  let point_density = bias_i*1e6/width_um
  let point_ratio = point_gm/bias_i
  let bias_ma = bias_i*1e3
  echo "$&point_n $&bias_ma $&point_density $&bias_v $&point_ratio" >> bias.dat
  if abs(point_ma[point_n] - chosen_ma) < 1e-9
    let chosen_ratio = point_ratio
    let chosen_vgs = bias_v
  end

  * noise cases at this bias
  let case_n = 0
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
    noise v(sense) vsrc lin 3 2.40e9 2.50e9
    setplot previous
    let omega = 2*pi*frequency
    let zs = case_rv + j(omega*case_lv) - j(1/(omega*case_cv))
    set case_file = bias_point{$&point_n}_case{$&case_n}.dat
    wrdata $case_file inoise_spectrum zs
    destroy all
    let case_n = case_n + 1
  end
  let point_n = point_n + 1
end

if chosen_ratio <= 0
  echo "Error: the sweep holds no point at $&chosen_ma mA"
end
let chosen_density = chosen_ma*1e3/width_um
echo "chosen_density_ua_per_um = $&chosen_density"
echo "gm_over_id_chosen = $&chosen_ratio"
echo "vgs_chosen_v = $&chosen_vgs"
.endc
.end
