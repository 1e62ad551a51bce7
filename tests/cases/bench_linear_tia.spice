* Linear TIA model for the bench tests

* Parameters ending in 0 hold the dark value and those ending in 1 the value
* at 100 uA of DC photocurrent, and the model moves linearly between them.
.subckt linear_tia IN OUT IBIAS VDD VSS
+ zt0=500 zt1=500 f0=4g f1=4g fn0=10t fn1=10t q0=0.5 q1=0.5 r0=1 r1=1
+ rnin=50 rnout=20k cp=10f cn=10f

* Sense the photocurrent on a 1 F node, so that the level follows the DC
* photocurrent and no swept frequency reaches it.
Vsense IN inner 0
Flevel VSS level Vsense 1
Glevel level VSS level VSS 1
Clevel level VSS 1

* input conductance, noiseless part and noisy part
Binput inner VSS I = v(inner,VSS)*(1/{r0} + (1/{r1} - 1/{r0})*v(level,VSS)/1e-4)
Rnoise inner VSS {rnin}

* gain stage into the first pole
Bgain VSS pole I = v(inner,VSS)*(1/{r0} + (1/{r1} - 1/{r0})*v(level,VSS)/1e-4 + 1/{rnin})
+ *({zt0} + ({zt1} - {zt0})*v(level,VSS)/1e-4)
+ *2*pi*({f0} + ({f1} - {f0})*v(level,VSS)/1e-4)*{cp}
Bload pole VSS I = v(pole,VSS)*(2*pi*({f0} + ({f1} - {f0})*v(level,VSS)/1e-4)*{cp} - 1/{rnout})
Rnout pole VSS {rnout}
Cpole pole VSS {cp}

* second-order section of two integrators, natural frequency and
* quality factor per level
Edrive drive VSS pole VSS -1
Bfirst VSS first I = 2*pi*({fn0} + ({fn1} - {fn0})*v(level,VSS)/1e-4)*{cn}
+ *(v(drive,VSS) - v(second,VSS) - v(first,VSS)/({q0} + ({q1} - {q0})*v(level,VSS)/1e-4))
Cfirst first VSS {cn}
Bsecond VSS second I = 2*pi*({fn0} + ({fn1} - {fn0})*v(level,VSS)/1e-4)*{cn}*v(first,VSS)
Csecond second VSS {cn}
Eout OUT VSS second VSS 1

* bias and supply loads
Rbias IBIAS VSS 10k
Rsupply VDD VSS 12k
.ends linear_tia
