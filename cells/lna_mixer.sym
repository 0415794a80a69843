v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 80 -150 80 150 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=vdd dir=inout}
L 4 -100 -130 -80 -130 {}
T {vdd} -75 -136 0 0 0.2 0.2 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=vss dir=inout}
L 4 -100 -110 -80 -110 {}
T {vss} -75 -116 0 0 0.2 0.2 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=en dir=inout}
L 4 -100 -90 -80 -90 {}
T {en} -75 -96 0 0 0.2 0.2 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=ib dir=inout}
L 4 -100 -70 -80 -70 {}
T {ib} -75 -76 0 0 0.2 0.2 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=rf_p dir=inout}
L 4 -100 -50 -80 -50 {}
T {rf_p} -75 -56 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=rf_n dir=inout}
L 4 -100 -30 -80 -30 {}
T {rf_n} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=s_p dir=inout}
L 4 -100 -10 -80 -10 {}
T {s_p} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=s_n dir=inout}
L 4 -100 10 -80 10 {}
T {s_n} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=t_p dir=inout}
L 4 -100 30 -80 30 {}
T {t_p} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=t_n dir=inout}
L 4 -100 50 -80 50 {}
T {t_n} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=lo_p dir=inout}
L 4 -100 70 -80 70 {}
T {lo_p} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=lo_n dir=inout}
L 4 -100 90 -80 90 {}
T {lo_n} -75 84 0 0 0.2 0.2 {}
B 5 -102.5 107.5 -97.5 112.5 {name=if_p dir=inout}
L 4 -100 110 -80 110 {}
T {if_p} -75 104 0 0 0.2 0.2 {}
B 5 -102.5 127.5 -97.5 132.5 {name=if_n dir=inout}
L 4 -100 130 -80 130 {}
T {if_n} -75 124 0 0 0.2 0.2 {}
T {@symname} -60 -175 0 0 0.25 0.25 {}
T {@name} -60 155 0 0 0.25 0.25 {}
