* vicsize MOS noise characterisation: @DEVICE@, @MODEL@, @TEMPERATURE@ C, @FINGERS@ fingers of @FINGER_WIDTH@ um
.lib @MODELS@/cornerMOSlv.lib @MODEL@
.temp @TEMPERATURE@
.param length=0.13

* Gate, drain and body are held by sources, so the probe sees the short-circuit drain noise.
* Magnitudes are applied with the device's own sign, so a PMOS sees negative gate and drain.
Vgate gate 0 0 ac 1
Vdrain supply 0 0
Vsense drain supply 0
Vbody body 0 0
X1 drain gate 0 body @DEVICE@ w={@FINGERS@*@FINGER_WIDTH@*1e-6} l={length*1e-6} ng=@FINGERS@

* Read the drain current through a noiseless 1 Ohm transresistance, so V/sqrt(Hz) at probe is A/sqrt(Hz)
Hprobe probe 0 Vsense 1

.control
set wr_singlescale
set appendwrite
shell rm -f noise.txt
foreach length @LENGTHS@
  alterparam length=$length
  reset
  foreach vsb @SOURCE_BODY@
    let body = -(@SIGN_NUMBER@)*$vsb
    alter vbody dc = $&body
    foreach vds @DRAIN@
      let drain = (@SIGN_NUMBER@)*$vds
      alter vdrain dc = $&drain
      foreach vgs @SIGNED_GATE@
        alter vgate dc = $vgs
        noise v(probe) vgate lin 2 @LOW_FREQUENCY@ @HIGH_FREQUENCY@
        * The spectrum is the first plot of each analysis, as every plot is destroyed after use
        setplot noise1
        let tag_vgs = 0*frequency + $vgs
        let ids = 0*frequency + @n.x1.n@DEVICE@[ids]
        let gm = 0*frequency + @n.x1.n@DEVICE@[gm]
        wrdata noise.txt tag_vgs onoise_spectrum ids gm
        destroy all
      end
    end
  end
end
.endc
.end
