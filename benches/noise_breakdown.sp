noise_breakdown: output noise of jewlna by element at 2.45 GHz, 50 ohm source
.include fixture.sp
.include ../ip/lna.sp
.csparam supply = {vdd}

vdd vdd 0 {vdd}
vbias_supply bias_supply 0 {vdd}
xibias ibias bias_supply 0 bias_source
vsrc src 0 dc 0 ac 1
rsrc src rf 50 noisy=0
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
.include code_loop.sp
noise v(mg) vsrc lin 1 2.45e9 2.45e9 1
setplot noise1
set filetype=ascii
write breakdown.raw
.endc
.end
