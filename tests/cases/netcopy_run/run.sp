* one-pole low pass around the cell rc
.include cells.spice
.subckt devres a b r=1k
R1 a b {r}
.ends devres
.subckt npn13g2 c b e bn nx=1
R1 c e 1k
R2 b bn 1meg
.ends npn13g2
Vin in 0 DC 0 AC 1
xdut in out 0 rc
.control
ac dec 200 1e6 1e10
meas ac bw_hz when vdb(out)=-3.0103 fall=1
let bw_ghz = bw_hz/1e9
print bw_ghz
.endc
.end
