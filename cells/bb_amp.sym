v {xschem version=3.4.5 file_version=1.2}

G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 100 {}
T {@symname} -50 105 0 0 0.25 0.25 {}
T {@name} -50 -30 0 0 0.25 0.25 {}
L 7 -80 10 -60 10 {}
T {vdd} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
T {vss} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
T {ib} -55 44 0 0 0.2 0.2 {}
L 7 -80 70 -60 70 {}
T {in_p} -55 64 0 0 0.2 0.2 {}
L 7 60 10 80 10 {}
T {in_n} 55 4 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
T {out_p} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
T {out_n} 55 44 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
B 5 -82.5 27.5 -77.5 32.5 {name=vss dir=inout}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=inout}
B 5 -82.5 47.5 -77.5 52.5 {name=ib dir=inout}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vb dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=in_p dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=in_n dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=out_p dir=inout}
B 5 77.5 47.5 82.5 52.5 {name=out_n dir=inout}
L 7 -80 -10 -60 -10 {}
T {en} -55 -16 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
T {vb} -55 -36 0 0 0.2 0.2 {}
