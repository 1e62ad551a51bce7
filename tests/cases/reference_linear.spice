* Linear stand-in for the TIA, with figures known by hand
* The input holds 1 kOhm with 100 fF (Q1) and 4 kOhm (M1), 800 Ohm and
* 260 fF with the photodiode. X follows twice the input, and 2 kOhm (R8)
* drives OUT and the 50 fF load. Every other net sits on a divider or on
* a kit MOS diode, away from the signal path.

* emitter of the stand-in Q1
.subckt reference_emitter c b e s
Remitter e s 1k
Cemitter e s 100f
.ends reference_emitter

* drain of the stand-in M1
.subckt reference_sink d g s b
Rsink d s 4k
.ends reference_sink

.subckt tia IN OUT IBIAS VDD VSS
XQ1 V1 B IN VSS reference_emitter
XM1 IN NB VSS VSS reference_sink
Egain X VSS IN VSS 2
R8 X OUT 2k

* kit MOS diodes on the reference current, on 20 uA, and a twin of M1R
* on 1 % more, whose difference gives gm + gds of the diode
XM1R IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=0.7u ng=2 m=1
XMP0 PREF PREF VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 m=1
Ireference PREF VSS 20u
XMB TWIN TWIN VSS VSS sg13_lv_nmos w=4u l=0.7u ng=2 m=1
Itwin VDD TWIN 50.5u

* divider of 100 uA, nets 0.12 V apart so that a swapped name shows
Rchain1 VDD A7 1.2k
Rchain2 A7 PB3 1.2k
Rchain3 PB3 PB5 1.2k
Rchain4 PB5 G7R 1.2k
Rchain5 G7R G7 1.2k
Rchain6 G7 B 1.2k
Rchain7 B V1 1.2k
Rchain8 V1 NB 1.2k
Rchain9 NB G8 1.2k
Rchain10 G8 VSS 1.2k
.ends tia
