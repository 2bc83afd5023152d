rf_bypass: input match, gain and stability of jewlna in bypass
.param bypass = 1
.include ../ip/lna.sp
.include rf_body.sp
