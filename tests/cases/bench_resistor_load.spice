* Resistor dividers for the operating point
.subckt tia IN OUT IBIAS VDD VSS
Rsupply VDD VSS 1.2k
Rbias IBIAS VSS 4k
Rinput_top VDD IN 10k
Rinput_bottom IN VSS 2.5k
Routput_top VDD OUT 6k
Routput_bottom OUT VSS 6k
.ends tia
