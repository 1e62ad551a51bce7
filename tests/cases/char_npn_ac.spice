npn13G2 current-driven small-signal check
* Test input of tests/char_npn.test: a 1 A AC current into the base with the
* collector shorted gives h21 and the input capacitance, and a 1 A AC
* current into the emitter with base and collector shorted gives the emitter
* impedance. Each bias reaches its pin through a 1 H choke.
.lib @MODELS_DIR@/cornerHBT.lib @MODEL@
.temp @TEMPERATURE@
.option gmin=1e-15
.nodeset v(xbase.t)=0 v(xemitter.t)=0

vb b 0 dc @VBE@
vc c 0 dc @VCE@

lbase b bbase 1
ibase 0 bbase dc 0 ac 1
vcbase cbase c dc 0
xbase cbase bbase 0 0 npn13G2 Nx=@NX@

lemitter eemitter 0 1
iemitter 0 eemitter dc 0 ac 1
xemitter c b eemitter 0 npn13G2 Nx=@NX@

.control
ac dec 50 1meg 100g
let h21 = -i(vcbase)
let zbase = v(bbase)
let zemitter = v(eemitter)
wrdata sweep.txt h21 zbase zemitter
ac lin 13 1g 7g
let zemitter = v(eemitter)
wrdata spot.txt zemitter
.endc
.end
