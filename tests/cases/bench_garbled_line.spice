* Second output resistor with one node missing
.subckt tia IN OUT IBIAS VDD VSS
Rinput IN VSS 50
Gtransfer VSS OUT IN VSS 10
Routput OUT VSS 1k
Rextra OUT
Rbias IBIAS VSS 10k
.ends tia
