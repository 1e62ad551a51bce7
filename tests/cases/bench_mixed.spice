* Transimpedance and peaking worse in the dark, the rest at 100 uA
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia
+ zt0=400 zt1=500 f0=40g f1=20g fn0=4g fn1=3g q0=1.2 q1=0.8 r0=1 r1=2 rnin=200 rnout=1k
.ends tia
