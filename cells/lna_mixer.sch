v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -560 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -520 0 0 {name=p14 lab=en}
C {devices/iopin.sym} -400 -500 0 0 {name=p3 lab=ib}
C {devices/iopin.sym} -400 -480 0 0 {name=p4 lab=rf_p}
C {devices/iopin.sym} -400 -440 0 0 {name=p5 lab=rf_n}
C {devices/iopin.sym} -400 -400 0 0 {name=p6 lab=s_p}
C {devices/iopin.sym} -400 -360 0 0 {name=p7 lab=s_n}
C {devices/iopin.sym} -400 -320 0 0 {name=p8 lab=t_p}
C {devices/iopin.sym} -400 -280 0 0 {name=p9 lab=t_n}
C {devices/iopin.sym} -400 -240 0 0 {name=p10 lab=lo_p}
C {devices/iopin.sym} -400 -200 0 0 {name=p11 lab=lo_n}
C {devices/iopin.sym} -400 -160 0 0 {name=p12 lab=if_p}
C {devices/iopin.sym} -400 -120 0 0 {name=p13 lab=if_n}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=27.2u l=27.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=rf_p}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=g_p}
T {DC block 1.11 pF, in series with Lg it tunes out the gate wiring and centres the match between the slow and fast corners} -60 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=C2 model=cap_cmim w=27.2u l=27.2u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l3 sig_type=std_logic lab=rf_n}
C {devices/lab_pin.sym} 200 30 0 1 {name=l4 sig_type=std_logic lab=g_n}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R1 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l5 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 400 30 0 1 {name=l6 sig_type=std_logic lab=g_p}
T {gate bias, 20 kohm, large against the gate node impedance} 340 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R2 w=0.5u l=38u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l7 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 600 30 0 1 {name=l8 sig_type=std_logic lab=g_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M1 l=0.13u w=200u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=41.37p ad=38.03p ps=252.16u pd=227.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l9 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 20 330 0 1 {name=l11 sig_type=std_logic lab=s_p}
C {devices/lab_pin.sym} 20 300 0 1 {name=l12 sig_type=std_logic lab=vss}
T {LNA pair, 1.5 mA each at 7.5 uA/um, Cgs resonates with Lg; 72 fingers of 2.78 um, near the replica finger so that the mirror ratio holds, drawn as four interdigitated units} -60 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M2 l=0.13u w=200u ng=72 m=1 model=sg13_lv_nmos spiceprefix=X as=41.37p ad=38.03p ps=252.16u pd=227.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 320 270 0 1 {name=l13 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 280 300 0 0 {name=l14 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 320 330 0 1 {name=l15 sig_type=std_logic lab=s_n}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.02p ad=1.02p ps=6.68u pd=6.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 270 0 1 {name=l17 sig_type=std_logic lab=rep_d}
C {devices/lab_pin.sym} 580 300 0 0 {name=l18 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 620 330 0 1 {name=l19 sig_type=std_logic lab=r_rep}
C {devices/lab_pin.sym} 620 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {replica of one LNA finger, 20 uA, sized for 3.0 mA with the LO running} 540 350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 100 0 0 {name=M8 l=0.13u w=0.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.2176p ad=0.2176p ps=1.96u pd=1.96u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 70 0 1 {name=l21 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 620 130 0 1 {name=l23 sig_type=std_logic lab=rep_d}
C {devices/lab_pin.sym} 620 100 0 1 {name=l24 sig_type=std_logic lab=vss}
T {quad switch at 1/37.5 scale, holds the replica drain at the LNA drain level} 540 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 500 0 0 {name=R3 w=0.5u l=192.1u model=rsil body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 470 0 1 {name=l25 sig_type=std_logic lab=r_rep}
C {devices/lab_pin.sym} 600 530 0 1 {name=l26 sig_type=std_logic lab=vss}
T {75 times the Ls plus Lt series resistance (36 ohm); drawn as two 95.4 um segments in series, whose extra contacts keep 2.60 kohm} 540 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 300 0 0 {name=C3 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l27 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 800 330 0 1 {name=l28 sig_type=std_logic lab=vss}
T {bias decoupling} 740 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C4 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 670 0 1 {name=l29 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 0 730 0 1 {name=l30 sig_type=std_logic lab=t_c}
T {trap Ct 0.94 pF, with Lt 40 nH near 800 MHz, centred between the capacitor corners} -60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 700 0 0 {name=C5 model=cap_cmim w=25u l=25u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 670 0 1 {name=l31 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 200 730 0 1 {name=l32 sig_type=std_logic lab=t_c}
C {sg13g2_pr/rppd.sym} 400 700 0 0 {name=R9 w=0.5u l=1.67u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 670 0 1 {name=l33 sig_type=std_logic lab=t_c}
C {devices/lab_pin.sym} 400 730 0 1 {name=l34 sig_type=std_logic lab=vss}
T {Ct common point, 1 kohm opens the trap in common mode only} 340 750 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=C10 model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l35 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l36 sig_type=std_logic lab=x_n}
T {cross-coupled 0.14 pF, cancels most of Cgd, which lifts the gain and the core's Re Zin near 2 GHz} -60 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 1000 0 0 {name=C11 model=cap_cmim w=9.5u l=9.5u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=l37 sig_type=std_logic lab=g_n}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l38 sig_type=std_logic lab=x_p}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=R8 w=0.5u l=8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 400 970 0 1 {name=l39 sig_type=std_logic lab=g_p}
C {devices/lab_pin.sym} 400 1030 0 1 {name=l40 sig_type=std_logic lab=g_n}
T {differential damping, 4.2 kohm; with the neutralisation it holds the core's Re Zin inside the gate coils above +5 ohm} 340 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M4 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=6.36p ad=4.56p ps=40.24u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l41 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l42 sig_type=std_logic lab=lo_gp}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l43 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l44 sig_type=std_logic lab=vss}
T {quad, four matched switches, 31 uA/um at balance; eight 3 um fingers, drawn as two units each in a common-centroid row} -60 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M5 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=6.36p ad=4.56p ps=40.24u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l45 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l46 sig_type=std_logic lab=lo_gn}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l47 sig_type=std_logic lab=x_p}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=M6 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=6.36p ad=4.56p ps=40.24u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 420 -430 0 1 {name=l49 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l50 sig_type=std_logic lab=lo_gp}
C {devices/lab_pin.sym} 420 -370 0 1 {name=l51 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 420 -400 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M7 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=6.36p ad=4.56p ps=40.24u pd=27.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 620 -430 0 1 {name=l53 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l54 sig_type=std_logic lab=lo_gn}
C {devices/lab_pin.sym} 620 -370 0 1 {name=l55 sig_type=std_logic lab=x_n}
C {devices/lab_pin.sym} 620 -400 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -400 0 0 {name=C6 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -430 0 1 {name=l57 sig_type=std_logic lab=lo_p}
C {devices/lab_pin.sym} 900 -370 0 1 {name=l58 sig_type=std_logic lab=lo_gp}
T {LO coupling 0.5 pF, about six times the gate load} 840 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -400 0 0 {name=C7 model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l59 sig_type=std_logic lab=lo_n}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l60 sig_type=std_logic lab=lo_gn}
C {sg13g2_pr/rppd.sym} 1300 -400 0 0 {name=R4 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -430 0 1 {name=l61 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1300 -370 0 1 {name=l62 sig_type=std_logic lab=lo_gp}
T {quad gate bias, 10 kohm, above the 275 ohm LO source} 1240 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -400 0 0 {name=R5 w=0.5u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -430 0 1 {name=l63 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1500 -370 0 1 {name=l64 sig_type=std_logic lab=lo_gn}
C {sg13g2_pr/rppd.sym} 1300 -150 0 0 {name=R6 w=0.5u l=11.4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -180 0 1 {name=l65 sig_type=std_logic lab=vq_top}
C {devices/lab_pin.sym} 1300 -120 0 1 {name=l66 sig_type=std_logic lab=vq}
T {quad bias at 0.9 vdd, 20 uA, keeps the LNA drain near 0.3 V at 1.08 V} 1240 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -150 0 0 {name=R7 w=0.5u l=104.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -180 0 1 {name=l67 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1500 -120 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1700 -150 0 0 {name=C8 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -180 0 1 {name=l69 sig_type=std_logic lab=vq}
C {devices/lab_pin.sym} 1700 -120 0 1 {name=l70 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 -700 0 0 {name=C9 model=cap_cmim w=27.635u l=27.635u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -730 0 1 {name=l71 sig_type=std_logic lab=if_p}
C {devices/lab_pin.sym} 900 -670 0 1 {name=l72 sig_type=std_logic lab=if_n}
T {IF tank 2.3 pF with the IF coil and 0.2 pF of mixer and wire load per side, 810 MHz; two anti-parallel halves, so each side carries one bottom plate} 840 -650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -700 0 0 {name=C12 model=cap_cmim w=27.635u l=27.635u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -730 0 1 {name=l73 sig_type=std_logic lab=if_n}
C {devices/lab_pin.sym} 1100 -670 0 1 {name=l74 sig_type=std_logic lab=if_p}
C {sg13g2_pr/cap_cmim.sym} 600 1000 0 0 {name=C13 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 970 0 1 {name=l75 sig_type=std_logic lab=t_p}
C {devices/lab_pin.sym} 600 1030 0 1 {name=l76 sig_type=std_logic lab=s_p}
T {0.05 pF across the source coil raises its reactance at the band by about 7%, which restores the real part of the match that the neutralisation takes} 540 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 1000 0 0 {name=C14 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 970 0 1 {name=l77 sig_type=std_logic lab=t_n}
C {devices/lab_pin.sym} 800 1030 0 1 {name=l78 sig_type=std_logic lab=s_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -300 0 0 {name=M10 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1320 -330 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l80 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1320 -270 0 1 {name=l81 sig_type=std_logic lab=vq_top}
C {devices/lab_pin.sym} 1320 -300 0 1 {name=l82 sig_type=std_logic lab=vdd}
T {opens the quad's gate divider in power-down; 6 um drops 7 mV of its 20 uA at tt} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 820 70 0 1 {name=l83 sig_type=std_logic lab=ib}
C {devices/lab_pin.sym} 780 100 0 0 {name=l84 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 820 130 0 1 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 100 0 1 {name=l86 sig_type=std_logic lab=vss}
T {pulls ib and through R1 and R2 both LNA gates to vss in power-down; it leaks under 1 nA of the 20 uA when on} 740 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 70 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 980 100 0 0 {name=l88 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 130 0 1 {name=l89 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 1020 100 0 1 {name=l90 sig_type=std_logic lab=vdd}
T {en inverter, 1 um devices; it drives two switch gates} 940 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {devices/lab_pin.sym} 1020 220 0 1 {name=l91 sig_type=std_logic lab=en_b}
C {devices/lab_pin.sym} 980 250 0 0 {name=l92 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l93 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l94 sig_type=std_logic lab=vss}
