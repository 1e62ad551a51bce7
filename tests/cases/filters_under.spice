* Four RC filters, the NB filter just under 100 kHz
* Each corner is 1/(2 pi R C) with C = 100 pF:
*   NB   16 kOhm  1/(2 pi 16e3 100e-12) = 99.47 kHz
*   PB3  20 kOhm  1/(2 pi 20e3 100e-12) = 79.58 kHz
*   PB5  27 kOhm  1/(2 pi 27e3 100e-12) = 58.95 kHz
*   G7   40 kOhm  1/(2 pi 40e3 100e-12) = 39.79 kHz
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
Rf7 G7R G7 40k
Cf7 G7 VSS 100p
.ends tia
