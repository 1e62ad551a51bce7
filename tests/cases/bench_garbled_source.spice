* Gain source with an unclosed expression
.subckt tia IN OUT IBIAS VDD VSS
Rinput IN VSS 50
Bgain VSS OUT I = v(IN,VSS)*(
Routput OUT VSS 500
Rbias IBIAS VSS 10k
.ends tia
