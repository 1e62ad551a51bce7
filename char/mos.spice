* vicsize MOS characterisation: @DEVICE@, @MODEL@, @TEMPERATURE@ C, @FINGERS@ fingers of @FINGER_WIDTH@ um
.lib @MODELS@/cornerMOSlv.lib @MODEL@
.temp @TEMPERATURE@
.param length=0.13

* Magnitudes are swept with the device's own sign, so a PMOS sees negative gate and drain.
Vgate gate 0 0
Vdrain drain 0 0
Vbody body 0 0
X1 drain gate 0 body @DEVICE@ w={@FINGERS@*@FINGER_WIDTH@*1e-6} l={length*1e-6} ng=@FINGERS@

.control
* Device quantities must be saved before each sweep, or wrdata prints the last point only
foreach length @LENGTHS@
  alterparam length=$length
  reset
  foreach vsb @SOURCE_BODY@
    let body = -(@SIGN_NUMBER@)*$vsb
    alter vbody dc = $&body
    save @n.x1.n@DEVICE@[ids] @n.x1.n@DEVICE@[gm] @n.x1.n@DEVICE@[gmb] @n.x1.n@DEVICE@[gds] @n.x1.n@DEVICE@[vdss] @n.x1.n@DEVICE@[cgg] @n.x1.n@DEVICE@[cgsol] @n.x1.n@DEVICE@[cgdol] @n.x1.n@DEVICE@[cgs] @n.x1.n@DEVICE@[cgd] @n.x1.n@DEVICE@[cjd] @n.x1.n@DEVICE@[cjs] @n.x1.n@DEVICE@[cbd] @n.x1.n@DEVICE@[cbs]
    dc Vgate @SIGN@@GATE_START@ @SIGN@@GATE_STOP@ @SIGN@@GATE_STEP@ Vdrain @SIGN@@DRAIN_START@ @SIGN@@DRAIN_STOP@ @SIGN@@DRAIN_STEP@
    wrdata sweep_{$length}_{$vsb}.txt @n.x1.n@DEVICE@[ids] @n.x1.n@DEVICE@[gm] @n.x1.n@DEVICE@[gmb] @n.x1.n@DEVICE@[gds] @n.x1.n@DEVICE@[vdss] @n.x1.n@DEVICE@[cgg] @n.x1.n@DEVICE@[cgsol] @n.x1.n@DEVICE@[cgdol] @n.x1.n@DEVICE@[cgs] @n.x1.n@DEVICE@[cgd] @n.x1.n@DEVICE@[cjd] @n.x1.n@DEVICE@[cjs] @n.x1.n@DEVICE@[cbd] @n.x1.n@DEVICE@[cbs]
  end
end
.endc
.end
