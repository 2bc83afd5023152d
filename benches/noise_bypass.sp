noise_bypass: noise figure of jewlna in bypass from a source-impedance sweep
.param bypass = 1
.include noise_body.sp
