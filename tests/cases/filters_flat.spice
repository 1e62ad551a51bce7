* Four RC filters, the G7 filter without its capacitor
* NB, PB3 and PB5 are those of filters_under.spice. G7 keeps only 1 fF,
* whose corner 1/(2 pi 1e3 1e-15) = 159 GHz lies far beyond the sweep.
.subckt tia IN OUT IBIAS VDD VSS
Rinput IN VSS 1k
Routput OUT VSS 1k
Rbias IBIAS VSS 10k
Rpref IBIAS PREF 1k
Rg7r IBIAS G7R 1k
Rf1 IBIAS NB 16k
Cf1 NB VSS 100p
Rf3 PREF PB3 20k
Cf3 PB3 VDD 100p
Rf5 PREF PB5 27k
Cf5 PB5 VDD 100p
Rf7 G7R G7 1k
Cf7 G7 VSS 1f
.ends tia
