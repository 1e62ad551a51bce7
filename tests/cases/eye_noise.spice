TIA eye noise, integrated output noise at both photocurrent levels
* The test puts the corner's model libraries and the cell netlist ahead
* of these lines.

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
set filetype = ascii
foreach level 0 100u
  alterparam iph = $level
  reset

  * Integrate the output noise from 1 MHz to 50 GHz, and keep its spectrum.
  noise v(out) iphoto dec 100 1e6 50e9
  let total = onoise_total
  echo "total $level $&total"
  setplot previous
  write noise_{$level}.raw onoise_spectrum
end
.endc

.end
