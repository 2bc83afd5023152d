bank_stress: compression of jewlna with every bank unit off, for the voltage across off switches
.param force_code = 0
.include fixture.sp
.include p1db_body.sp
