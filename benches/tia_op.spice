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
.endc

.end
