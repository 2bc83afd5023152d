p1db_bypass: compression of jewlna in bypass, single tone up to +3 dBm
.param force_code = -1
.param bypass = 1 sweep_start = -21 sweep_stop = 3 sweep_size = 2
.include fixture.sp
.include p1db_body.sp
