* Noise of a series RC branch at IN, bandwidth 3 GHz dark and 5 GHz at 100 uA
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN OUT IBIAS VDD VSS linear_tia f0=3g f1=5g rnin=1g rnout=1g
Rbranch IN branch 100
Cbranch branch VSS 200f
.ends tia
