* noisy series resistor and shunt resistor around a lossless series inductor
.subckt dut in out
r1 in mid 20
lx mid out 3.25n
r2 out 0 200
.ends dut
