TIA eye transient, PRBS7 photocurrent at 5 Gb/s
* The test puts the corner's model libraries and the cell netlist ahead
* of these lines, and writes the photocurrent source into pattern.spice
* next to the deck.

* supplies and reference
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ireference vdd ibias {ibias}

* photodiode, pattern and load
Cdiode in vss 160f
.include pattern.spice
Cload out vss 50f

xdut in out ibias vdd vss tia

.control
* 150 bits with steps of at most 1 ps, then OUT on a fixed 1 ps grid
tran 1p 30n 0 1p
linearize v(out)
wrdata out.txt v(out)
.endc

.end
