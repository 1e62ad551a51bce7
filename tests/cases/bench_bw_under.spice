* Bandwidth 3.45 GHz in the dark
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia f0=3.45g f1=5g
.ends tia
