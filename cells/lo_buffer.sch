v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p2 lab=vss}
C {iopin.sym} -200 60 0 0 {name=p3 lab=ib}
C {iopin.sym} -200 90 0 0 {name=p4 lab=lo_in_p}
C {iopin.sym} -200 120 0 0 {name=p5 lab=lo_in_n}
C {iopin.sym} -200 150 0 0 {name=p6 lab=lo_p}
C {iopin.sym} -200 180 0 0 {name=p7 lab=lo_n}
T {input DC blocks 0.3 pF, 20% loss into the pair gates} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_C1_p sig_type=std_logic lab=lo_in_p}
C {lab_pin.sym} 200 30 0 0 {name=l_C1_m sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=C2 model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l_C2_p sig_type=std_logic lab=lo_in_n}
C {lab_pin.sym} 340 30 0 0 {name=l_C2_m sig_type=std_logic lab=gn}
T {gate bias 5 k per side, 65 MHz corner with the DC blocks} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R3 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l_R3_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 30 0 0 {name=l_R3_m sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=R4 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l_R4_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1240 30 0 0 {name=l_R4_m sig_type=std_logic lab=gn}
T {common mode 0.69 vdd keeps the tail saturated at 1.08 V, 30 uA} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R5 w=0.5e-6 l=24e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l_R5_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2000 30 0 0 {name=l_R5_m sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 2140 0 0 0 {name=R6 w=0.5e-6 l=53e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -30 0 0 {name=l_R6_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2140 30 0 0 {name=l_R6_m sig_type=std_logic lab=vss}
T {pair fully switched by 1.2 V differential, 85 uA/um at 2.55 mA} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 330 0 0 {name=M1 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=6.6p ad=5.7p ps=40.4u pd=33.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 300 0 1 {name=l_M1_d sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 180 330 0 0 {name=l_M1_g sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 360 0 1 {name=l_M1_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 330 0 1 {name=l_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 330 0 0 {name=M2 l=0.13u w=30u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=6.6p ad=5.7p ps=40.4u pd=33.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 300 0 1 {name=l_M2_d sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 330 0 0 {name=l_M2_g sig_type=std_logic lab=gn}
C {lab_pin.sym} 360 360 0 1 {name=l_M2_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 330 0 1 {name=l_M2_b sig_type=std_logic lab=vss}
T {loads 230 ohm, 0.6 V swing at 2.55 mA (the top of the plan's 0.5 to 0.6 V, since the quad's conversion gain at the low-resistor corners needs it), rppd for a flat tempco} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 330 0 0 {name=R1 w=4e-6 l=3.32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 300 0 0 {name=l_R1_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 360 0 0 {name=l_R1_m sig_type=std_logic lab=lo_n}
C {sg13g2_pr/rppd.sym} 1240 330 0 0 {name=R2 w=4e-6 l=3.32e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 300 0 0 {name=l_R2_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 360 0 0 {name=l_R2_m sig_type=std_logic lab=lo_p}
T {tail mirror 1:118 from the 20 uA reference, for the quad and the divider behind it; L 0.5 um for output resistance} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 330 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 300 0 1 {name=l_M3_d sig_type=std_logic lab=ib}
C {lab_pin.sym} 1980 330 0 0 {name=l_M3_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 2020 360 0 1 {name=l_M3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 330 0 0 {name=M4 l=0.5u w=235.2u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X as=46.16p ad=44.69p ps=263.9u pd=253.4u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 300 0 1 {name=l_M4_d sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 330 0 0 {name=l_M4_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 2160 360 0 1 {name=l_M4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 330 0 1 {name=l_M4_b sig_type=std_logic lab=vss}
T {output wiring to the quad and the divider} 160 570 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 660 0 0 {name=C5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 200 630 0 0 {name=l_C5_p sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 200 690 0 0 {name=l_C5_m sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 340 660 0 0 {name=C6 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 340 630 0 0 {name=l_C6_p sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 340 690 0 0 {name=l_C6_m sig_type=std_logic lab=vss}
C {iopin.sym} -200 -30 0 0 {name=p_en lab=en}
