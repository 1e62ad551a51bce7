* Every figure worse at 100 uA
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia
+ zt0=500 zt1=400 f0=40g f1=20g fn0=4g fn1=3g q0=0.8 q1=1.2 r0=1 r1=2 rnin=200 rnout=1k
.ends tia
