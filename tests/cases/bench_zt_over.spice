* Transimpedance 50.1 dBOhm in the dark
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia zt0=319.9 zt1=600
.ends tia
