* Direct drain noise of one MOS, read across a noiseless 1 Ohm resistor in the drain
.lib @MODELS@/cornerMOSlv.lib @MODEL@
.temp @TEMPERATURE@
Vgate gate 0 @GATE@ ac 1
Vdrain supply 0 @DRAIN@
Rsense supply drain 1 noisy=0
Vbody body 0 @BODY@
X1 drain gate 0 body @DEVICE@ w={@FINGERS@*@FINGER_WIDTH@*1e-6} l=@LENGTH@u ng=@FINGERS@
.control
noise v(supply, drain) vgate lin 2 1e4 1e8
setplot noise1
let low = onoise_spectrum[0]^2
let high = onoise_spectrum[1]^2
let gm = abs(@n.x1.n@DEVICE@[gm])
let id = abs(@n.x1.n@DEVICE@[ids])
print low high gm id
.endc
.end
