rf: input match, gain and stability of jewlna
.param bypass = 0
.include ../ip/lna.sp
.include rf_body.sp
