npn13G2 operating point check
* Test input of tests/char_npn.test: one self-heated device for IC, IB and
* the capacitances that VBIC reports, and isothermal copies (selft=0) stepped
* by 1 mV in VBE and 50 mV in VCE for the slopes
.lib @MODELS_DIR@/cornerHBT.lib @MODEL@
.temp @TEMPERATURE@
.option gmin=1e-15
.nodeset v(xheated.t)=0

vb b 0 dc @VBE@
vc c 0 dc @VCE@
vca ca c dc 0
vba ba b dc 0
xheated ca ba 0 0 npn13G2 Nx=@NX@

vbl bl 0 dc {@VBE@ - 1m}
vbh bh 0 dc {@VBE@ + 1m}
vcl cl 0 dc {@VCE@ - 50m}
vch ch 0 dc {@VCE@ + 50m}
vcbl cbl c dc 0
vcbh cbh c dc 0
vccl ccl cl dc 0
vcch cch ch dc 0
xbase_low cbl bl 0 0 npn13G2 Nx=@NX@ selft=0
xbase_high cbh bh 0 0 npn13G2 Nx=@NX@ selft=0
xcollector_low ccl b 0 0 npn13G2 Nx=@NX@ selft=0
xcollector_high cch b 0 0 npn13G2 Nx=@NX@ selft=0

.control
op
print -i(vca)
print -i(vba)
print @q.xheated.qnpn13g2[cbc]
print @q.xheated.qnpn13g2[cbep]
print @q.xheated.qnpn13g2[cbcp]
print @xheated:npn13g2_nx_vbic[cbco]
print -i(vcbl)
print -i(vcbh)
print -i(vccl)
print -i(vcch)
.endc
.end
