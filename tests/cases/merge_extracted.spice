* Finger merge case: two LNA fingers, one drawn the other way round, a
* switch pair, a resistor and a wiring capacitor
.subckt lna_mixer vdd vss ib g_p x_p s_p lo_gp if_p
X0 x_p g_p s_p vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2.78u l=0.13u pre_layout=0
X1 s_p g_p x_p vss sg13_lv_nmos ad=3p pd=8u as=1p ps=4u w=2.78u
+ l=0.13u pre_layout=0
X2 if_p lo_gp x_p vss sg13_lv_nmos ad=0.57p pd=3.38u as=0.57p ps=3.38u w=3u l=0.13u pre_layout=0
X3 ib g_p vss rppd l=38u w=0.5u
X4 x_p g_p s_p vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=3u l=0.13u pre_layout=0
Cw0 x_p vss 1.5f
.ends
