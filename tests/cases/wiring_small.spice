* tia, small extraction for the wiring tests
.subckt tia IN OUT IBIAS VDD VSS
X0 OUT__label1xn10 g7__a_1_1t0 x__a_1_2t0 VDD__label3xt0 sg13_lv_pmos w=2u l=0.13u
X1 x v1 VSS__label4xt21 VSS sg13_lv_nmos w=1u l=0.13u
X2 IN nb__a_3_3t1 VSS VSS sg13_lv_nmos
+ w=2u l=0.7u
Rw0 OUT OUT__label1xn10 0.44
Rw1 x x__a_1_2t0 12.5
Rw2 x__a_1_2t0 X__b3 3.25
Rfloat0 net_1_2_3_4 0 1e15
Cw0 x__a_1_2t0 VSS 2e-15
Cw1 X__b3 VSS__label4xt21 1.5e-15
Cw2 x OUT__label1xn10 3e-15
Cw3 x__a_1_2t0 out__s2 1.25e-15
Cw4 X__b3 v1 0.5e-15
Cw5 x X__b3 7e-15
Cw6 x__a_1_2t0 net_1_2_3_4 0.75e-15
Cw7 x VDD__label3xt0 2.25e-15
Cw8 OUT VSS 6e-15
Cw9 OUT__label1xn10 IN 0.25e-15
Cw10 out__s2 NET_1_2_3_4 0.5e-15
Cw11 v1__a_5_6n1 VSS 4e-15
Cw12 v1 v1__a_5_6n1 1e-15
Cw13 V1__a_5_6n1 VDD__label3xt0 3.5e-15
Cw14 In__label0xt2 VSS 5e-15
Cw15 IN 0 2.76e-15
Cw16 IN In__label0xt2 1e-15
Cw17 a7 VSS 1.1e-15
Cw18 b VSS 1.2e-15
Cw19 g7__a_1_1t0 VSS 1.3e-15
Cw20 g7r VSS 1.4e-15
Cw21 g8 VSS 1.5e-15
Cw22 IBIAS VSS 1.6e-15
Cw23 nb__a_3_3t1 VSS 1.7e-15
Cw24 pb3 VDD 1.8e-15
Cw25 pb5 VDD 1.9e-15
Cw26 pref VSS 2.1e-15
.ends tia
