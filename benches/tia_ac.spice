TIA transimpedance, bandwidth and input impedance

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
* Keep these equal to the transimpedance and bandwidth rows of
* signoff/rx.limits.toml, since gain_bw_met is judged against them here.
set zt_limit = 50
set bw_limit = 3.5

* sweep
set points = 40
set fstart = 1e6
set fstop = 100e9
set fref = 10e6
set dead_below = 1

* start the worse figures
setplot const
let zt_worse = 1e99
let bw_worse = 1e99
let peaking_worse = -1e99
let zin_worse = -1e99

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

  * read the input impedance there, without the photodiode
  let cdiode = @cdiode[capacitance]
  let ydut = 1/(v(in) + 1e-30) - j(2*pi*f*cdiode)
  let zin = 1/(mag(ydut) + 1e-30)
  let zin_level = zin[lower] + weight*(zin[upper] - zin[lower])

  * figures of this level
  let zt_level = 20*log10(zt0)
  let bw_level = bw/1e9
  let peaking_level = 20*log10(vecmax(zt)/zt0)
  echo "level $level: zt $&zt_level dBOhm, bw $&bw_level GHz, peaking $&peaking_level dB, zin $&zin_level Ohm"

  * keep the worse of the two levels
  if zt_level lt zt_worse
    let zt_worse = zt_level
  end
  if bw_level lt bw_worse
    let bw_worse = bw_level
  end
  if peaking_level gt peaking_worse
    let peaking_worse = peaking_level
  end
  if zin_level gt zin_worse
    let zin_worse = zin_level
  end
end

* print the figures
let zt_dbohm = zt_worse
let bw_ghz = bw_worse
let peaking_db = peaking_worse
let zin_ohm = zin_worse
let gain_bw_met = 0
if zt_worse ge $zt_limit and bw_worse ge $bw_limit
  let gain_bw_met = 1
end
print zt_dbohm
print bw_ghz
print peaking_db
print zin_ohm
print gain_bw_met
.endc

.end
