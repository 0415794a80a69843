* Finger merge case: a garbled width
.subckt lna_mixer vdd vss g_p x_p s_p
X0 x_p g_p s_p vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2.7.8u l=0.13u
X1 x_p g_p s_p vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2.7.8u l=0.13u
.ends
