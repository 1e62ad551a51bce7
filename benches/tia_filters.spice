TIA mirror-gate filter corners

* supplies and reference, with the stimulus on the reference current
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ireference vdd ibias DC {ibias} AC 1

* photodiode without photocurrent, and load
Cdiode in vss 160f
Iphoto vss in DC 0
Cload out vss 50f

xdut in out ibias vdd vss tia

.control
* sweep
set points = 40
set fstart = 10
set fstop = 100e6
ac dec $points $fstart $fstop

* Take each filter as the ratio of its gate node to its diode node. The
* 1e-30 keeps a dead diode node finite, and its ratio then never falls.
let f = real(frequency)
let n = length(f)
let ratio_nb = mag(v(xdut.nb))/(mag(v(ibias)) + 1e-30)
let ratio_pb3 = mag(v(xdut.pb3))/(mag(v(xdut.pref)) + 1e-30)
let ratio_pb5 = mag(v(xdut.pb5))/(mag(v(xdut.pref)) + 1e-30)
let ratio_g7 = mag(v(xdut.g7))/(mag(v(xdut.g7r)) + 1e-30)

* Clear the curve first, so that a probe that failed above leaves a flat
* curve and the sweep end, never the previous filter's corner. The
* reference is the sweep start, because gate leakage holds the ratio a
* little under 1 there.
set dead_below = 0
let iref = 0
foreach filter nb pb3 pb5 g7
  let curve = 0*f
  let curve = ratio_$filter
  set subject = "filter $filter"
  .include crossing.control
  echo "filter $filter: ratio $&reference at the sweep start, corner $&crossing Hz"
  let {$filter}_khz = crossing/1e3
end

* print the figures
print nb_khz
print pb3_khz
print pb5_khz
print g7_khz
.endc

.end
