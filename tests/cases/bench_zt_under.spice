* Transimpedance 49.9 dBOhm at 100 uA
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia zt0=600 zt1=312.6
.ends tia
