sweep_cex: Ls and Lg for a 50 ohm input at 2.45 GHz through the drawn pad, and the NF and Gamma error that result, against Cex, with m1's drain on an ideal low-impedance node at 0.3 V

* one copy of the input network for each Cex, from none to twice the drawn 12.45 um square,
* named by Cex in percent of the drawn one. m1, cex and cin are those of lna_core, and lg, the
* pad and ls those of the top level: the pad is its extracted wiring to ground (100 fF, pad
* to vss and vdd in the assembly's extraction) and its 2 kV diode pair. m1's drain current is
* read through a ccvs, so neither the cascode nor the tank loads it, and the gate is fed
* through a noiseless 10 Mohm.
.include ../ip/coil.sp

vsupply vdd 0 dc 1.2

vsrc0 e0 0 dc 0 ac 1
rsrc0 e0 s1_0 50 noisy=0
lsrc0 s1_0 s2_0 1f
csrc0 s2_0 rf0 1
rdc0 rf0 0 1g noisy=0
xlg0 rf0 pad0 coil l=6.4n q=40 f=2.45g
cpad0 pad0 0 100f
xdvdd0 vdd pad0 0 diodevdd_2kv
xdvss0 vdd pad0 0 diodevss_2kv
xcin0 pad0 gate0 cap_cmim w=49u l=49u
xm1_0 drain0 gate0 source0 0 sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
xls0 source0 0 coil l=1.35n q=15 f=2.45g
rfeed0 gate0 vfeed0 10meg noisy=0
vfeed0 vfeed0 0 dc 0.6
vdrain0 drain0 0 dc 0.3
hsense0 sense0 0 vdrain0 1

vsrc50 e50 0 dc 0 ac 1
rsrc50 e50 s1_50 50 noisy=0
lsrc50 s1_50 s2_50 1f
csrc50 s2_50 rf50 1
rdc50 rf50 0 1g noisy=0
xlg50 rf50 pad50 coil l=6.4n q=40 f=2.45g
cpad50 pad50 0 100f
xdvdd50 vdd pad50 0 diodevdd_2kv
xdvss50 vdd pad50 0 diodevss_2kv
xcin50 pad50 gate50 cap_cmim w=49u l=49u
xcex50 gate50 source50 cap_cmim w=8.803u l=8.803u
xm1_50 drain50 gate50 source50 0 sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
xls50 source50 0 coil l=1.35n q=15 f=2.45g
rfeed50 gate50 vfeed50 10meg noisy=0
vfeed50 vfeed50 0 dc 0.6
vdrain50 drain50 0 dc 0.3
hsense50 sense50 0 vdrain50 1

vsrc100 e100 0 dc 0 ac 1
rsrc100 e100 s1_100 50 noisy=0
lsrc100 s1_100 s2_100 1f
csrc100 s2_100 rf100 1
rdc100 rf100 0 1g noisy=0
xlg100 rf100 pad100 coil l=6.4n q=40 f=2.45g
cpad100 pad100 0 100f
xdvdd100 vdd pad100 0 diodevdd_2kv
xdvss100 vdd pad100 0 diodevss_2kv
xcin100 pad100 gate100 cap_cmim w=49u l=49u
xcex100 gate100 source100 cap_cmim w=12.450u l=12.450u
xm1_100 drain100 gate100 source100 0 sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
xls100 source100 0 coil l=1.35n q=15 f=2.45g
rfeed100 gate100 vfeed100 10meg noisy=0
vfeed100 vfeed100 0 dc 0.6
vdrain100 drain100 0 dc 0.3
hsense100 sense100 0 vdrain100 1

vsrc150 e150 0 dc 0 ac 1
rsrc150 e150 s1_150 50 noisy=0
lsrc150 s1_150 s2_150 1f
csrc150 s2_150 rf150 1
rdc150 rf150 0 1g noisy=0
xlg150 rf150 pad150 coil l=6.4n q=40 f=2.45g
cpad150 pad150 0 100f
xdvdd150 vdd pad150 0 diodevdd_2kv
xdvss150 vdd pad150 0 diodevss_2kv
xcin150 pad150 gate150 cap_cmim w=49u l=49u
xcex150 gate150 source150 cap_cmim w=15.248u l=15.248u
xm1_150 drain150 gate150 source150 0 sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
xls150 source150 0 coil l=1.35n q=15 f=2.45g
rfeed150 gate150 vfeed150 10meg noisy=0
vfeed150 vfeed150 0 dc 0.6
vdrain150 drain150 0 dc 0.3
hsense150 sense150 0 vdrain150 1

vsrc200 e200 0 dc 0 ac 1
rsrc200 e200 s1_200 50 noisy=0
lsrc200 s1_200 s2_200 1f
csrc200 s2_200 rf200 1
rdc200 rf200 0 1g noisy=0
xlg200 rf200 pad200 coil l=6.4n q=40 f=2.45g
cpad200 pad200 0 100f
xdvdd200 vdd pad200 0 diodevdd_2kv
xdvss200 vdd pad200 0 diodevss_2kv
xcin200 pad200 gate200 cap_cmim w=49u l=49u
xcex200 gate200 source200 cap_cmim w=17.607u l=17.607u
xm1_200 drain200 gate200 source200 0 sg13_lv_nmos w=240u l=0.13u ng=60 rfmode=1
xls200 source200 0 coil l=1.35n q=15 f=2.45g
rfeed200 gate200 vfeed200 10meg noisy=0
vfeed200 vfeed200 0 dc 0.6
vdrain200 drain200 0 dc 0.3
hsense200 sense200 0 vdrain200 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* source cases around 50 ohm, as in the noise bench
compose case_r values 50 25 100 50 50 25 100 200
compose case_l values 1e-15 1e-15 1e-15 2e-9 1e-15 3e-9 1e-15 4e-9
compose case_c values 1 1 1 1 1.5e-12 1 0.8e-12 1
let omega = 2*pi*2.45e9
let target = 4e-3
let point_n = 0
let q_lg = 0
let q_ls = 0
let cex_today = 0
let cex_value = 0
let lg_value = 0
let ls_value = 0
let ls_low = 0
let ls_high = 0
let ls_n = 0
let lg_need = 0
let re_total = 0
let zs50 = 0
let zin_now = 0
let zpad = 0
let zin_re = 0
let zin_im = 0
let zin_error = 0
let bias_low = 0
let bias_high = 0
let bias_v = 0
let bias_i = 0
let bias_n = 0
let bias_ma = 0
let point_error = 0
let ls_nh = 0
let lg_nh = 0
let cex_ff = 0
let case_rv = 0
let case_lv = 0
let case_cv = 0
let case_n = 0
set suffix_ls = _ls_nh
set suffix_lg = _lg_nh

* coil q and the drawn cex, read back from the instances
op
let q_lg = omega*@l.xlg0.l1[inductance]/@r.xlg0.r1[resistance]
let q_ls = omega*@l.xls0.l1[inductance]/@r.xls0.r1[resistance]
let cex_today = @c.xcex100.c1[capacitance]
destroy all

echo "point cex_pct cex_ff ls_nh lg_nh zin zin id_ma vgs_v" > cex.dat

foreach pct 0 50 100 150 200
  let cex_value = 0
  if $pct > 0
    set element = @c.xcex{$pct}.c1[capacitance]
    let cex_value = $element
  end
  set element = @l.xlg{$pct}.l1[inductance]
  let lg_value = $element
  set element = @rsrc{$pct}[resistance]
  let zs50 = $element
  set element = @lsrc{$pct}[inductance]
  let zs50 = zs50 + j(omega*$element)
  set element = @csrc{$pct}[capacitance]
  let zs50 = zs50 - j(1/(omega*$element))
  set ls_element = l.xls{$pct}.l1
  set ls_loss = r.xls{$pct}.r1
  set lg_element = l.xlg{$pct}.l1
  set lg_loss = r.xlg{$pct}.r1

  * ls by bisection for Re(Zin) = 50 ohm, with lg found each step to cancel the reactance
  let ls_low = 0.05e-9
  let ls_high = 5e-9
  let ls_n = 0
  while ls_n < 24
    let ls_value = sqrt(ls_low*ls_high)
    alter $ls_element = ls_value
    let ls_r = omega*ls_value/q_ls
    alter $ls_loss = ls_r

    * gate voltage for 4 mA, since the coil's loss moves the source
    let bias_low = 0.3
    let bias_high = 1.1
    let bias_n = 0
    while bias_n < 24
      let bias_v = (bias_low + bias_high)/2
      alter vfeed$pct dc = bias_v
      op
      let bias_i = -i(vdrain$pct)
      if bias_i > target
        let bias_high = bias_v
      else
        let bias_low = bias_v
      end
      destroy all
      let bias_n = bias_n + 1
    end

    ac lin 1 2.45e9 2.45e9
    let zin_now = zs50*v(rf$pct)/(v(e$pct) - v(rf$pct))
    destroy all
    let zpad = zin_now - lg_value*(omega/q_lg + j(omega))
    let lg_need = -imag(zpad)/omega
    let re_total = real(zpad) + omega*lg_need/q_lg
    if re_total > 50
      let ls_high = ls_value
    else
      let ls_low = ls_value
    end
    let ls_n = ls_n + 1
  end

  if ls_low <= 0.0501e-9
    echo "Error: Re(Zin) stays above 50 ohm down to the least Ls at $pct% Cex"
  end
  if ls_high >= 4.99e-9
    echo "Error: Re(Zin) stays below 50 ohm up to the largest Ls at $pct% Cex"
  end
  if lg_need <= 0
    echo "Error: the input needs a negative Lg at $pct% Cex"
  end

  * the last step's ls with its lg, checked by one more run
  alter $lg_element = lg_need
  let lg_r = omega*lg_need/q_lg
  alter $lg_loss = lg_r
  ac lin 1 2.45e9 2.45e9
  let zin_now = zs50*v(rf$pct)/(v(e$pct) - v(rf$pct))
  destroy all
  let zin_error = abs(zin_now - 50)
  if zin_error > 1
    echo "Error: Zin is $&zin_error ohm away from 50 ohm at $pct% Cex"
  end
  let point_error = abs(bias_i/target - 1)
  if point_error > 1e-4
    echo "Error: m1 misses 4 mA by a fraction $&point_error at $pct% Cex"
  end

  let cex_ff = cex_value*1e15
  let ls_nh = ls_value*1e9
  let lg_nh = lg_need*1e9
  let zin_re = real(zin_now)
  let zin_im = imag(zin_now)
  let bias_ma = bias_i*1e3
  echo "$&point_n $pct $&cex_ff $&ls_nh $&lg_nh $&zin_re $&zin_im $&bias_ma $&bias_v" >> cex.dat
  echo "cex$pct$suffix_ls = $&ls_nh"
  echo "cex$pct$suffix_lg = $&lg_nh"

  * noise cases with ls and lg in place
  let case_n = 0
  while case_n < 8
    let case_rv = case_r[case_n]
    let case_lv = case_l[case_n]
    let case_cv = case_c[case_n]
    alter rsrc$pct = case_rv
    alter lsrc$pct = case_lv
    alter csrc$pct = case_cv
    set element = @rsrc{$pct}[resistance]
    let case_rv = $element
    set element = @lsrc{$pct}[inductance]
    let case_lv = $element
    set element = @csrc{$pct}[capacitance]
    let case_cv = $element
    noise v(sense$pct) vsrc$pct lin 3 2.40e9 2.50e9
    setplot previous
    let case_omega = 2*pi*frequency
    let zs = case_rv + j(case_omega*case_lv) - j(1/(case_omega*case_cv))
    set case_file = cex_point{$&point_n}_case{$&case_n}.dat
    wrdata $case_file inoise_spectrum zs
    destroy all
    let case_n = case_n + 1
  end
  let point_n = point_n + 1
end
let cex_ff = cex_today*1e15
echo "cex_drawn_ff = $&cex_ff"
.endc
.end
