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

* Clear the ratio first, so that a probe that failed above leaves a flat
* ratio and the sweep end, never the previous filter's corner.
foreach filter nb pb3 pb5 g7
  let ratio = 0*f
  let ratio = ratio_$filter

  * find the first point 3 dB under the sweep start
  let threshold = ratio[0]/sqrt(2)
  let i = 0
  let found = 0
  while i lt n and found eq 0
    if ratio[i] lt threshold
      let found = 1
    else
      let i = i + 1
    end
  end

  * interpolate the crossing in dB over log frequency
  let corner = f[n - 1]
  if i eq n
    echo "note: filter $filter does not fall 3 dB within the sweep, its corner is the sweep end"
  else
    let above = 20*log10(ratio[i - 1]/threshold)
    let under = 20*log10(threshold/ratio[i])
    let weight = above/(above + under)
    let corner = f[i - 1]*(f[i]/f[i - 1])^weight
  end
  let start_level = ratio[0]
  echo "filter $filter: ratio $&start_level at the sweep start, corner $&corner Hz"
  let {$filter}_khz = corner/1e3
end

* print the figures
print nb_khz
print pb3_khz
print pb5_khz
print g7_khz
.endc

.end
