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
T {gate bias replicas hold the input devices at 1 uA/um, just below threshold} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1 w=0.5e-6 l=500e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -30 0 0 {name=l_R1_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 200 30 0 0 {name=l_R1_m sig_type=std_logic lab=vbn}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 0 0 0 {name=M1 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 -30 0 1 {name=l_M1_d sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 0 0 0 {name=l_M1_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 360 30 0 1 {name=l_M1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 0 0 1 {name=l_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 0 0 0 {name=M11 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 -30 0 1 {name=l_M11_d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 460 0 0 0 {name=l_M11_g sig_type=std_logic lab=vbn}
C {lab_pin.sym} 500 30 0 1 {name=l_M11_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 0 0 1 {name=l_M11_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 30 0 1 {name=l_M2_d sig_type=std_logic lab=vbp}
C {lab_pin.sym} 600 0 0 0 {name=l_M2_g sig_type=std_logic lab=vbp}
C {lab_pin.sym} 640 -30 0 1 {name=l_M2_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l_M2_b sig_type=std_logic lab=vdd}
T {clock DC blocks, about 6 times the gate capacitance} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 0 0 0 {name=C1 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1100 -30 0 0 {name=l_C1_p sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1100 30 0 0 {name=l_C1_m sig_type=std_logic lab=gpn}
C {sg13g2_pr/cap_cmim.sym} 1240 0 0 0 {name=C2 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1240 -30 0 0 {name=l_C2_p sig_type=std_logic lab=clk_p}
C {lab_pin.sym} 1240 30 0 0 {name=l_C2_m sig_type=std_logic lab=gpp}
C {sg13g2_pr/cap_cmim.sym} 1380 0 0 0 {name=C3 model=cap_cmim w=8e-6 l=8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1380 -30 0 0 {name=l_C3_p sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1380 30 0 0 {name=l_C3_m sig_type=std_logic lab=gnn}
C {sg13g2_pr/cap_cmim.sym} 1520 0 0 0 {name=C4 model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l_C4_p sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1520 30 0 0 {name=l_C4_m sig_type=std_logic lab=gnp}
T {gate bias feeds 50 k, 30 MHz corner with the DC blocks} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R2 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l_R2_p sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2000 30 0 0 {name=l_R2_m sig_type=std_logic lab=gpn}
C {sg13g2_pr/rppd.sym} 2140 0 0 0 {name=R3 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -30 0 0 {name=l_R3_p sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2140 30 0 0 {name=l_R3_m sig_type=std_logic lab=gpp}
C {sg13g2_pr/rppd.sym} 2280 0 0 0 {name=R4 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 -30 0 0 {name=l_R4_p sig_type=std_logic lab=vbn}
C {lab_pin.sym} 2280 30 0 0 {name=l_R4_m sig_type=std_logic lab=gnn}
C {sg13g2_pr/rppd.sym} 2420 0 0 0 {name=R5 w=0.5e-6 l=97e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2420 -30 0 0 {name=l_R5_p sig_type=std_logic lab=vbp}
C {lab_pin.sym} 2420 30 0 0 {name=l_R5_m sig_type=std_logic lab=gnp}
T {class-B input devices, each turned on by one half of the clock swing} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 330 0 0 {name=M3 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 300 0 1 {name=l_M3_d sig_type=std_logic lab=ap}
C {lab_pin.sym} 180 330 0 0 {name=l_M3_g sig_type=std_logic lab=gpn}
C {lab_pin.sym} 220 360 0 1 {name=l_M3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 330 0 1 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 330 0 0 {name=M4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 360 0 1 {name=l_M4_d sig_type=std_logic lab=ap}
C {lab_pin.sym} 320 330 0 0 {name=l_M4_g sig_type=std_logic lab=gpp}
C {lab_pin.sym} 360 300 0 1 {name=l_M4_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 330 0 1 {name=l_M4_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 330 0 0 {name=M5 l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 300 0 1 {name=l_M5_d sig_type=std_logic lab=an}
C {lab_pin.sym} 460 330 0 0 {name=l_M5_g sig_type=std_logic lab=gnn}
C {lab_pin.sym} 500 360 0 1 {name=l_M5_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 330 0 1 {name=l_M5_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 330 0 0 {name=M6 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=1.14p ps=13.36u pd=6.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 360 0 1 {name=l_M6_d sig_type=std_logic lab=an}
C {lab_pin.sym} 600 330 0 0 {name=l_M6_g sig_type=std_logic lab=gnp}
C {lab_pin.sym} 640 300 0 1 {name=l_M6_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 330 0 1 {name=l_M6_b sig_type=std_logic lab=vdd}
T {keeper holds the rest state and sets the hysteresis, weak against the input devices} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 330 0 0 {name=M7 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 300 0 1 {name=l_M7_d sig_type=std_logic lab=ap}
C {lab_pin.sym} 1080 330 0 0 {name=l_M7_g sig_type=std_logic lab=an}
C {lab_pin.sym} 1120 360 0 1 {name=l_M7_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 330 0 1 {name=l_M7_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 330 0 0 {name=M8 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 360 0 1 {name=l_M8_d sig_type=std_logic lab=ap}
C {lab_pin.sym} 1220 330 0 0 {name=l_M8_g sig_type=std_logic lab=an}
C {lab_pin.sym} 1260 300 0 1 {name=l_M8_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 330 0 1 {name=l_M8_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 330 0 0 {name=M9 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 300 0 1 {name=l_M9_d sig_type=std_logic lab=an}
C {lab_pin.sym} 1360 330 0 0 {name=l_M9_g sig_type=std_logic lab=ap}
C {lab_pin.sym} 1400 360 0 1 {name=l_M9_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 330 0 1 {name=l_M9_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 330 0 0 {name=M10 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 360 0 1 {name=l_M10_d sig_type=std_logic lab=an}
C {lab_pin.sym} 1500 330 0 0 {name=l_M10_g sig_type=std_logic lab=ap}
C {lab_pin.sym} 1540 300 0 1 {name=l_M10_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 330 0 1 {name=l_M10_b sig_type=std_logic lab=vdd}
T {clock drivers, two stages per phase, minimum length} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 330 0 0 {name=MA1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 300 0 1 {name=l_MA1n_d sig_type=std_logic lab=ckx}
C {lab_pin.sym} 1980 330 0 0 {name=l_MA1n_g sig_type=std_logic lab=ap}
C {lab_pin.sym} 2020 360 0 1 {name=l_MA1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l_MA1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 330 0 0 {name=MA1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 360 0 1 {name=l_MA1p_d sig_type=std_logic lab=ckx}
C {lab_pin.sym} 2120 330 0 0 {name=l_MA1p_g sig_type=std_logic lab=ap}
C {lab_pin.sym} 2160 300 0 1 {name=l_MA1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 330 0 1 {name=l_MA1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 330 0 0 {name=MA2n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 300 0 1 {name=l_MA2n_d sig_type=std_logic lab=ck}
C {lab_pin.sym} 2260 330 0 0 {name=l_MA2n_g sig_type=std_logic lab=ckx}
C {lab_pin.sym} 2300 360 0 1 {name=l_MA2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2300 330 0 1 {name=l_MA2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2420 330 0 0 {name=MA2p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2440 360 0 1 {name=l_MA2p_d sig_type=std_logic lab=ck}
C {lab_pin.sym} 2400 330 0 0 {name=l_MA2p_g sig_type=std_logic lab=ckx}
C {lab_pin.sym} 2440 300 0 1 {name=l_MA2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 330 0 1 {name=l_MA2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 330 0 0 {name=MB1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 300 0 1 {name=l_MB1n_d sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 2540 330 0 0 {name=l_MB1n_g sig_type=std_logic lab=an}
C {lab_pin.sym} 2580 360 0 1 {name=l_MB1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 330 0 1 {name=l_MB1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 330 0 0 {name=MB1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 360 0 1 {name=l_MB1p_d sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 2680 330 0 0 {name=l_MB1p_g sig_type=std_logic lab=an}
C {lab_pin.sym} 2720 300 0 1 {name=l_MB1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 330 0 1 {name=l_MB1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 460 0 0 {name=MB2n l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.272p ad=0.272p ps=2.28u pd=2.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 430 0 1 {name=l_MB2n_d sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1980 460 0 0 {name=l_MB2n_g sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 2020 490 0 1 {name=l_MB2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 460 0 1 {name=l_MB2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 460 0 0 {name=MB2p l=0.13u w=1.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.544p ad=0.544p ps=3.88u pd=3.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 490 0 1 {name=l_MB2p_d sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2120 460 0 0 {name=l_MB2p_g sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 2160 430 0 1 {name=l_MB2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2160 460 0 1 {name=l_MB2p_b sig_type=std_logic lab=vdd}
T {cross-coupled pair pulls the two clock phases to cross together} 160 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 790 0 0 {name=MC1n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 760 0 1 {name=l_MC1n_d sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 180 790 0 0 {name=l_MC1n_g sig_type=std_logic lab=ckx}
C {lab_pin.sym} 220 820 0 1 {name=l_MC1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 790 0 1 {name=l_MC1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 790 0 0 {name=MC1p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 820 0 1 {name=l_MC1p_d sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 320 790 0 0 {name=l_MC1p_g sig_type=std_logic lab=ckx}
C {lab_pin.sym} 360 760 0 1 {name=l_MC1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 790 0 1 {name=l_MC1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 790 0 0 {name=MC2n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 760 0 1 {name=l_MC2n_d sig_type=std_logic lab=ckx}
C {lab_pin.sym} 460 790 0 0 {name=l_MC2n_g sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 500 820 0 1 {name=l_MC2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 790 0 1 {name=l_MC2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 790 0 0 {name=MC2p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 820 0 1 {name=l_MC2p_d sig_type=std_logic lab=ckx}
C {lab_pin.sym} 600 790 0 0 {name=l_MC2p_g sig_type=std_logic lab=ckbx}
C {lab_pin.sym} 640 760 0 1 {name=l_MC2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 640 790 0 1 {name=l_MC2p_b sig_type=std_logic lab=vdd}
T {master latch, transparent while ck is high} 1060 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 790 0 0 {name=MIpa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 820 0 1 {name=l_MIpa_d sig_type=std_logic lab=MI_x}
C {lab_pin.sym} 1080 790 0 0 {name=l_MIpa_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 760 0 1 {name=l_MIpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 790 0 1 {name=l_MIpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 790 0 0 {name=MIpc l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 820 0 1 {name=l_MIpc_d sig_type=std_logic lab=mb}
C {lab_pin.sym} 1220 790 0 0 {name=l_MIpc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1260 760 0 1 {name=l_MIpc_s sig_type=std_logic lab=MI_x}
C {lab_pin.sym} 1260 790 0 1 {name=l_MIpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 790 0 0 {name=MInc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 760 0 1 {name=l_MInc_d sig_type=std_logic lab=mb}
C {lab_pin.sym} 1360 790 0 0 {name=l_MInc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 1400 820 0 1 {name=l_MInc_s sig_type=std_logic lab=MI_y}
C {lab_pin.sym} 1400 790 0 1 {name=l_MInc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 790 0 0 {name=MIna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 760 0 1 {name=l_MIna_d sig_type=std_logic lab=MI_y}
C {lab_pin.sym} 1500 790 0 0 {name=l_MIna_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 1540 820 0 1 {name=l_MIna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 790 0 1 {name=l_MIna_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 790 0 0 {name=MJn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 760 0 1 {name=l_MJn_d sig_type=std_logic lab=m}
C {lab_pin.sym} 1640 790 0 0 {name=l_MJn_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1680 820 0 1 {name=l_MJn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 790 0 1 {name=l_MJn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 790 0 0 {name=MJp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 820 0 1 {name=l_MJp_d sig_type=std_logic lab=m}
C {lab_pin.sym} 1780 790 0 0 {name=l_MJp_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1820 760 0 1 {name=l_MJp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 790 0 1 {name=l_MJp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 920 0 0 {name=MKpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 950 0 1 {name=l_MKpa_d sig_type=std_logic lab=MK_x}
C {lab_pin.sym} 1080 920 0 0 {name=l_MKpa_g sig_type=std_logic lab=m}
C {lab_pin.sym} 1120 890 0 1 {name=l_MKpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 920 0 1 {name=l_MKpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 920 0 0 {name=MKpc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 950 0 1 {name=l_MKpc_d sig_type=std_logic lab=mb}
C {lab_pin.sym} 1220 920 0 0 {name=l_MKpc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 1260 890 0 1 {name=l_MKpc_s sig_type=std_logic lab=MK_x}
C {lab_pin.sym} 1260 920 0 1 {name=l_MKpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 920 0 0 {name=MKnc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 890 0 1 {name=l_MKnc_d sig_type=std_logic lab=mb}
C {lab_pin.sym} 1360 920 0 0 {name=l_MKnc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 1400 950 0 1 {name=l_MKnc_s sig_type=std_logic lab=MK_y}
C {lab_pin.sym} 1400 920 0 1 {name=l_MKnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 920 0 0 {name=MKna l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 890 0 1 {name=l_MKna_d sig_type=std_logic lab=MK_y}
C {lab_pin.sym} 1500 920 0 0 {name=l_MKna_g sig_type=std_logic lab=m}
C {lab_pin.sym} 1540 950 0 1 {name=l_MKna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1540 920 0 1 {name=l_MKna_b sig_type=std_logic lab=vss}
T {slave latch, transparent while ck is low} 1960 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 790 0 0 {name=MSpa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 820 0 1 {name=l_MSpa_d sig_type=std_logic lab=MS_x}
C {lab_pin.sym} 1980 790 0 0 {name=l_MSpa_g sig_type=std_logic lab=m}
C {lab_pin.sym} 2020 760 0 1 {name=l_MSpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 790 0 1 {name=l_MSpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 790 0 0 {name=MSpc l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 820 0 1 {name=l_MSpc_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 790 0 0 {name=l_MSpc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 2160 760 0 1 {name=l_MSpc_s sig_type=std_logic lab=MS_x}
C {lab_pin.sym} 2160 790 0 1 {name=l_MSpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 790 0 0 {name=MSnc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 760 0 1 {name=l_MSnc_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 2260 790 0 0 {name=l_MSnc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2300 820 0 1 {name=l_MSnc_s sig_type=std_logic lab=MS_y}
C {lab_pin.sym} 2300 790 0 1 {name=l_MSnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 790 0 0 {name=MSna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2440 760 0 1 {name=l_MSna_d sig_type=std_logic lab=MS_y}
C {lab_pin.sym} 2400 790 0 0 {name=l_MSna_g sig_type=std_logic lab=m}
C {lab_pin.sym} 2440 820 0 1 {name=l_MSna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 790 0 1 {name=l_MSna_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 790 0 0 {name=MTn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2580 760 0 1 {name=l_MTn_d sig_type=std_logic lab=s}
C {lab_pin.sym} 2540 790 0 0 {name=l_MTn_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 2580 820 0 1 {name=l_MTn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2580 790 0 1 {name=l_MTn_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 790 0 0 {name=MTp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 820 0 1 {name=l_MTp_d sig_type=std_logic lab=s}
C {lab_pin.sym} 2680 790 0 0 {name=l_MTp_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 2720 760 0 1 {name=l_MTp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2720 790 0 1 {name=l_MTp_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 920 0 0 {name=MUpa l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 950 0 1 {name=l_MUpa_d sig_type=std_logic lab=MU_x}
C {lab_pin.sym} 1980 920 0 0 {name=l_MUpa_g sig_type=std_logic lab=s}
C {lab_pin.sym} 2020 890 0 1 {name=l_MUpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2020 920 0 1 {name=l_MUpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 920 0 0 {name=MUpc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 950 0 1 {name=l_MUpc_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 2120 920 0 0 {name=l_MUpc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2160 890 0 1 {name=l_MUpc_s sig_type=std_logic lab=MU_x}
C {lab_pin.sym} 2160 920 0 1 {name=l_MUpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 920 0 0 {name=MUnc l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2300 890 0 1 {name=l_MUnc_d sig_type=std_logic lab=sb}
C {lab_pin.sym} 2260 920 0 0 {name=l_MUnc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 2300 950 0 1 {name=l_MUnc_s sig_type=std_logic lab=MU_y}
C {lab_pin.sym} 2300 920 0 1 {name=l_MUnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 920 0 0 {name=MUna l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2440 890 0 1 {name=l_MUna_d sig_type=std_logic lab=MU_y}
C {lab_pin.sym} 2400 920 0 0 {name=l_MUna_g sig_type=std_logic lab=s}
C {lab_pin.sym} 2440 950 0 1 {name=l_MUna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2440 920 0 1 {name=l_MUna_b sig_type=std_logic lab=vss}
T {dummy clocked inverters give mb and s the load that the other latch puts on sb and m} 160 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1250 0 0 {name=MVpa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1280 0 1 {name=l_MVpa_d sig_type=std_logic lab=MV_x}
C {lab_pin.sym} 180 1250 0 0 {name=l_MVpa_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 220 1220 0 1 {name=l_MVpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1250 0 1 {name=l_MVpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 340 1250 0 0 {name=MVpc l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 1280 0 1 {name=l_MVpc_d sig_type=std_logic lab=dmb}
C {lab_pin.sym} 320 1250 0 0 {name=l_MVpc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 360 1220 0 1 {name=l_MVpc_s sig_type=std_logic lab=MV_x}
C {lab_pin.sym} 360 1250 0 1 {name=l_MVpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1250 0 0 {name=MVnc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 500 1220 0 1 {name=l_MVnc_d sig_type=std_logic lab=dmb}
C {lab_pin.sym} 460 1250 0 0 {name=l_MVnc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 500 1280 0 1 {name=l_MVnc_s sig_type=std_logic lab=MV_y}
C {lab_pin.sym} 500 1250 0 1 {name=l_MVnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 1250 0 0 {name=MVna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 640 1220 0 1 {name=l_MVna_d sig_type=std_logic lab=MV_y}
C {lab_pin.sym} 600 1250 0 0 {name=l_MVna_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 640 1280 0 1 {name=l_MVna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 640 1250 0 1 {name=l_MVna_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1250 0 0 {name=MWpa l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 780 1280 0 1 {name=l_MWpa_d sig_type=std_logic lab=MW_x}
C {lab_pin.sym} 740 1250 0 0 {name=l_MWpa_g sig_type=std_logic lab=s}
C {lab_pin.sym} 780 1220 0 1 {name=l_MWpa_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1250 0 1 {name=l_MWpa_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1250 0 0 {name=MWpc l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.408p ad=0.408p ps=3.08u pd=3.08u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 1280 0 1 {name=l_MWpc_d sig_type=std_logic lab=ds}
C {lab_pin.sym} 880 1250 0 0 {name=l_MWpc_g sig_type=std_logic lab=ckb}
C {lab_pin.sym} 920 1220 0 1 {name=l_MWpc_s sig_type=std_logic lab=MW_x}
C {lab_pin.sym} 920 1250 0 1 {name=l_MWpc_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1380 0 0 {name=MWnc l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 1350 0 1 {name=l_MWnc_d sig_type=std_logic lab=ds}
C {lab_pin.sym} 180 1380 0 0 {name=l_MWnc_g sig_type=std_logic lab=ck}
C {lab_pin.sym} 220 1410 0 1 {name=l_MWnc_s sig_type=std_logic lab=MW_y}
C {lab_pin.sym} 220 1380 0 1 {name=l_MWnc_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 1380 0 0 {name=MWna l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 1350 0 1 {name=l_MWna_d sig_type=std_logic lab=MW_y}
C {lab_pin.sym} 320 1380 0 0 {name=l_MWna_g sig_type=std_logic lab=s}
C {lab_pin.sym} 360 1410 0 1 {name=l_MWna_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 1380 0 1 {name=l_MWna_b sig_type=std_logic lab=vss}
T {output drivers into 60 fF of mixer gates} 1060 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1250 0 0 {name=MP1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1220 0 1 {name=l_MP1n_d sig_type=std_logic lab=ipx}
C {lab_pin.sym} 1080 1250 0 0 {name=l_MP1n_g sig_type=std_logic lab=m}
C {lab_pin.sym} 1120 1280 0 1 {name=l_MP1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1250 0 1 {name=l_MP1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1250 0 0 {name=MP1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1280 0 1 {name=l_MP1p_d sig_type=std_logic lab=ipx}
C {lab_pin.sym} 1220 1250 0 0 {name=l_MP1p_g sig_type=std_logic lab=m}
C {lab_pin.sym} 1260 1220 0 1 {name=l_MP1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1250 0 1 {name=l_MP1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1250 0 0 {name=MP2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 1220 0 1 {name=l_MP2n_d sig_type=std_logic lab=i_p}
C {lab_pin.sym} 1360 1250 0 0 {name=l_MP2n_g sig_type=std_logic lab=ipx}
C {lab_pin.sym} 1400 1280 0 1 {name=l_MP2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1250 0 1 {name=l_MP2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1250 0 0 {name=MP2p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 1280 0 1 {name=l_MP2p_d sig_type=std_logic lab=i_p}
C {lab_pin.sym} 1500 1250 0 0 {name=l_MP2p_g sig_type=std_logic lab=ipx}
C {lab_pin.sym} 1540 1220 0 1 {name=l_MP2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1250 0 1 {name=l_MP2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1250 0 0 {name=MN1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 1220 0 1 {name=l_MN1n_d sig_type=std_logic lab=inx}
C {lab_pin.sym} 1640 1250 0 0 {name=l_MN1n_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1680 1280 0 1 {name=l_MN1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1250 0 1 {name=l_MN1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1250 0 0 {name=MN1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1280 0 1 {name=l_MN1p_d sig_type=std_logic lab=inx}
C {lab_pin.sym} 1780 1250 0 0 {name=l_MN1p_g sig_type=std_logic lab=mb}
C {lab_pin.sym} 1820 1220 0 1 {name=l_MN1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1250 0 1 {name=l_MN1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1380 0 0 {name=MN2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1350 0 1 {name=l_MN2n_d sig_type=std_logic lab=i_n}
C {lab_pin.sym} 1080 1380 0 0 {name=l_MN2n_g sig_type=std_logic lab=inx}
C {lab_pin.sym} 1120 1410 0 1 {name=l_MN2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1380 0 1 {name=l_MN2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1380 0 0 {name=MN2p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1410 0 1 {name=l_MN2p_d sig_type=std_logic lab=i_n}
C {lab_pin.sym} 1220 1380 0 0 {name=l_MN2p_g sig_type=std_logic lab=inx}
C {lab_pin.sym} 1260 1350 0 1 {name=l_MN2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1380 0 1 {name=l_MN2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1380 0 0 {name=MQ1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 1350 0 1 {name=l_MQ1n_d sig_type=std_logic lab=qpx}
C {lab_pin.sym} 1360 1380 0 0 {name=l_MQ1n_g sig_type=std_logic lab=s}
C {lab_pin.sym} 1400 1410 0 1 {name=l_MQ1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1380 0 1 {name=l_MQ1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1380 0 0 {name=MQ1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 1410 0 1 {name=l_MQ1p_d sig_type=std_logic lab=qpx}
C {lab_pin.sym} 1500 1380 0 0 {name=l_MQ1p_g sig_type=std_logic lab=s}
C {lab_pin.sym} 1540 1350 0 1 {name=l_MQ1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1380 0 1 {name=l_MQ1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 1380 0 0 {name=MQ2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1680 1350 0 1 {name=l_MQ2n_d sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1640 1380 0 0 {name=l_MQ2n_g sig_type=std_logic lab=qpx}
C {lab_pin.sym} 1680 1410 0 1 {name=l_MQ2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1680 1380 0 1 {name=l_MQ2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1380 0 0 {name=MQ2p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 1410 0 1 {name=l_MQ2p_d sig_type=std_logic lab=q_p}
C {lab_pin.sym} 1780 1380 0 0 {name=l_MQ2p_g sig_type=std_logic lab=qpx}
C {lab_pin.sym} 1820 1350 0 1 {name=l_MQ2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 1380 0 1 {name=l_MQ2p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1510 0 0 {name=MR1n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 1480 0 1 {name=l_MR1n_d sig_type=std_logic lab=qnx}
C {lab_pin.sym} 1080 1510 0 0 {name=l_MR1n_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 1120 1540 0 1 {name=l_MR1n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 1510 0 1 {name=l_MR1n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 1510 0 0 {name=MR1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 1540 0 1 {name=l_MR1p_d sig_type=std_logic lab=qnx}
C {lab_pin.sym} 1220 1510 0 0 {name=l_MR1p_g sig_type=std_logic lab=sb}
C {lab_pin.sym} 1260 1480 0 1 {name=l_MR1p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1260 1510 0 1 {name=l_MR1p_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1510 0 0 {name=MR2n l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.51p ad=0.51p ps=3.68u pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1400 1480 0 1 {name=l_MR2n_d sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1360 1510 0 0 {name=l_MR2n_g sig_type=std_logic lab=qnx}
C {lab_pin.sym} 1400 1540 0 1 {name=l_MR2n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 1510 0 1 {name=l_MR2n_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1510 0 0 {name=MR2p l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=1.02p ad=0.57p ps=7.36u pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1540 1540 0 1 {name=l_MR2p_d sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1500 1510 0 0 {name=l_MR2p_g sig_type=std_logic lab=qnx}
C {lab_pin.sym} 1540 1480 0 1 {name=l_MR2p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1540 1510 0 1 {name=l_MR2p_b sig_type=std_logic lab=vdd}
T {clock and output wiring} 1960 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 1250 0 0 {name=C14 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2000 1220 0 0 {name=l_C14_p sig_type=std_logic lab=ck}
C {lab_pin.sym} 2000 1280 0 0 {name=l_C14_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2140 1250 0 0 {name=C15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2140 1220 0 0 {name=l_C15_p sig_type=std_logic lab=ckb}
C {lab_pin.sym} 2140 1280 0 0 {name=l_C15_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2280 1250 0 0 {name=C16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2280 1220 0 0 {name=l_C16_p sig_type=std_logic lab=i_p}
C {lab_pin.sym} 2280 1280 0 0 {name=l_C16_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2420 1250 0 0 {name=C17 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2420 1220 0 0 {name=l_C17_p sig_type=std_logic lab=i_n}
C {lab_pin.sym} 2420 1280 0 0 {name=l_C17_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2560 1250 0 0 {name=C18 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2560 1220 0 0 {name=l_C18_p sig_type=std_logic lab=q_p}
C {lab_pin.sym} 2560 1280 0 0 {name=l_C18_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1250 0 0 {name=C19 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2700 1220 0 0 {name=l_C19_p sig_type=std_logic lab=q_n}
C {lab_pin.sym} 2700 1280 0 0 {name=l_C19_m sig_type=std_logic lab=vss}
