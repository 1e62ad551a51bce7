* One pole at 1 THz, beyond the sweep
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia f0=1t f1=1t
.ends tia
