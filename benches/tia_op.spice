TIA operating point

* supplies and reference
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ireference vdd ibias {ibias}

* photodiode without photocurrent, and load
Cdiode in vss 160f
Iphoto vss in DC 0
Cload out vss 50f

xdut in out ibias vdd vss tia

.control
op

* The reference source hangs from vdd, so the supply current includes it.
let idd_ma = -1e3*i(vsupply)
let in_v = v(in)
let out_v = v(out)
let ibias_v = v(ibias)
print idd_ma
print in_v
print out_v
print ibias_v

* inner nets of the cell, by their schematic names
let v1_v = v(xdut.v1)
let x_v = v(xdut.x)
let b_v = v(xdut.b)
let nb_v = v(xdut.nb)
let pb3_v = v(xdut.pb3)
let pb5_v = v(xdut.pb5)
let g7_v = v(xdut.g7)
let g8_v = v(xdut.g8)
print v1_v
print x_v
print b_v
print nb_v
print pb3_v
print pb5_v
print g7_v
print g8_v
.endc

.end
