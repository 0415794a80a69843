v {xschem version=3.4.5 file_version=1.2}

G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cc_p model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=if_p}
C {lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=x_p}
T {Cc 0.12 pF: commutation loss on the tank grows with Cc, 0.12 pF keeps it near 4 kohm per node} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=Cc_n model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 0 170 0 0 {name=l5 sig_type=std_logic lab=if_n}
C {lab_pin.sym} 0 230 0 0 {name=l6 sig_type=std_logic lab=x_n}
T {matched to Cc_p} 20 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=Rbb_p w=0.5u l=1920u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 0 {name=l17 sig_type=std_logic lab=bb_p}
C {lab_pin.sym} 0 830 0 0 {name=l18 sig_type=std_logic lab=vb}
T {1M: DC for bb, and for x through the switch that is on, with little noise beside the 5 kohm switching source} 20 790 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=Rbb_n w=0.5u l=1920u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 970 0 0 {name=l21 sig_type=std_logic lab=bb_n}
C {lab_pin.sym} 0 1030 0 0 {name=l22 sig_type=std_logic lab=vb}
T {1M: matched to Rbb_p} 20 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M1 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=bb_p}
C {lab_pin.sym} 820 30 0 0 {name=l26 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
T {W 8u: on-resistance well below the switched-cap source, about 30 fF per LO pin} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M2 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 170 0 0 {name=l31 sig_type=std_logic lab=bb_n}
C {lab_pin.sym} 820 230 0 0 {name=l32 sig_type=std_logic lab=x_p}
C {lab_pin.sym} 780 200 0 0 {name=l33 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {quad: four separate instances} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=M3 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 370 0 0 {name=l37 sig_type=std_logic lab=bb_n}
C {lab_pin.sym} 820 430 0 0 {name=l38 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 780 400 0 0 {name=l39 sig_type=std_logic lab=lo_p}
C {lab_pin.sym} 820 400 0 0 {name=l40 sig_type=std_logic lab=vss}
T {quad} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M4 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X as=2.12p ad=1.52p ps=14.12u pd=9.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 570 0 0 {name=l43 sig_type=std_logic lab=bb_p}
C {lab_pin.sym} 820 630 0 0 {name=l44 sig_type=std_logic lab=x_n}
C {lab_pin.sym} 780 600 0 0 {name=l45 sig_type=std_logic lab=lo_n}
C {lab_pin.sym} 820 600 0 0 {name=l46 sig_type=std_logic lab=vss}
T {quad} 840 590 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 40 0 0 {name=p_if_p lab=if_p}
C {iopin.sym} -400 80 0 0 {name=p_if_n lab=if_n}
C {iopin.sym} -400 120 0 0 {name=p_lo_p lab=lo_p}
C {iopin.sym} -400 160 0 0 {name=p_lo_n lab=lo_n}
C {iopin.sym} -400 200 0 0 {name=p_vb lab=vb}
C {iopin.sym} -400 240 0 0 {name=p_bb_p lab=bb_p}
C {iopin.sym} -400 280 0 0 {name=p_bb_n lab=bb_n}
