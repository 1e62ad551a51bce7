npn13G2 small-signal characterisation
* Deck written by vicsize char from char/npn.spice
.lib @MODELS_DIR@/cornerHBT.lib @MODEL@
.temp @TEMPERATURE@

* keep gmin off the pA base currents of the cold corners
.option gmin=1e-15

* Start every operating point with the thermal nodes at ambient. Left free
* above about 60 C, the first Newton step takes them to NaN, and some points
* of the sweep then fail to converge.
.nodeset v(xa.t)=0 v(xb.t)=0 v(xc.t)=0

* shared bias, emitter and substrate at 0 V
vbe nbe 0 dc @VBE_START@
vce nce 0 dc @VCE_START@

* base drive, collector shorted
vba ba nbe dc 0 ac 1
vca ca nce dc 0
xa ca ba 0 0 npn13G2 Nx=@NX@

* collector drive, base shorted
vbb bb nbe dc 0
vcb cb nce dc 0 ac 1
vsb sb 0 dc 0
xb cb bb 0 sb npn13G2 Nx=@NX@

* emitter drive, base and collector shorted
vee ee 0 dc 0 ac 1
xc nce nbe ee 0 npn13G2 Nx=@NX@

.control
set wr_singlescale
shell rm -f card.txt dc.txt ac.txt

* record the card values
op
let card_temperature = @q.xa.qnpn13g2[temp]
let card_tnom = @xa:npn13g2_nx_vbic[tnom]
let card_re = @xa:npn13g2_nx_vbic[re]
let card_xre = @xa:npn13g2_nx_vbic[xre]
let card_rbx = @xa:npn13g2_nx_vbic[rbx]
let card_xrbx = @xa:npn13g2_nx_vbic[xrbx]
wrdata card.txt card_temperature card_tnom card_re card_xre card_rbx card_xrbx
destroy all

* sweep the DC currents and the self-heating rise
dc vbe @VBE_START@ @VBE_STOP@ @VBE_STEP@ vce @VCE_START@ @VCE_STOP@ @VCE_STEP@
wrdata dc.txt v(nbe) v(nce) i(vca) i(vba) v(xa.t)
destroy all

* run both AC sweeps at every bias point
set appendwrite
foreach v_ce @VCE_LIST@
  alter vce dc = $v_ce
  foreach v_be @VBE_LIST@
    alter vbe dc = $v_be
    ac dec 1 @LADDER_START@ @LADDER_STOP@
    let tag_vbe = 0*real(frequency) + $v_be
    let tag_vce = 0*real(frequency) + $v_ce
    let rbi_conductance = 0*real(frequency) + @q.xa.qnpn13g2[gx]
    let y11 = -i(vba)
    let y21 = -i(vca)
    let y12 = -i(vbb)
    let y22 = -i(vcb)
    let ysub = -i(vsb)
    let ye = -i(vee)
    wrdata ac.txt tag_vbe tag_vce rbi_conductance y11 y21 y12 y22 ysub ye
    destroy all
    ac oct 1 @OCTAVE_START@ @OCTAVE_STOP@
    let tag_vbe = 0*real(frequency) + $v_be
    let tag_vce = 0*real(frequency) + $v_ce
    let rbi_conductance = 0*real(frequency) + @q.xa.qnpn13g2[gx]
    let y11 = -i(vba)
    let y21 = -i(vca)
    let y12 = -i(vbb)
    let y22 = -i(vcb)
    let ysub = -i(vsb)
    let ye = -i(vee)
    wrdata ac.txt tag_vbe tag_vce rbi_conductance y11 y21 y12 y22 ysub ye
    destroy all
  end
end
.endc
.end
