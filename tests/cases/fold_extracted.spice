* Folding case: two three-segment chains side by side, a joint reached by a
* MOS, a chain ending on a port, a chain of unequal widths, a resistor body
* coupled to a joint and a loose net coupled to nothing folded
.subckt fold vdd vss a b g
X1 a j1 vss rppd l=10u w=0.5u
X2 j1 j2 vss rppd l=10u w=0.5u
X3 j2 g vss rppd l=20u w=0.5u
X4 b k1 vss rppd l=10u w=0.5u
X5 k1 k2 vss rppd l=10u w=0.5u
X6 k2 g vss rppd l=20u w=0.5u
X7 a m1 vss rppd l=5u w=0.5u
X8 m1 vss vss rppd l=5u w=0.5u
X9 vdd m1 vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u
X10 b n1 vss rppd l=5u w=1u
X11 n1 vss vss rppd l=5u w=0.5u
C0 j1 vss 1e-15
C1 j2 vss 2e-15
C2 j1 k1 3e-15
C3 j2 k2 4e-15
C4 j1 j2 5e-15
C5 a vss 6e-15
C6 a vss 7e-15
C7 f j1 0.5e-15
C8 f vss 9e-15
Rfloat0 f 0 1e15
Rfloat1 loose 0 1e15
C9 loose vss 1e-15
.ends
