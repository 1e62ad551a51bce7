* High pass at 100 MHz after the one-pole model
.include bench_linear_tia.spice
.subckt tia IN OUT IBIAS VDD VSS
xcore IN core IBIAS VDD VSS linear_tia
Cpass core pass 1p
Rpass pass VSS 1.59155k
Eout OUT VSS pass VSS 1
.ends tia
