* Four RC filters, the G7 filter just over 100 kHz
* Each corner is 1/(2 pi R C) with C = 100 pF:
*   NB   40 kOhm     1/(2 pi 40e3 100e-12)    = 39.79 kHz
*   PB3  27 kOhm     1/(2 pi 27e3 100e-12)    = 58.95 kHz
*   PB5  20 kOhm     1/(2 pi 20e3 100e-12)    = 79.58 kHz
*   G7   15.75 kOhm  1/(2 pi 15.75e3 100e-12) = 101.05 kHz
.subckt tia IN OUT IBIAS VDD VSS
Rinput IN VSS 1k
Routput OUT VSS 1k
Rbias IBIAS VSS 10k
Rpref IBIAS PREF 1k
Rg7r IBIAS G7R 1k
Rf1 IBIAS NB 40k
Cf1 NB VSS 100p
Rf3 PREF PB3 27k
Cf3 PB3 VDD 100p
Rf5 PREF PB5 20k
Cf5 PB5 VDD 100p
Rf7 G7R G7 15.75k
Cf7 G7 VSS 100p
.ends tia
