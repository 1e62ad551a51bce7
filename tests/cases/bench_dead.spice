* Dead output, no path from IN to OUT
.subckt tia IN OUT IBIAS VDD VSS
Rinput IN VSS 50
Routput OUT VSS 1k
Rbias IBIAS VSS 10k
Rsupply VDD VSS 12k
.ends tia
