v {xschem version=3.4.5 file_version=1.2}

G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mrep l=0.55u w=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=3.4p ad=3.4p ps=20.68u pd=20.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {replica: one of the 52 amplifier fingers, 10 uA sets 520 uA per side} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=Mp l=0.55u w=520u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X as=101.8p ad=98.8p ps=560.36u pd=539.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 230 0 0 {name=l7 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 170 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 20 200 0 0 {name=l10 sig_type=std_logic lab=vdd}
T {520u at 520 uA, the 1 uA/um of the 350 uA pair: 1.5 times its gm against the baseband noise. L 0.55u for the intercept, which the output conductance's curvature sets: 0.30 V per tone at the input at 0.4u, 0.52 V at 0.55u (ss_hot) for 1.1 dB of gain; 0.6u sits on a null of the third-order term that moves with the corner} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mn l=0.55u w=520u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X as=101.8p ad=98.8p ps=560.36u pd=539.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 430 0 0 {name=l13 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 20 370 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vdd}
T {matched to Mp, separate instance} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=Rd_p w=2u l=7.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 0 {name=l19 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 800 30 0 0 {name=l20 sig_type=std_logic lab=vss}
T {1.1k: with the outside 10k, out near 0.52 V, leaves Vsd for linearity at 1.08 V} 820 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 200 0 0 {name=Rd_n w=2u l=7.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 0 {name=l23 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 800 230 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matched to Rd_p} 820 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 400 0 0 {name=Rb_p w=0.5u l=3072u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 370 0 0 {name=l27 sig_type=std_logic lab=ib}
C {lab_pin.sym} 800 430 0 0 {name=l28 sig_type=std_logic lab=g_p}
T {1.6M: its noise current into the 5 kohm switching source stays small, 400k gave a quarter of the baseband noise; corner near 10 kHz} 820 390 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 600 0 0 {name=Rb_n w=0.5u l=3072u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 570 0 0 {name=l31 sig_type=std_logic lab=ib}
C {lab_pin.sym} 800 630 0 0 {name=l32 sig_type=std_logic lab=g_n}
T {matched to Rb_p} 820 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 0 0 0 {name=Cin_p model=cap_cmim w=54.8u l=54.8u m=2 spiceprefix=X}
C {lab_pin.sym} 1400 -30 0 0 {name=l35 sig_type=std_logic lab=in_p}
C {lab_pin.sym} 1400 30 0 0 {name=l36 sig_type=std_logic lab=g_p}
T {9 pF: about 1.3 dB loss against the 1.5 pF gate; Rb Cin of 14 us is the bias corner, which the startup bench checks} 1420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=Cin_n model=cap_cmim w=54.8u l=54.8u m=2 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l39 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1400 230 0 0 {name=l40 sig_type=std_logic lab=g_n}
T {matched to Cin_p} 1420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=Cdec model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l43 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1400 430 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {1 pF: holds the replica gate against supply steps} 1420 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cw_g_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l47 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 2000 30 0 0 {name=l48 sig_type=std_logic lab=vss}
T {wire load estimate} 2020 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=Cw_g_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 170 0 0 {name=l51 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 2000 230 0 0 {name=l52 sig_type=std_logic lab=vss}
T {wire load estimate} 2020 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=Cw_out_p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 370 0 0 {name=l55 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 2000 430 0 0 {name=l56 sig_type=std_logic lab=vss}
T {wire load estimate} 2020 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 600 0 0 {name=Cw_out_n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 570 0 0 {name=l59 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 2000 630 0 0 {name=l60 sig_type=std_logic lab=vss}
T {wire load estimate} 2020 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 800 0 0 {name=Cw_ib model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2000 770 0 0 {name=l63 sig_type=std_logic lab=ib}
C {lab_pin.sym} 2000 830 0 0 {name=l64 sig_type=std_logic lab=vss}
T {wire load estimate} 2020 790 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 80 0 0 {name=p_ib lab=ib}
C {iopin.sym} -400 120 0 0 {name=p_in_p lab=in_p}
C {iopin.sym} -400 160 0 0 {name=p_in_n lab=in_n}
C {iopin.sym} -400 200 0 0 {name=p_out_p lab=out_p}
C {iopin.sym} -400 240 0 0 {name=p_out_n lab=out_n}
C {iopin.sym} -400 -40 0 0 {name=p_en lab=en}
