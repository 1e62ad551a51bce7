* Input resistance of 1 kOhm
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia r0=1g r1=1g rnin=1k
.ends tia
