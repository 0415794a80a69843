v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=clk_p}
C {iopin.sym} -200 90 0 0 {name=p4 lab=clk_n}
C {iopin.sym} -200 120 0 0 {name=p5 lab=i_p}
C {iopin.sym} -200 150 0 0 {name=p6 lab=i_n}
C {iopin.sym} -200 180 0 0 {name=p7 lab=q_p}
C {iopin.sym} -200 210 0 0 {name=p8 lab=q_n}
T {tail reference about 20 uA from vdd} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=70e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l_R1_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l_R1_m sig_type=std_logic lab=vbt}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 -30 0 1 {name=l_M1_d sig_type=std_logic lab=vbt}
C {lab_pin.sym} 320 0 0 0 {name=l_M1_g sig_type=std_logic lab=vbt}
C {lab_pin.sym} 360 30 0 1 {name=l_M1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l_M1_b sig_type=std_logic lab=vss}
T {input common mode from a replica of one pair device, 0.2 V over its tail node} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R2 w=0.5e-6 l=42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l_R2_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 30 0 0 {name=l_R2_m sig_type=std_logic lab=vcm}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 0 0 0 {name=M2 l=0.2u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 -30 0 1 {name=l_M2_d sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1220 0 0 0 {name=l_M2_g sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1260 30 0 1 {name=l_M2_s sig_type=std_logic lab=vx}
C {lab_pin.sym} 1260 0 0 1 {name=l_M2_b sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1380 0 0 0 {name=R5 w=0.5e-6 l=21e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 -30 0 0 {name=l_R5_p sig_type=std_logic lab=vx}
C {lab_pin.sym} 1380 30 0 0 {name=l_R5_m sig_type=std_logic lab=vss}
T {clock DC blocks, about twice the pair gate capacitance} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=C1 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l_C1_p sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 2000 30 0 0 {name=l_C1_m sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 2140 0 0 0 {name=C2 model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 0 {name=l_C2_p sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 2140 30 0 0 {name=l_C2_m sig_type=std_logic lab=gn}
T {gate bias feeds 50 k, 30 MHz corner with the DC blocks} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 330 0 0 {name=R3 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 300 0 0 {name=l_R3_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 200 360 0 0 {name=l_R3_m sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 340 330 0 0 {name=R4 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 340 300 0 0 {name=l_R4_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 340 360 0 0 {name=l_R4_m sig_type=std_logic lab=gn}
T {amplifier A, tail at 1:30, ap falls where clk_p crosses above clk_n, wide so that pair and mirror mismatch move the clock edges little, L 0.2 um and 0.15 um keep ap fast. At 1:60 the tail sat in triode and drew 2.4 mA for both amplifiers; at 1:20 with lighter output drivers the phase spread over 200 samples grew from 0.72 to 0.86 degrees rms} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 330 0 0 {name=M4 l=0.5u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=13.65p ad=11.4p ps=78.64u pd=63.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 300 0 1 {name=l_M4_d sig_type=std_logic lab=ta}
C {lab_pin.sym} 1080 330 0 0 {name=l_M4_g sig_type=std_logic lab=vbt}
C {lab_pin.sym} 1120 360 0 1 {name=l_M4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 330 0 1 {name=l_M4_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 330 0 0 {name=M5 l=0.2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 300 0 1 {name=l_M5_d sig_type=std_logic lab=ap}
C {lab_pin.sym} 1220 330 0 0 {name=l_M5_g sig_type=std_logic lab=gp}
C {lab_pin.sym} 1260 360 0 1 {name=l_M5_s sig_type=std_logic lab=ta}
C {lab_pin.sym} 1260 330 0 1 {name=l_M5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 330 0 0 {name=M6 l=0.2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 300 0 1 {name=l_M6_d sig_type=std_logic lab=da}
C {lab_pin.sym} 1360 330 0 0 {name=l_M6_g sig_type=std_logic lab=gn}
C {lab_pin.sym} 1400 360 0 1 {name=l_M6_s sig_type=std_logic lab=ta}
C {lab_pin.sym} 1400 330 0 1 {name=l_M6_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 330 0 0 {name=M7 l=0.15u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 360 0 1 {name=l_M7_d sig_type=std_logic lab=da}
C {lab_pin.sym} 1500 330 0 0 {name=l_M7_g sig_type=std_logic lab=da}
C {lab_pin.sym} 1540 300 0 1 {name=l_M7_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 330 0 1 {name=l_M7_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 330 0 0 {name=M8 l=0.15u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 360 0 1 {name=l_M8_d sig_type=std_logic lab=ap}
C {lab_pin.sym} 1640 330 0 0 {name=l_M8_g sig_type=std_logic lab=da}
C {lab_pin.sym} 1680 300 0 1 {name=l_M8_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1680 330 0 1 {name=l_M8_b sig_type=std_logic lab=vdd}
T {amplifier B, the mirror image of A, so the mirror delay shifts ck and ckb alike} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 330 0 0 {name=M9 l=0.5u w=60u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=13.65p ad=11.4p ps=78.64u pd=63.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 300 0 1 {name=l_M9_d sig_type=std_logic lab=tb}
C {lab_pin.sym} 1980 330 0 0 {name=l_M9_g sig_type=std_logic lab=vbt}
C {lab_pin.sym} 2020 360 0 1 {name=l_M9_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l_M9_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 330 0 0 {name=M10 l=0.2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 300 0 1 {name=l_M10_d sig_type=std_logic lab=an}
C {lab_pin.sym} 2120 330 0 0 {name=l_M10_g sig_type=std_logic lab=gn}
C {lab_pin.sym} 2160 360 0 1 {name=l_M10_s sig_type=std_logic lab=tb}
C {lab_pin.sym} 2160 330 0 1 {name=l_M10_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 330 0 0 {name=M11 l=0.2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 300 0 1 {name=l_M11_d sig_type=std_logic lab=db}
C {lab_pin.sym} 2260 330 0 0 {name=l_M11_g sig_type=std_logic lab=gp}
C {lab_pin.sym} 2300 360 0 1 {name=l_M11_s sig_type=std_logic lab=tb}
C {lab_pin.sym} 2300 330 0 1 {name=l_M11_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 330 0 0 {name=M12 l=0.15u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2440 360 0 1 {name=l_M12_d sig_type=std_logic lab=db}
C {lab_pin.sym} 2400 330 0 0 {name=l_M12_g sig_type=std_logic lab=db}
C {lab_pin.sym} 2440 300 0 1 {name=l_M12_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 330 0 1 {name=l_M12_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 330 0 0 {name=M13 l=0.15u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 360 0 1 {name=l_M13_d sig_type=std_logic lab=an}
C {lab_pin.sym} 2540 330 0 0 {name=l_M13_g sig_type=std_logic lab=db}
C {lab_pin.sym} 2580 300 0 1 {name=l_M13_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 330 0 1 {name=l_M13_b sig_type=std_logic lab=vdd}
T {keeper holds the rest state and sets the hysteresis, weak against the amplifiers} 160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 660 0 0 {name=M14 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 630 0 1 {name=l_M14_d sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 660 0 0 {name=l_M14_g sig_type=std_logic lab=an}
C {lab_pin.sym} 220 690 0 1 {name=l_M14_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 660 0 1 {name=l_M14_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 660 0 0 {name=M15 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 690 0 1 {name=l_M15_d sig_type=std_logic lab=ap}
C {lab_pin.sym} 320 660 0 0 {name=l_M15_g sig_type=std_logic lab=an}
C {lab_pin.sym} 360 630 0 1 {name=l_M15_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 660 0 1 {name=l_M15_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 660 0 0 {name=M16 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 630 0 1 {name=l_M16_d sig_type=std_logic lab=an}
C {lab_pin.sym} 460 660 0 0 {name=l_M16_g sig_type=std_logic lab=ap}
C {lab_pin.sym} 500 690 0 1 {name=l_M16_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 660 0 1 {name=l_M16_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 660 0 0 {name=M17 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 690 0 1 {name=l_M17_d sig_type=std_logic lab=an}
C {lab_pin.sym} 600 660 0 0 {name=l_M17_g sig_type=std_logic lab=ap}
C {lab_pin.sym} 640 630 0 1 {name=l_M17_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 660 0 1 {name=l_M17_b sig_type=std_logic lab=vdd}
T {clock drivers, two stages per phase. The first stage has 4 um nMOS against 16 um pMOS, so its trip point follows the better matched pMOS and ck and ckb overlap less at the slow corners} 1060 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 660 0 0 {name=MA1n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 630 0 1 {name=l_MA1n_d sig_type=std_logic lab=ckx}
C {lab_pin.sym} 1080 660 0 0 {name=l_MA1n_g sig_type=std_logic lab=ap}
C {lab_pin.sym} 1120 690 0 1 {name=l_MA1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 660 0 1 {name=l_MA1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 660 0 0 {name=MA1p l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 690 0 1 {name=l_MA1p_d sig_type=std_logic lab=ckx}
C {lab_pin.sym} 1220 660 0 0 {name=l_MA1p_g sig_type=std_logic lab=ap}
C {lab_pin.sym} 1260 630 0 1 {name=l_MA1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 660 0 1 {name=l_MA1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 660 0 0 {name=MA2n l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=2.16p ad=2.16p ps=13.44u pd=13.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 630 0 1 {name=l_MA2n_d sig_type=std_logic lab=ck}
C {lab_pin.sym} 1360 660 0 0 {name=l_MA2n_g sig_type=std_logic lab=ckx}
C {lab_pin.sym} 1400 690 0 1 {name=l_MA2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 660 0 1 {name=l_MA2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 660 0 0 {name=MA2p l=0.13u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=4.32p ad=4.32p ps=25.44u pd=25.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 690 0 1 {name=l_MA2p_d sig_type=std_logic lab=ck}
C {lab_pin.sym} 1500 660 0 0 {name=l_MA2p_g sig_type=std_logic lab=ckx}
C {lab_pin.sym} 1540 630 0 1 {name=l_MA2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 660 0 1 {name=l_MA2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 660 0 0 {name=MB1n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 630 0 1 {name=l_MB1n_d sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 1640 660 0 0 {name=l_MB1n_g sig_type=std_logic lab=an}
C {lab_pin.sym} 1680 690 0 1 {name=l_MB1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 660 0 1 {name=l_MB1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 660 0 0 {name=MB1p l=0.13u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=3.64p ad=3.04p ps=23.64u pd=19.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 690 0 1 {name=l_MB1p_d sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 1780 660 0 0 {name=l_MB1p_g sig_type=std_logic lab=an}
C {lab_pin.sym} 1820 630 0 1 {name=l_MB1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 660 0 1 {name=l_MB1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 790 0 0 {name=MB2n l=0.13u w=9u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X as=2.16p ad=2.16p ps=13.44u pd=13.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 760 0 1 {name=l_MB2n_d sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1080 790 0 0 {name=l_MB2n_g sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 1120 820 0 1 {name=l_MB2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 790 0 1 {name=l_MB2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 790 0 0 {name=MB2p l=0.13u w=18u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=4.32p ad=4.32p ps=25.44u pd=25.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 820 0 1 {name=l_MB2p_d sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1220 790 0 0 {name=l_MB2p_g sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 1260 760 0 1 {name=l_MB2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 790 0 1 {name=l_MB2p_b sig_type=std_logic lab=vdd}
T {cross-coupled pair pulls the two clock phases to cross together} 1960 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 660 0 0 {name=MC1n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 630 0 1 {name=l_MC1n_d sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 1980 660 0 0 {name=l_MC1n_g sig_type=std_logic lab=ckx}
C {lab_pin.sym} 2020 690 0 1 {name=l_MC1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 660 0 1 {name=l_MC1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 660 0 0 {name=MC1p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 690 0 1 {name=l_MC1p_d sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 2120 660 0 0 {name=l_MC1p_g sig_type=std_logic lab=ckx}
C {lab_pin.sym} 2160 630 0 1 {name=l_MC1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 660 0 1 {name=l_MC1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 660 0 0 {name=MC2n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 630 0 1 {name=l_MC2n_d sig_type=std_logic lab=ckx}
C {lab_pin.sym} 2260 660 0 0 {name=l_MC2n_g sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 2300 690 0 1 {name=l_MC2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 660 0 1 {name=l_MC2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 660 0 0 {name=MC2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2440 690 0 1 {name=l_MC2p_d sig_type=std_logic lab=ckx}
C {lab_pin.sym} 2400 660 0 0 {name=l_MC2p_g sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 2440 630 0 1 {name=l_MC2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 660 0 1 {name=l_MC2p_b sig_type=std_logic lab=vdd}
T {master latch, transparent while ck is high, 6 um nMOS for delay that holds under mismatch, pMOS at L 0.18 um, where length mismatch moves the current half as much as at 0.13 um} 160 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1120 0 0 {name=MIpa l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1150 0 1 {name=l_MIpa_d sig_type=std_logic lab=MI_x}
C {lab_pin.sym} 180 1120 0 0 {name=l_MIpa_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 1090 0 1 {name=l_MIpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1120 0 1 {name=l_MIpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1120 0 0 {name=MIpc l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 1150 0 1 {name=l_MIpc_d sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 1120 0 0 {name=l_MIpc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 360 1090 0 1 {name=l_MIpc_s sig_type=std_logic lab=MI_x}
C {lab_pin.sym} 360 1120 0 1 {name=l_MIpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1120 0 0 {name=MInc l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 1090 0 1 {name=l_MInc_d sig_type=std_logic lab=mb}
C {lab_pin.sym} 460 1120 0 0 {name=l_MInc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 500 1150 0 1 {name=l_MInc_s sig_type=std_logic lab=MI_y}
C {lab_pin.sym} 500 1120 0 1 {name=l_MInc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1120 0 0 {name=MIna l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 1090 0 1 {name=l_MIna_d sig_type=std_logic lab=MI_y}
C {lab_pin.sym} 600 1120 0 0 {name=l_MIna_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 640 1150 0 1 {name=l_MIna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1120 0 1 {name=l_MIna_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1120 0 0 {name=MJn l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 1090 0 1 {name=l_MJn_d sig_type=std_logic lab=m}
C {lab_pin.sym} 740 1120 0 0 {name=l_MJn_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 780 1150 0 1 {name=l_MJn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1120 0 1 {name=l_MJn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1120 0 0 {name=MJp l=0.18u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1150 0 1 {name=l_MJp_d sig_type=std_logic lab=m}
C {lab_pin.sym} 880 1120 0 0 {name=l_MJp_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 1090 0 1 {name=l_MJp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1120 0 1 {name=l_MJp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1250 0 0 {name=MKpa l=0.18u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1280 0 1 {name=l_MKpa_d sig_type=std_logic lab=MK_x}
C {lab_pin.sym} 180 1250 0 0 {name=l_MKpa_g sig_type=std_logic lab=m}
C {lab_pin.sym} 220 1220 0 1 {name=l_MKpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1250 0 1 {name=l_MKpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1250 0 0 {name=MKpc l=0.18u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 1280 0 1 {name=l_MKpc_d sig_type=std_logic lab=mb}
C {lab_pin.sym} 320 1250 0 0 {name=l_MKpc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 360 1220 0 1 {name=l_MKpc_s sig_type=std_logic lab=MK_x}
C {lab_pin.sym} 360 1250 0 1 {name=l_MKpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1250 0 0 {name=MKnc l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 1220 0 1 {name=l_MKnc_d sig_type=std_logic lab=mb}
C {lab_pin.sym} 460 1250 0 0 {name=l_MKnc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 500 1280 0 1 {name=l_MKnc_s sig_type=std_logic lab=MK_y}
C {lab_pin.sym} 500 1250 0 1 {name=l_MKnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1250 0 0 {name=MKna l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 1220 0 1 {name=l_MKna_d sig_type=std_logic lab=MK_y}
C {lab_pin.sym} 600 1250 0 0 {name=l_MKna_g sig_type=std_logic lab=m}
C {lab_pin.sym} 640 1280 0 1 {name=l_MKna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1250 0 1 {name=l_MKna_b sig_type=std_logic lab=vss}
T {slave latch, transparent while ck is low, sized as the master} 1060 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1120 0 0 {name=MSpa l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1150 0 1 {name=l_MSpa_d sig_type=std_logic lab=MS_x}
C {lab_pin.sym} 1080 1120 0 0 {name=l_MSpa_g sig_type=std_logic lab=m}
C {lab_pin.sym} 1120 1090 0 1 {name=l_MSpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1120 0 1 {name=l_MSpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1120 0 0 {name=MSpc l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1150 0 1 {name=l_MSpc_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 1120 0 0 {name=l_MSpc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 1260 1090 0 1 {name=l_MSpc_s sig_type=std_logic lab=MS_x}
C {lab_pin.sym} 1260 1120 0 1 {name=l_MSpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1120 0 0 {name=MSnc l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 1090 0 1 {name=l_MSnc_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 1360 1120 0 0 {name=l_MSnc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1400 1150 0 1 {name=l_MSnc_s sig_type=std_logic lab=MS_y}
C {lab_pin.sym} 1400 1120 0 1 {name=l_MSnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1120 0 0 {name=MSna l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 1090 0 1 {name=l_MSna_d sig_type=std_logic lab=MS_y}
C {lab_pin.sym} 1500 1120 0 0 {name=l_MSna_g sig_type=std_logic lab=m}
C {lab_pin.sym} 1540 1150 0 1 {name=l_MSna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1120 0 1 {name=l_MSna_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1120 0 0 {name=MTn l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 1090 0 1 {name=l_MTn_d sig_type=std_logic lab=s}
C {lab_pin.sym} 1640 1120 0 0 {name=l_MTn_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 1680 1150 0 1 {name=l_MTn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1120 0 1 {name=l_MTn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1120 0 0 {name=MTp l=0.18u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1150 0 1 {name=l_MTp_d sig_type=std_logic lab=s}
C {lab_pin.sym} 1780 1120 0 0 {name=l_MTp_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 1820 1090 0 1 {name=l_MTp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1120 0 1 {name=l_MTp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1250 0 0 {name=MUpa l=0.18u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1280 0 1 {name=l_MUpa_d sig_type=std_logic lab=MU_x}
C {lab_pin.sym} 1080 1250 0 0 {name=l_MUpa_g sig_type=std_logic lab=s}
C {lab_pin.sym} 1120 1220 0 1 {name=l_MUpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 1250 0 1 {name=l_MUpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1250 0 0 {name=MUpc l=0.18u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1280 0 1 {name=l_MUpc_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 1220 1250 0 0 {name=l_MUpc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1260 1220 0 1 {name=l_MUpc_s sig_type=std_logic lab=MU_x}
C {lab_pin.sym} 1260 1250 0 1 {name=l_MUpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1250 0 0 {name=MUnc l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 1220 0 1 {name=l_MUnc_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 1360 1250 0 0 {name=l_MUnc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 1400 1280 0 1 {name=l_MUnc_s sig_type=std_logic lab=MU_y}
C {lab_pin.sym} 1400 1250 0 1 {name=l_MUnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1250 0 0 {name=MUna l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 1220 0 1 {name=l_MUna_d sig_type=std_logic lab=MU_y}
C {lab_pin.sym} 1500 1250 0 0 {name=l_MUna_g sig_type=std_logic lab=s}
C {lab_pin.sym} 1540 1280 0 1 {name=l_MUna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 1250 0 1 {name=l_MUna_b sig_type=std_logic lab=vss}
T {dummy clocked inverters give mb and s the load that the other latch puts on sb and m} 1960 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1120 0 0 {name=MVpa l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1150 0 1 {name=l_MVpa_d sig_type=std_logic lab=MV_x}
C {lab_pin.sym} 1980 1120 0 0 {name=l_MVpa_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 2020 1090 0 1 {name=l_MVpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 1120 0 1 {name=l_MVpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 1120 0 0 {name=MVpc l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 1150 0 1 {name=l_MVpc_d sig_type=std_logic lab=dmb}
C {lab_pin.sym} 2120 1120 0 0 {name=l_MVpc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 2160 1090 0 1 {name=l_MVpc_s sig_type=std_logic lab=MV_x}
C {lab_pin.sym} 2160 1120 0 1 {name=l_MVpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1120 0 0 {name=MVnc l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 1090 0 1 {name=l_MVnc_d sig_type=std_logic lab=dmb}
C {lab_pin.sym} 2260 1120 0 0 {name=l_MVnc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2300 1150 0 1 {name=l_MVnc_s sig_type=std_logic lab=MV_y}
C {lab_pin.sym} 2300 1120 0 1 {name=l_MVnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 1120 0 0 {name=MVna l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2440 1090 0 1 {name=l_MVna_d sig_type=std_logic lab=MV_y}
C {lab_pin.sym} 2400 1120 0 0 {name=l_MVna_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 2440 1150 0 1 {name=l_MVna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 1120 0 1 {name=l_MVna_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 1120 0 0 {name=MWpa l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 1150 0 1 {name=l_MWpa_d sig_type=std_logic lab=MW_x}
C {lab_pin.sym} 2540 1120 0 0 {name=l_MWpa_g sig_type=std_logic lab=s}
C {lab_pin.sym} 2580 1090 0 1 {name=l_MWpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2580 1120 0 1 {name=l_MWpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 1120 0 0 {name=MWpc l=0.18u w=12u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 1150 0 1 {name=l_MWpc_d sig_type=std_logic lab=ds}
C {lab_pin.sym} 2680 1120 0 0 {name=l_MWpc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2720 1090 0 1 {name=l_MWpc_s sig_type=std_logic lab=MW_x}
C {lab_pin.sym} 2720 1120 0 1 {name=l_MWpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1250 0 0 {name=MWnc l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 1220 0 1 {name=l_MWnc_d sig_type=std_logic lab=ds}
C {lab_pin.sym} 1980 1250 0 0 {name=l_MWnc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 2020 1280 0 1 {name=l_MWnc_s sig_type=std_logic lab=MW_y}
C {lab_pin.sym} 2020 1250 0 1 {name=l_MWnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 1250 0 0 {name=MWna l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 1220 0 1 {name=l_MWna_d sig_type=std_logic lab=MW_y}
C {lab_pin.sym} 2120 1250 0 0 {name=l_MWna_g sig_type=std_logic lab=s}
C {lab_pin.sym} 2160 1280 0 1 {name=l_MWna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 1250 0 1 {name=l_MWna_b sig_type=std_logic lab=vss}
T {output drivers into about 45 fF per pin (two 8 um mixer switches and 20 fF of wire), 4 um nMOS first stage and pMOS at L 0.18 um to share the mismatch budget} 160 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1580 0 0 {name=MP1n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1550 0 1 {name=l_MP1n_d sig_type=std_logic lab=ipx}
C {lab_pin.sym} 180 1580 0 0 {name=l_MP1n_g sig_type=std_logic lab=m}
C {lab_pin.sym} 220 1610 0 1 {name=l_MP1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1580 0 1 {name=l_MP1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1580 0 0 {name=MP1p l=0.18u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 1610 0 1 {name=l_MP1p_d sig_type=std_logic lab=ipx}
C {lab_pin.sym} 320 1580 0 0 {name=l_MP1p_g sig_type=std_logic lab=m}
C {lab_pin.sym} 360 1550 0 1 {name=l_MP1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1580 0 1 {name=l_MP1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1580 0 0 {name=MP2n l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 1550 0 1 {name=l_MP2n_d sig_type=std_logic lab=i_p}
C {lab_pin.sym} 460 1580 0 0 {name=l_MP2n_g sig_type=std_logic lab=ipx}
C {lab_pin.sym} 500 1610 0 1 {name=l_MP2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1580 0 1 {name=l_MP2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1580 0 0 {name=MP2p l=0.18u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 1610 0 1 {name=l_MP2p_d sig_type=std_logic lab=i_p}
C {lab_pin.sym} 600 1580 0 0 {name=l_MP2p_g sig_type=std_logic lab=ipx}
C {lab_pin.sym} 640 1550 0 1 {name=l_MP2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1580 0 1 {name=l_MP2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1580 0 0 {name=MN1n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 1550 0 1 {name=l_MN1n_d sig_type=std_logic lab=inx}
C {lab_pin.sym} 740 1580 0 0 {name=l_MN1n_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 780 1610 0 1 {name=l_MN1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1580 0 1 {name=l_MN1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1580 0 0 {name=MN1p l=0.18u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1610 0 1 {name=l_MN1p_d sig_type=std_logic lab=inx}
C {lab_pin.sym} 880 1580 0 0 {name=l_MN1p_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 920 1550 0 1 {name=l_MN1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1580 0 1 {name=l_MN1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1710 0 0 {name=MN2n l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1680 0 1 {name=l_MN2n_d sig_type=std_logic lab=i_n}
C {lab_pin.sym} 180 1710 0 0 {name=l_MN2n_g sig_type=std_logic lab=inx}
C {lab_pin.sym} 220 1740 0 1 {name=l_MN2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1710 0 1 {name=l_MN2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1710 0 0 {name=MN2p l=0.18u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 1740 0 1 {name=l_MN2p_d sig_type=std_logic lab=i_n}
C {lab_pin.sym} 320 1710 0 0 {name=l_MN2p_g sig_type=std_logic lab=inx}
C {lab_pin.sym} 360 1680 0 1 {name=l_MN2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1710 0 1 {name=l_MN2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1710 0 0 {name=MQ1n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 1680 0 1 {name=l_MQ1n_d sig_type=std_logic lab=qpx}
C {lab_pin.sym} 460 1710 0 0 {name=l_MQ1n_g sig_type=std_logic lab=s}
C {lab_pin.sym} 500 1740 0 1 {name=l_MQ1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1710 0 1 {name=l_MQ1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1710 0 0 {name=MQ1p l=0.18u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 1740 0 1 {name=l_MQ1p_d sig_type=std_logic lab=qpx}
C {lab_pin.sym} 600 1710 0 0 {name=l_MQ1p_g sig_type=std_logic lab=s}
C {lab_pin.sym} 640 1680 0 1 {name=l_MQ1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1710 0 1 {name=l_MQ1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1710 0 0 {name=MQ2n l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 1680 0 1 {name=l_MQ2n_d sig_type=std_logic lab=q_p}
C {lab_pin.sym} 740 1710 0 0 {name=l_MQ2n_g sig_type=std_logic lab=qpx}
C {lab_pin.sym} 780 1740 0 1 {name=l_MQ2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1710 0 1 {name=l_MQ2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1710 0 0 {name=MQ2p l=0.18u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1740 0 1 {name=l_MQ2p_d sig_type=std_logic lab=q_p}
C {lab_pin.sym} 880 1710 0 0 {name=l_MQ2p_g sig_type=std_logic lab=qpx}
C {lab_pin.sym} 920 1680 0 1 {name=l_MQ2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 1710 0 1 {name=l_MQ2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1840 0 0 {name=MR1n l=0.13u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.06p ad=0.76p ps=8.12u pd=5.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1810 0 1 {name=l_MR1n_d sig_type=std_logic lab=qnx}
C {lab_pin.sym} 180 1840 0 0 {name=l_MR1n_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 220 1870 0 1 {name=l_MR1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1840 0 1 {name=l_MR1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1840 0 0 {name=MR1p l=0.18u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 1870 0 1 {name=l_MR1p_d sig_type=std_logic lab=qnx}
C {lab_pin.sym} 320 1840 0 0 {name=l_MR1p_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 360 1810 0 1 {name=l_MR1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1840 0 1 {name=l_MR1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1840 0 0 {name=MR2n l=0.13u w=6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=1.59p ad=1.14p ps=11.12u pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 1810 0 1 {name=l_MR2n_d sig_type=std_logic lab=q_n}
C {lab_pin.sym} 460 1840 0 0 {name=l_MR2n_g sig_type=std_logic lab=qnx}
C {lab_pin.sym} 500 1870 0 1 {name=l_MR2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1840 0 1 {name=l_MR2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1840 0 0 {name=MR2p l=0.18u w=12u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=3.18p ad=2.28p ps=20.12u pd=13.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 1870 0 1 {name=l_MR2p_d sig_type=std_logic lab=q_n}
C {lab_pin.sym} 600 1840 0 0 {name=l_MR2p_g sig_type=std_logic lab=qnx}
C {lab_pin.sym} 640 1810 0 1 {name=l_MR2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 1840 0 1 {name=l_MR2p_b sig_type=std_logic lab=vdd}
T {clock and output wiring} 1060 1490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 1580 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 1550 0 0 {name=l_C14_p sig_type=std_logic lab=ck}
C {lab_pin.sym} 1100 1610 0 0 {name=l_C14_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1240 1580 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1240 1550 0 0 {name=l_C15_p sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1240 1610 0 0 {name=l_C15_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1380 1580 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1380 1550 0 0 {name=l_C16_p sig_type=std_logic lab=i_p}
C {lab_pin.sym} 1380 1610 0 0 {name=l_C16_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1520 1580 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1520 1550 0 0 {name=l_C17_p sig_type=std_logic lab=i_n}
C {lab_pin.sym} 1520 1610 0 0 {name=l_C17_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1660 1580 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 1550 0 0 {name=l_C18_p sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1660 1610 0 0 {name=l_C18_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1580 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1800 1550 0 0 {name=l_C19_p sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1800 1610 0 0 {name=l_C19_m sig_type=std_logic lab=vss}
T {cross-coupled inverters pull each output pair to cross together, weak against the first driver stage} 160 1900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1990 0 0 {name=MXI1n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1960 0 1 {name=l_MXI1n_d sig_type=std_logic lab=inx}
C {lab_pin.sym} 180 1990 0 0 {name=l_MXI1n_g sig_type=std_logic lab=ipx}
C {lab_pin.sym} 220 2020 0 1 {name=l_MXI1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1990 0 1 {name=l_MXI1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1990 0 0 {name=MXI1p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 2020 0 1 {name=l_MXI1p_d sig_type=std_logic lab=inx}
C {lab_pin.sym} 320 1990 0 0 {name=l_MXI1p_g sig_type=std_logic lab=ipx}
C {lab_pin.sym} 360 1960 0 1 {name=l_MXI1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 1990 0 1 {name=l_MXI1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1990 0 0 {name=MXI2n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 520 1960 0 1 {name=l_MXI2n_d sig_type=std_logic lab=ipx}
C {lab_pin.sym} 480 1990 0 0 {name=l_MXI2n_g sig_type=std_logic lab=inx}
C {lab_pin.sym} 520 2020 0 1 {name=l_MXI2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 1990 0 1 {name=l_MXI2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1990 0 0 {name=MXI2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 660 2020 0 1 {name=l_MXI2p_d sig_type=std_logic lab=ipx}
C {lab_pin.sym} 620 1990 0 0 {name=l_MXI2p_g sig_type=std_logic lab=inx}
C {lab_pin.sym} 660 1960 0 1 {name=l_MXI2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 660 1990 0 1 {name=l_MXI2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1990 0 0 {name=MXQ1n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1960 0 1 {name=l_MXQ1n_d sig_type=std_logic lab=qnx}
C {lab_pin.sym} 780 1990 0 0 {name=l_MXQ1n_g sig_type=std_logic lab=qpx}
C {lab_pin.sym} 820 2020 0 1 {name=l_MXQ1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1990 0 1 {name=l_MXQ1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1990 0 0 {name=MXQ1p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 960 2020 0 1 {name=l_MXQ1p_d sig_type=std_logic lab=qnx}
C {lab_pin.sym} 920 1990 0 0 {name=l_MXQ1p_g sig_type=std_logic lab=qpx}
C {lab_pin.sym} 960 1960 0 1 {name=l_MXQ1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 1990 0 1 {name=l_MXQ1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1990 0 0 {name=MXQ2n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1960 0 1 {name=l_MXQ2n_d sig_type=std_logic lab=qpx}
C {lab_pin.sym} 1080 1990 0 0 {name=l_MXQ2n_g sig_type=std_logic lab=qnx}
C {lab_pin.sym} 1120 2020 0 1 {name=l_MXQ2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1990 0 1 {name=l_MXQ2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1990 0 0 {name=MXQ2p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=0.76p ps=9.36u pd=4.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 2020 0 1 {name=l_MXQ2p_d sig_type=std_logic lab=qpx}
C {lab_pin.sym} 1220 1990 0 0 {name=l_MXQ2p_g sig_type=std_logic lab=qnx}
C {lab_pin.sym} 1260 1960 0 1 {name=l_MXQ2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1990 0 1 {name=l_MXQ2p_b sig_type=std_logic lab=vdd}
C {iopin.sym} -200 -30 0 0 {name=p_en lab=en}
C {iopin.sym} -200 -60 0 0 {name=p_ib lab=ib}
