* Front-end selection case with an instance that has no terminals
.subckt lna_mixer vdd vss ib rf_p rf_n s_p s_n t_p t_n lo_p lo_n if_p if_n
XM1 w=200u l=0.13u
.ends
