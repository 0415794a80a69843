v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -30 0 0 {name=p_en lab=en}
C {iopin.sym} -200 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -200 30 0 0 {name=p_vss lab=vss}
C {iopin.sym} -200 60 0 0 {name=p_ib lab=ib}
C {iopin.sym} -200 90 0 0 {name=p_lo_in_p lab=lo_in_p}
C {iopin.sym} -200 120 0 0 {name=p_lo_in_n lab=lo_in_n}
C {iopin.sym} -200 150 0 0 {name=p_lo_p lab=lo_p}
C {iopin.sym} -200 180 0 0 {name=p_lo_n lab=lo_n}
T {input DC blocks 0.38 pF, 5% loss into the pair gates and their power-down switches} 160 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 -30 0 0 {name=l_C1_p sig_type=std_logic lab=lo_in_p}
C {lab_pin.sym} 200 30 0 0 {name=l_C1_m sig_type=std_logic lab=gp}
C {sg13g2_pr/cap_cmim.sym} 340 0 0 0 {name=C2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 340 -30 0 0 {name=l_C2_p sig_type=std_logic lab=lo_in_n}
C {lab_pin.sym} 340 30 0 0 {name=l_C2_m sig_type=std_logic lab=gn}
T {gate bias 5 k per side, 65 MHz corner with the DC blocks} 1060 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 0 0 0 {name=R3 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -30 0 0 {name=l_R3_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1100 30 0 0 {name=l_R3_m sig_type=std_logic lab=gp}
C {sg13g2_pr/rppd.sym} 1240 0 0 0 {name=R4 w=0.5e-6 l=9.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 -30 0 0 {name=l_R4_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 1240 30 0 0 {name=l_R4_m sig_type=std_logic lab=gn}
T {common mode 0.80 vdd, 15 uA: a higher one lifts the tail and its current at 1.08 V, and this one keeps the gate peaks at 1.35 V at ff_cold} 1960 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 -30 0 1 {name=l_M7_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1980 0 0 0 {name=l_M7_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 30 0 1 {name=l_M7_s sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2020 0 0 1 {name=l_M7_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/rppd.sym} 2140 0 0 0 {name=R5 w=0.5e-6 l=31e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2140 -30 0 0 {name=l_R5_p sig_type=std_logic lab=vtop}
C {lab_pin.sym} 2140 30 0 0 {name=l_R5_m sig_type=std_logic lab=vcm}
C {sg13g2_pr/rppd.sym} 2280 0 0 0 {name=R6 w=0.5e-6 l=123e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 -30 0 0 {name=l_R6_p sig_type=std_logic lab=vcm}
C {lab_pin.sym} 2280 30 0 0 {name=l_R6_m sig_type=std_logic lab=vss}
T {M7 opens the divider in power-down, 0.2 kohm against 80 kohm} 2000 60 0 0 0.2 0.2 {}
T {pair 20 um, 50 uA/um at balance; wider lifts the tail at 1.08 V but adds drain capacitance to the edge} 160 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 330 0 0 {name=M1 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 300 0 1 {name=l_M1_t sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 180 330 0 0 {name=l_M1_g sig_type=std_logic lab=gp}
C {lab_pin.sym} 220 360 0 1 {name=l_M1_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 330 0 1 {name=l_M1_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 330 0 0 {name=M2 l=0.13u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X as=4.4p ad=3.8p ps=28.4u pd=23.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 300 0 1 {name=l_M2_t sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 320 330 0 0 {name=l_M2_g sig_type=std_logic lab=gn}
C {lab_pin.sym} 360 360 0 1 {name=l_M2_s sig_type=std_logic lab=tail}
C {lab_pin.sym} 360 330 0 1 {name=l_M2_b sig_type=std_logic lab=vss}
T {loads 326 ohm, 0.6 V per side at tt: the quad's conversion gain at ss_hot needs 0.58 V there (nf), and ss_cold keeps 0.57 V with 15% less tail current; rppd for a flat tempco} 1060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 330 0 0 {name=R1 w=4e-6 l=4.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 300 0 0 {name=l_R1_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1100 360 0 0 {name=l_R1_m sig_type=std_logic lab=lo_n}
C {sg13g2_pr/rppd.sym} 1240 330 0 0 {name=R2 w=4e-6 l=4.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1240 300 0 0 {name=l_R2_p sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1240 360 0 0 {name=l_R2_m sig_type=std_logic lab=lo_p}
T {tail mirror 1:95 from the 20 uA reference, 1.93 mA at tt; 5 uA/um keeps it saturated with the tail at 0.2 V, L 0.5 um for output resistance} 1960 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 330 0 0 {name=M3 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 300 0 1 {name=l_M3_t sig_type=std_logic lab=ib}
C {lab_pin.sym} 1980 330 0 0 {name=l_M3_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 2020 360 0 1 {name=l_M3_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 330 0 1 {name=l_M3_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 330 0 0 {name=M4 l=0.5u w=380u ng=76 m=1 model=sg13_lv_nmos spiceprefix=X as=73.7p ad=72.2p ps=419.5u pd=408.9u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2160 300 0 1 {name=l_M4_t sig_type=std_logic lab=tail}
C {lab_pin.sym} 2120 330 0 0 {name=l_M4_g sig_type=std_logic lab=ib}
C {lab_pin.sym} 2160 360 0 1 {name=l_M4_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2160 330 0 1 {name=l_M4_b sig_type=std_logic lab=vss}
T {enable: one inverter of its own, minimum size} 1060 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 660 0 0 {name=M5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.204p ad=0.204p ps=1.88u pd=1.88u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1120 630 0 1 {name=l_M5_t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 660 0 0 {name=l_M5_g sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 690 0 1 {name=l_M5_s sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 660 0 1 {name=l_M5_b sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 660 0 0 {name=M6 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.102p ad=0.102p ps=1.28u pd=1.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1260 630 0 1 {name=l_M6_t sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 660 0 0 {name=l_M6_g sig_type=std_logic lab=en}
C {lab_pin.sym} 1260 690 0 1 {name=l_M6_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 1260 660 0 1 {name=l_M6_b sig_type=std_logic lab=vss}
T {power-down pulls ib to vss, so the tail is off whatever the bias cell leaves on ib} 1960 570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 660 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2020 630 0 1 {name=l_M8_t sig_type=std_logic lab=ib}
C {lab_pin.sym} 1980 660 0 0 {name=l_M8_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 2020 690 0 1 {name=l_M8_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 660 0 1 {name=l_M8_b sig_type=std_logic lab=vss}
T {power-down holds the pair gates at vss through 25 ohm, so the running LO leaves 0.1 V spikes there instead of 0.3 V pulses that charge the tail through the pair (2.5 uA of M4 leakage at ff_cold, 85 C)} 160 810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M9 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 220 870 0 1 {name=l_M9_t sig_type=std_logic lab=gp}
C {lab_pin.sym} 180 900 0 0 {name=l_M9_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 220 930 0 1 {name=l_M9_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l_M9_b sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 900 0 0 {name=M10 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 360 870 0 1 {name=l_M10_t sig_type=std_logic lab=gn}
C {lab_pin.sym} 320 900 0 0 {name=l_M10_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 360 930 0 1 {name=l_M10_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 900 0 1 {name=l_M10_b sig_type=std_logic lab=vss}
