* Finger merge case: a MOS without its junction areas
.subckt lna_mixer vdd vss g_p x_p s_p
X0 x_p g_p s_p vss sg13_lv_nmos w=2.78u l=0.13u
.ends
