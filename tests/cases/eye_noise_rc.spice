One-pole RC output noise over the band of the TIA eye noise deck
* 1 kOhm and 1 pF at 27 C put the pole at 159 MHz, so the band from 1 MHz
* to 50 GHz holds 99.4 % of kT/C.
.temp 27
Rnoise out 0 1k
Cnoise out 0 1p
Idrive 0 out DC 0 AC 1

.control
set filetype = ascii
noise v(out) idrive dec 100 1e6 50e9
let total = onoise_total
echo "total rc $&total"
setplot previous
write noise_rc.raw onoise_spectrum
.endc

.end
