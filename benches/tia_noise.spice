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
set dead_below = 1
set fmin = 10e6
set noise_points = 400

* Keep this equal to the bandwidth row of signoff/rx.limits.toml, since
* irn_band_pa averages the noise over the band that the row asks for.
set bw_limit = 3.5

* start the worse figure
setplot const
let irn_worse = -1e99
let irn_band_worse = -1e99
let band_hz = $bw_limit*1e9
set band_edge = "$&band_hz"

foreach level 0 100u
  alterparam iph = $level
  reset
  ac dec $points $fstart $fstop

  * find the -3 dB frequency from the 10 MHz transimpedance, with 1 pOhm
  * added so that a dead output still gives finite logarithms
  let zt = mag(v(out)) + 1e-12
  let iref = floor($points*log10($fref/$fstart) + 0.5)
  let zt0 = zt[iref]
  let curve = zt
  set subject = "level $level"
  .include crossing.control
  let bw = crossing

  * Raise a band edge under 10 MHz to 10 MHz, so that a dead or starved
  * output still has a band to average over.
  if bw lt $fmin
    echo "note: level $level has its -3 dB frequency under 10 MHz, the noise band ends at 10 MHz"
    let bw = $fmin
  end
  set edge = "$&bw"

  * Hold the dead state in a variable, because the noise analysis opens a
  * new plot without zt0.
  set dead = 0
  if zt0 lt 1
    set dead = 1
  end

  * average the input-referred density over the band
  noise v(out) iphoto lin $noise_points $fstart $edge
  let irn_level = 1e12*inoise_total/sqrt($edge - $fstart)

  * Report a dead output as 1 uA/sqrt(Hz), since ngspice refers the noise
  * of a dead and noiseless output to zero at the input.
  if $dead eq 1
    echo "note: level $level output is dead, its irn is set to 1e6 pA/sqrt(Hz)"
    let irn_level = 1e6
  end
  echo "level $level: irn $&irn_level pA/sqrt(Hz) from 1 MHz to $edge Hz"

  * keep the worse of the two levels
  if irn_level gt irn_worse
    let irn_worse = irn_level
  end

  * average it again over the band of the bandwidth row
  noise v(out) iphoto lin $noise_points $fstart $band_edge
  let irn_band_level = 1e12*inoise_total/sqrt($band_edge - $fstart)
  if $dead eq 1
    let irn_band_level = 1e6
  end
  echo "band $level: irn $&irn_band_level pA/sqrt(Hz) from 1 MHz to $band_edge Hz"
  if irn_band_level gt irn_band_worse
    let irn_band_worse = irn_band_level
  end
end

* print the figure
let irn_pa = irn_worse
let irn_band_pa = irn_band_worse
print irn_pa
print irn_band_pa
.endc

.end
