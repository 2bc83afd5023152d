core_block: input match, gain and stability with the core drawn and the other blocks as schematics
.param bypass = 0
.include ../ip/lna_bias.sp
.include ../ip/lna_replica.sp
.include ../ip/lna_tank.sp
.include ../ip/lna_bypass.sp
.include ../ip/lna_top.sp
.include ../ip/lna.sp
.include rf_body.sp
