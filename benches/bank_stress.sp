bank_stress: compression of jewlna with every bank unit off, for the voltage across off switches
.param force_code = 0
.param bypass = 0 sweep_start = -36 sweep_stop = -8 sweep_size = 2
.include fixture.sp
.include p1db_body.sp
