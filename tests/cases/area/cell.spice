* cell for the area estimate test, written for it
.subckt cell vdd vss a b
XM1 a b vss vss sg13_lv_nmos w=10u l=0.5u ng=2 m=1 as=1p ad=1p ps=4u pd=4u
XM2 a b vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=2 as=1p ad=1p ps=4u pd=4u
XR1 a b vss rppd w=2u l=8u m=1 b=0
XC1 a vss cap_cmim w=10u l=10u m=3
XW1 a vss cparasitic C=20f
.ends
