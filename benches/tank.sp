jewlna tank: resonance and impedance of every tune code
.include ../ip/coil.sp
.include ../ip/lna_tank.sp

* mixer load
.include fixture.sp

.param vdd=1.2
.csparam vdd={vdd}

vsupply vdd 0 {vdd}

* core stand-in: signal current and output admittance, returned to vdd so that they carry no dc
iin vdd out dc 0 ac 1
ccore out 0 0.41p
rcore out vdd 1.64k

* wire on out in the assembly: its extraction over those of the core and the tank alone
cwire out 0 7f

xlt out vdd coil l=3n q=12 f=2.45g
xtank out tune0 tune1 tune2 enable_b vdd 0 lna_tank
xmixer out gate vdd 0 mixer_load

* enabled, tune bits
venable enable_b 0 dc 0
vbit0 drive0 0 dc 0
vbit1 drive1 0 dc 0
vbit2 drive2 0 dc 0
rbit0 drive0 tune0 1k
rbit1 drive1 tune1 1k
rbit2 drive2 tune2 1k

.control
set num_threads=1
let fres = vector(8)
let zres = vector(8)
let z244 = vector(8)
let low = 2.1e9

foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code - 2*floor($code/2)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit2 = floor($code/4)
  let level0 = bit0*vdd
  let level1 = bit1*vdd
  let level2 = bit2*vdd
  alter vbit0 dc = $&level0
  alter vbit1 dc = $&level1
  alter vbit2 dc = $&level2
  ac lin 3201 2.1g 2.9g

  * resonance is where out is real. the |Z| peak lies about 0.5% higher, because the coil's
  * parallel loss falls with frequency, and the code choice at 2.44 GHz follows the phase.
  let fzero = -1
  let zzero = -1
  let zat244 = -1
  meas ac fzero when vp(out)=0
  if fzero <= low
    echo "Error: code $code has no zero-phase frequency in the sweep"
  end
  meas ac zzero find vm(out) at=$&fzero
  meas ac zat244 find vm(out) at=2.44g
  if zzero <= 0
    echo "Error: no impedance at resonance for code $code"
  end
  if zat244 <= 0
    echo "Error: no impedance at 2.44 GHz for code $code"
  end
  let fres[$code] = fzero
  let zres[$code] = zzero
  let z244[$code] = zat244
  destroy all
end

* frequencies and steps
set suffix = _ghz
foreach code 0 1 2 3 4 5 6 7
  let value = fres[$code]/1e9
  echo "f_code$code$suffix = $&value"
end
let step_max = 0
let step_min = 100
foreach code 0 1 2 3 4 5 6
  let step = 100*(fres[$code]/fres[$code + 1] - 1)
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
end
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
if step_min <= 0
  echo "Error: the codes are not monotonic in frequency"
end

* coverage of 2.44 GHz
let fmax = vecmax(fres)/1e9
let fmin = vecmin(fres)/1e9
let covers = 0
if fmax >= 2.44
  if fmin <= 2.44
    let covers = 1
  end
end
echo "f_max_ghz = $&fmax"
echo "f_min_ghz = $&fmin"
echo "covers_244 = $&covers"

* impedance at code 4 and the choice at 2.44 GHz
let zmiddle = zres[4]
echo "z_res_ohm = $&zmiddle"
let best = 0
let zbest = z244[0]
foreach code 1 2 3 4 5 6 7
  if z244[$code] > zbest
    let best = $code
    let zbest = z244[$code]
  end
end
echo "code_244 = $&best"
echo "z_244_ohm = $&zbest"
let zspread = vecmax(zres)/vecmin(zres)
echo "z_res_spread = $&zspread"
.endc
.end
