v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=vdd dir=inout}
L 4 -100 -120 -80 -120 {}
T {vdd} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=vss dir=inout}
L 4 -100 -100 -80 -100 {}
T {vss} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=ib dir=inout}
L 4 -100 -80 -80 -80 {}
T {ib} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=rf_p dir=inout}
L 4 -100 -60 -80 -60 {}
T {rf_p} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rf_n dir=inout}
L 4 -100 -40 -80 -40 {}
T {rf_n} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=s_p dir=inout}
L 4 -100 -20 -80 -20 {}
T {s_p} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=s_n dir=inout}
L 4 -100 0 -80 0 {}
T {s_n} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=t_p dir=inout}
L 4 -100 20 -80 20 {}
T {t_p} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=t_n dir=inout}
L 4 -100 40 -80 40 {}
T {t_n} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=lo_p dir=inout}
L 4 -100 60 -80 60 {}
T {lo_p} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=lo_n dir=inout}
L 4 -100 80 -80 80 {}
T {lo_n} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=if_p dir=inout}
L 4 -100 100 -80 100 {}
T {if_p} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=if_n dir=inout}
L 4 -100 120 -80 120 {}
T {if_n} -75 114 0 0 0.2 0.2 {}
T {@symname} -60 -165 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.25 0.25 {}
