* Front-end selection case without the cell
.subckt bb_amp vdd vss ib in_p in_n out_p out_n
XM1 out_p in_p vdd vdd sg13_lv_pmos w=10u l=0.6u ng=1 m=1
.ends
