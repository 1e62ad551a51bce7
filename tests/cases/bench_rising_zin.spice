* Input impedance of 200 Ohm and 10 nH in series, 1 kOhm from their current to OUT
.subckt tia IN OUT IBIAS VDD VSS
Rinput IN series 200
Linput series sense 10n
Vsense sense VSS 0
Hout OUT VSS Vsense 1k
Rbias IBIAS VSS 10k
Rsupply VDD VSS 12k
.ends tia
