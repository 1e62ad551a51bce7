TIA operating point

* supplies and reference
Vsupply vdd 0 {vdd}
Vground vss 0 0
Ireference vdd ibias {ibias}

* photodiode and load
Cdiode in vss 160f
Iphoto vss in DC 0
Cload out vss 50f

xdut in out ibias vdd vss tia

.control
* I(M7) is summed over the fingers of M7, which is exact on the schematic
* and on the extracted netlist alike. The fingers are found by their nets in
* the listing, because extraction numbers the devices anew. A listing without
* M7 makes the tool print why and list nothing, and the empty vector name then
* voids the run. ngspice lowers the case of every command line, so the tool's
* path is kept in a variable set with setcs. The listing cuts the kit's long
* model cards with a warning each, and the cell's own cards are short.
setcs vicsize = $ROOT/bin/vicsize
listing > tia_op.listing
set fingers = ( `$vicsize fingers tia -device M7 -listing tia_op.listing` )

* start the worse supply current
setplot const
let idd_worse = -1e99
let i7_dark = 0

* The 150 uA level is a stress point, so it prints its levels and I(M7)
* but does not count for idd_ma.
foreach level 0 100 150
  let iph_level = $level*1e-6
  alter iphoto dc = $&iph_level
  op

  * The reference source hangs from vdd, so the supply current includes it.
  let idd_level = -1e3*i(vsupply)

  * sum the fingers of M7
  let i7_level = 0
  foreach finger $fingers
    let i7_level = i7_level + abs($finger)
  end
  let i7_level = 1e6*i7_level

  * figures of this level
  let x_v_$level = v(xdut.x)
  let out_v_$level = v(out)
  let i7_ua_$level = i7_level
  print x_v_$level
  print out_v_$level
  print i7_ua_$level
  let x_level = v(xdut.x)
  let out_level = v(out)
  echo "level $level: idd $&idd_level mA, x $&x_level V, out $&out_level V, i7 $&i7_level uA"

  * pins and inner nets of the cell without photocurrent, by their schematic names
  if $level eq 0
    let i7_dark = i7_level
    let in_v = v(in)
    let out_v = v(out)
    let ibias_v = v(ibias)
    let v1_v = v(xdut.v1)
    let x_v = v(xdut.x)
    let b_v = v(xdut.b)
    let nb_v = v(xdut.nb)
    let pb3_v = v(xdut.pb3)
    let pb5_v = v(xdut.pb5)
    let g7_v = v(xdut.g7)
    let g8_v = v(xdut.g8)
    print in_v
    print out_v
    print ibias_v
    print v1_v
    print x_v
    print b_v
    print nb_v
    print pb3_v
    print pb5_v
    print g7_v
    print g8_v
  end

  * keep the larger supply current of 0 and 100 uA
  if $level le 100
    if idd_level gt idd_worse
      let idd_worse = idd_level
    end
  end
  * 1 pA keeps the ratio finite for a dead M7
  if $level eq 100
    let i7_ratio_100 = i7_level/(i7_dark + 1e-6)
    print i7_ratio_100
  end
end

* print the figure of the supply current row
let idd_ma = idd_worse
print idd_ma
.endc

.end
