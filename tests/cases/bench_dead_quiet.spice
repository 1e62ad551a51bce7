* Dead and noiseless output, held at VSS by a 0 V source
.subckt tia IN OUT IBIAS VDD VSS
Rinput IN VSS 50
Vhold OUT VSS 0
Rbias IBIAS VSS 10k
Rsupply VDD VSS 12k
.ends tia
