* cell with a width that is not a number, written for the area estimate test
.subckt cell vdd vss a b
XM1 a b vss vss sg13_lv_nmos w=10uu l=0.5u ng=2 m=1
.ends
