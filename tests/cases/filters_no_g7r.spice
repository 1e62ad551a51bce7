* Four RC filters with the G7 filter fed straight from IBIAS, so the net
* G7R that the bench probes does not exist
.subckt tia IN OUT IBIAS VDD VSS
Rinput IN VSS 1k
Routput OUT VSS 1k
Rbias IBIAS VSS 10k
Rpref IBIAS PREF 1k
Rf1 IBIAS NB 16k
Cf1 NB VSS 100p
Rf3 PREF PB3 20k
Cf3 PB3 VDD 100p
Rf5 PREF PB5 27k
Cf5 PB5 VDD 100p
Rf7 IBIAS G7 40k
Cf7 G7 VSS 100p
.ends tia
