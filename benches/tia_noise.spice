TIA input-referred noise

.param iph=0

* supplies and reference
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ireference vdd ibias {ibias}

* photodiode and load
Cdiode in vss 160f
Iphoto vss in DC {iph} AC 1
Cload out vss 50f

xdut in out ibias vdd vss tia

.control
* sweeps
set points = 40
set fstart = 1e6
set fstop = 100e9
set fref = 10e6
set fmin = 10e6
set noise_points = 400

* start the worse figure
setplot const
let irn_worse = -1e99

foreach level 0 100u
  alterparam iph = $level
  reset
  ac dec $points $fstart $fstop

  * Add 1 pOhm so that a dead output still gives finite logarithms.
  let f = real(frequency)
  let zt = mag(v(out)) + 1e-12
  let n = length(f)
  let iref = floor($points*log10($fref/$fstart) + 0.5)
  let zt0 = zt[iref]

  * find the first point 3 dB under the 10 MHz value
  let threshold = zt0/sqrt(2)
  let i = 0
  let found = 0
  while i lt n and found eq 0
    if zt[i] lt threshold
      let found = 1
    else
      let i = i + 1
    end
  end

  * interpolate the crossing in dB over log frequency
  let bw = f[0]
  if zt0 ge 1
    if i eq n
      let bw = f[n - 1]
    end
    if i gt 0 and i lt n
      let above = 20*log10(zt[i - 1]/threshold)
      let under = 20*log10(threshold/zt[i])
      let weight = above/(above + under)
      let bw = f[i - 1]*(f[i]/f[i - 1])^weight
    end
  end

  * Raise a band edge under 10 MHz to 10 MHz, so that a dead or starved
  * output still has a band to average over.
  if bw lt $fmin
    echo "note: level $level has its -3 dB frequency under 10 MHz, the noise band ends at 10 MHz"
    let bw = $fmin
  end
  set edge = "$&bw"

  * average the input-referred density over the band
  noise v(out) iphoto lin $noise_points $fstart $edge
  let irn_level = 1e12*inoise_total/sqrt($edge - $fstart)
  echo "level $level: irn $&irn_level pA/sqrt(Hz) from 1 MHz to $edge Hz"

  * keep the worse of the two levels
  if irn_level gt irn_worse
    let irn_worse = irn_level
  end
end

* print the figure
let irn_pa = irn_worse
print irn_pa
.endc

.end
