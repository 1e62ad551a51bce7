* Every figure worse in the dark
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia
+ zt0=400 zt1=500 f0=20g f1=40g fn0=3g fn1=4g q0=1.2 q1=0.8 r0=2 r1=1 rnin=200 rnout=1k
.ends tia
