* Resistor dividers and a two-finger M7 for the operating point
.subckt tia IN OUT IBIAS VDD VSS
Rsupply VDD VSS 1.2k
Rbias IBIAS VSS 4k
Rinput_top VDD IN 10k
Rinput_bottom IN VSS 2.5k
* X at 1.02 V - V(IN)/2, from a source that draws nothing from VDD
Bx X VSS V = 1.02 - 0.5*v(IN, VSS)
* M7 in two fingers of opposite orientation, its current all through Routput
XM7A OUT G7 X VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XM7B X G7 OUT VDD sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Routput OUT VSS 2k
* inner nets, 50 uA each, at levels 0.1 V apart so that a swapped name shows
Rv1_top VDD V1 10k
Rv1_bottom V1 VSS 14k
Rb_top VDD B 2k
Rb_bottom B VSS 22k
Rnb_top VDD NB 14k
Rnb_bottom NB VSS 10k
Rpb3_top VDD PB3 16k
Rpb3_bottom PB3 VSS 8k
Rpb5_top VDD PB5 18k
Rpb5_bottom PB5 VSS 6k
Rg7_top VDD G7 20k
Rg7_bottom G7 VSS 4k
Rg8_top VDD G8 11k
Rg8_bottom G8 VSS 13k
.ends tia
