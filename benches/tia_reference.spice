TIA reference figures for the sizing engine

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
set fhigh = 3.5e9
set dead_below = 1
set fmin = 10e6
set noise_points = 400
set filetype = ascii

foreach level 0 100u
  alterparam iph = $level
  reset

  * operating point
  op
  let idd_ma = -1e3*i(vsupply)
  echo "figure $level idd_ma $&idd_ma"
  let value = v(in)
  echo "node $level in $&value"
  let value = v(out)
  echo "node $level out $&value"
  let value = v(ibias)
  echo "node $level ibias $&value"
  foreach net b v1 x g8 g7 nb pb3 pb5 pref g7r a7
    let value = v(xdut.$net)
    echo "node $level $net $&value"
  end

  * The runner writes the device probes of the netlist next to the deck.
  .include probes.control

  * transimpedance and its -3 dB frequency, with 1 pOhm added so that a
  * dead output still gives finite logarithms
  ac dec $points $fstart $fstop
  let zt = mag(v(out)) + 1e-12
  let iref = floor($points*log10($fref/$fstart) + 0.5)
  let zt0 = zt[iref]
  let curve = zt
  set subject = "level $level"
  .include crossing.control
  let bw = crossing
  let zt_dbohm = 20*log10(zt0)
  let bw_ghz = bw/1e9
  let peaking_db = 20*log10(vecmax(zt)/zt0)
  echo "figure $level zt_dbohm $&zt_dbohm"
  echo "figure $level bw_ghz $&bw_ghz"
  echo "figure $level peaking_db $&peaking_db"

  * input impedance of the cell at the -3 dB frequency, photodiode removed
  let cdiode = @cdiode[capacitance]
  let ydut = 1/(v(in) + 1e-30) - j(2*pi*f*cdiode)
  let zin = 1/(mag(ydut) + 1e-30)
  let zin_ohm = zin[lower] + weight*(zin[upper] - zin[lower])
  echo "figure $level zin_ohm $&zin_ohm"

  * input pole from the input voltage, photodiode included
  let curve = mag(v(in)) + 1e-12
  set subject = "input of level $level"
  .include crossing.control
  let input_pole_ghz = crossing/1e9
  echo "figure $level input_pole_ghz $&input_pole_ghz"

  * Raise a band edge under 10 MHz to 10 MHz, so that a dead or starved
  * output still has a band to average over.
  if bw lt $fmin
    echo "note: level $level has its -3 dB frequency under 10 MHz, the noise band ends at 10 MHz"
    let bw = $fmin
  end
  set edge = "$&bw"

  * Read the emitter impedance of Q1 at two single frequencies, because a
  * linear sweep of two points gives one point only. The runner puts the
  * 0 V source vq1emitter in series with the emitter lead.
  ac lin 1 $fref $fref
  let q1_re_10meg = real(v(in)/i(v.xdut.vq1emitter))
  echo "figure $level q1_re_10meg $&q1_re_10meg"
  ac lin 1 $fhigh $fhigh
  let q1_re_3g5 = real(v(in)/i(v.xdut.vq1emitter))
  echo "figure $level q1_re_3g5 $&q1_re_3g5"

  * Average the input-referred density over the band, and keep the
  * spectra of every noise source for the runner's shares.
  noise v(out) iphoto lin $noise_points $fstart $edge 1
  let irn_pa = 1e12*inoise_total/sqrt($edge - $fstart)
  echo "figure $level irn_pa $&irn_pa"
  echo "band $level $fstart $edge"
  setplot previous
  write noise_{$level}.raw
end
.endc

.end
