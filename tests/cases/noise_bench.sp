noise parameters of a two-port between noiseless 50 ohm terminations
.include dut.sp
.temp 16.85

* the source impedance of each case is rs in series with ls and cs
vs src 0 dc 0 ac 1
rs src s1 50 noisy=0
ls s1 s2 1f
cs s2 s3 1u
vm s3 in dc 0
xdut in out dut
rl out 0 50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let w0 = 2*pi*2.45e9

* source impedance at 2.45 GHz of each case
compose rlist values 50 20 120 50 50 25 100
compose xlist values 0 0 0 50 (-50) (-25) 60

foreach case 1 2 3 4 5 6 7
  let r = rlist[$case - 1]
  let x = xlist[$case - 1]
  let l = 1f
  let c = 1u
  if x > 0
    let l = x/w0
  end
  if x < 0
    let c = -1/(w0*x)
  end
  alter rs resistance = $&r
  alter ls inductance = $&l
  alter cs capacitance = $&c

  * alter rounds to six digits, so zs is taken from the elements themselves
  let rval = @rs[resistance]
  let lval = @ls[inductance]
  let cval = @cs[capacitance]

  noise v(out) vs lin 9 2.40e9 2.48e9
  setplot previous
  let zs = rval + j(2*pi*frequency*lval - 1/(2*pi*frequency*cval))
  set file = noise_case{$case}.dat
  wrdata $file inoise_spectrum zs
  destroy all
end

* input impedance with the 50 ohm source
alter rs resistance = 50
alter ls inductance = 1f
alter cs capacitance = 1u
ac lin 9 2.40e9 2.48e9
let zin = v(in)/i(vm)
wrdata zin.dat zin
.endc
.end
