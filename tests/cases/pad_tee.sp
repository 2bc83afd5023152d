* 6 dB matched tee pad, k = 2 in voltage
.subckt dut in out
r1 in mid {50/3}
r2 mid 0 {200/3}
r3 mid out {50/3}
.ends dut
