rf: input match, gain and stability of jewlna
.include ../ip/lna.sp
.include rf_body.sp
