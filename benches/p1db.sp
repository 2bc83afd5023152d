p1db: single-tone compression of jewlna at the tank code of largest gain
.param force_code = -1
.include fixture.sp
.include p1db_body.sp
