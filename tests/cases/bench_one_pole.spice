* One pole, 500 Ohm and 4 GHz at both levels
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia zt0=500 zt1=500 f0=4g f1=4g
.ends tia
