model_blocks: transconductance, output admittance and load of jewlna at 2.45 GHz, with the whole circuit beside them
.param bypass = 0
.include fixture.sp
.include ../ip/lna.sp
.csparam supply = {vdd}
.csparam bypass_select = {bypass}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
vmixer_supply mixer_supply 0 {vdd}
ven en_drive 0 {vdd}
vtune0 tune0_drive 0 0
vtune1 tune1_drive 0 0
vtune2 tune2_drive 0 0

* whole circuit, the reference for the model
* bench resistors are noiseless, so the noise run counts the amplifier and its mixer load only
vsrc src 0 dc 0 ac 1
rsrc src rf 50 noisy=0
xibias ibias bias_supply 0 bias_source
xdut rf out ibias en byp tune0 tune1 tune2 vdd 0 lna
xmixer out mg mixer_supply 0 mixer_load
ren en_drive en 1k noisy=0
vbyp byp_drive 0 0
rbyp byp_drive byp 1k noisy=0
rtune0 tune0_drive tune0 1k noisy=0
rtune1 tune1_drive tune1 1k noisy=0
rtune2 tune2_drive tune2 1k noisy=0

* front: the assembly with lg, ls and the source, out held at its dc level
vsrc_front src_front 0 dc 0 ac 0
rsrc_front src_front rf_front 50 noisy=0
xibias_front ibias_front bias_supply 0 bias_source
xfront rf_front out_front ibias_front en_front byp_front tune0_front tune1_front tune2_front vdd 0 lna_front
vhold out_front 0 dc {vdd} ac 0
ren_front en_drive en_front 1k noisy=0
rbyp_front byp_drive byp_front 1k noisy=0
rtune0_front tune0_drive tune0_front 1k noisy=0
rtune1_front tune1_drive tune1_front 1k noisy=0
rtune2_front tune2_drive tune2_front 1k noisy=0

* load: the tank coil and the mixer, driven at out's dc level
vload out_load 0 dc {vdd} ac 0
xcoil_load out_load vdd lna_coil
xmixer_load out_load mg_load mixer_supply 0 mixer_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include code_loop.sp

* the code is chosen in the amplifier mode and kept in bypass, as the radio does
let byp_level = bypass_select*code_supply
alter vbyp dc = $&byp_level

* hold the split at the dc level of out in the whole circuit
op
let out_dc = v(out)
alter vhold dc = out_dc
alter vload dc = out_dc
echo "out_dc_v = $&out_dc" > model_blocks.txt
echo "tank_code = $&code_best" >> model_blocks.txt
echo "bypass = $&bypass_select" >> model_blocks.txt

* source on: whole gain and the front's short-circuit current
alter vsrc_front ac = 1
ac lin 1 2.45e9 2.45e9
wrdata model_drive.dat v(src) v(mg) v(src_front) i(vhold)

* source off, out driven: the front's output admittance and the load
alter vsrc_front ac = 0
alter vhold ac = 1
alter vload ac = 1
ac lin 1 2.45e9 2.45e9
wrdata model_port.dat v(out_front) i(vhold) v(out_load) i(vload) v(mg_load)

* three points, so that ngspice also makes its integrated plot and the spectrum is the previous one
noise v(mg) vsrc lin 3 2.44e9 2.46e9
setplot previous
wrdata model_noise.dat inoise_spectrum
.endc
.end
