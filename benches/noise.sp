noise: noise figure and optimum source of jewlna from a source-impedance sweep
.param bypass = 0
.include noise_body.sp
