* Bandwidth 3.55 GHz at 100 uA
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia f0=5g f1=3.55g
.ends tia
