* Front-end selection case, extracted style with renamed devices
.subckt lna_mixer vdd vss ib rf_p rf_n s_p s_n t_p t_n lo_p lo_n if_p if_n
X0 x_p g_p s_p vss sg13_lv_nmos w=2.6667u l=0.13u ng=1 m=75
X1 if_p lo_gp x_p vss sg13_lv_nmos w=4u l=0.13u ng=1 m=6
X2 g_p rf_p cap_cmim w=44.7u l=44.7u
X3 vq vdd vss rppd w=0.5u l=11.4u b=0
C0 g_p vss 12.5f
C1 x_p lo_gp 3.1f
.ends
