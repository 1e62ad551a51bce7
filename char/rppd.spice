* vicsize rppd characterisation: @MODEL@, @TEMPERATURE@ C
.lib @MODELS@/cornerRES.lib @MODEL@
.temp @TEMPERATURE@

* Two lengths at each width, so that the heads drop out of the difference
Vshort05 short05 0 1
Vlong05 long05 0 1
Vshort1 short1 0 1
Vlong1 long1 0 1
Xshort05 short05 0 0 rppd w=0.5e-6 l=10e-6 b=0
Xlong05 long05 0 0 rppd w=0.5e-6 l=20e-6 b=0
Xshort1 short1 0 0 rppd w=1e-6 l=10e-6 b=0
Xlong1 long1 0 0 rppd w=1e-6 l=20e-6 b=0

.control
foreach offset -5 0 5
  let celsius = @TEMPERATURE@ + $offset
  option temp = $&celsius
  op
  let short05 = -1/i(vshort05)
  let long05 = -1/i(vlong05)
  let short1 = -1/i(vshort1)
  let long1 = -1/i(vlong1)
  print short05 long05 short1 long1 > resistance_{$offset}.txt
end
.endc
.end
