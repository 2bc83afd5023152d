rf: input match, gain and stability of jewlna
.include rf_body.sp
