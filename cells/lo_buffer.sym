v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -60 80 -60 80 60 -80 60 -80 -60 {}
T {@symname} -40 -80 0 0 0.3 0.3 {}
T {@name} -40 65 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vdd dir=inout sim_pinnumber=1}
L 7 -100 -40 -80 -40 {}
T {vdd} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=inout sim_pinnumber=3}
L 7 -100 -20 -80 -20 {}
T {vss} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=ib dir=inout sim_pinnumber=4}
L 7 -100 0 -80 0 {}
T {ib} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=lo_in_p dir=inout sim_pinnumber=5}
L 7 -100 20 -80 20 {}
T {lo_in_p} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=lo_in_n dir=inout sim_pinnumber=6}
L 7 -100 40 -80 40 {}
T {lo_in_n} -75 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=lo_p dir=inout sim_pinnumber=7}
L 7 100 -40 80 -40 {}
T {lo_p} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=lo_n dir=inout sim_pinnumber=8}
L 7 100 -20 80 -20 {}
T {lo_n} 75 -26 0 1 0.2 0.2 {}
L 7 -100 -60 -80 -60 {}
T {en} -75 -66 0 0 0.2 0.2 {}
