p1db: single-tone compression of jewlna at the tank code of largest gain
.param force_code = -1
.param bypass = 0 sweep_start = -36 sweep_stop = -8 sweep_size = 2
.include fixture.sp
.include p1db_body.sp
