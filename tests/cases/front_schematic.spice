* Front-end selection case, schematic style
.subckt other vdd vss a
XM9 a a vss vss sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt lna_mixer vdd vss ib rf_p rf_n s_p s_n t_p t_n lo_p lo_n if_p if_n
XC1 rf_p g_p cap_cmim w=44.7u l=44.7u m=1
XR1 ib g_p vss rppd w=0.5u l=38u m=1 b=0
XM1 x_p g_p s_p vss sg13_lv_nmos w=200u l=0.13u ng=75 m=1
+ as=38.4p ad=38.4p ps=231.5u pd=231.5u
XM8 ib vq rep_d vss sg13_lv_nmos w=0.64u l=0.13u ng=1 m=1
XC4 t_p t_c cap_cmim w=25u l=25u m=1
XR9 t_c vss vss rppd w=0.5u l=1.67u m=1 b=0
XM4 if_p lo_gp x_p vss sg13_lv_nmos w=24u l=0.13u ng=6 m=1
XR4 vq lo_gp vss rppd w=0.5u l=19u m=1 b=0
XR6 vdd vq vss rppd w=0.5u l=11.4u m=1 b=0
XC9 if_p if_n cap_cmim w=39.1u l=39.1u m=1
XC20 g_p vss cparasitic C=15f
.ends
