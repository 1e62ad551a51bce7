* Second-order response at 3 GHz with a quality factor of 1
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia f0=1t f1=1t fn0=3g fn1=3g q0=1 q1=1
.ends tia
