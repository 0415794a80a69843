v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -80 -50 80 -50 80 50 -80 50 -80 -50 {}
T {@symname} -40 -70 0 0 0.3 0.3 {}
T {@name} -40 55 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vdd dir=inout sim_pinnumber=1}
L 7 -100 -30 -80 -30 {}
T {vdd} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -102.5 -72.5 -97.5 -67.5 {name=en dir=inout sim_pinnumber=3}
B 5 -102.5 -52.5 -97.5 -47.5 {name=ib dir=inout sim_pinnumber=4}
L 7 -100 -10 -80 -10 {}
T {vss} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=clk_p dir=inout sim_pinnumber=5}
L 7 -100 10 -80 10 {}
T {clk_p} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=clk_n dir=inout sim_pinnumber=6}
L 7 -100 30 -80 30 {}
T {clk_n} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=i_p dir=inout sim_pinnumber=7}
L 7 100 -30 80 -30 {}
T {i_p} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=i_n dir=inout sim_pinnumber=8}
L 7 100 -10 80 -10 {}
T {i_n} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=q_p dir=inout sim_pinnumber=9}
L 7 100 10 80 10 {}
T {q_p} 75 4 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=q_n dir=inout sim_pinnumber=10}
L 7 100 30 80 30 {}
T {q_n} 75 24 0 1 0.2 0.2 {}
L 7 -100 -70 -80 -70 {}
T {en} -75 -76 0 0 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
T {ib} -75 -56 0 0 0.2 0.2 {}
