v {xschem version=3.4.5 file_version=1.2}

G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mrep l=0.55u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=7.6p ad=6.8p ps=45.52u pd=41.36u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 30 0 0 {name=l1 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 -30 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {replica: four of the amplifier's 10 um fingers at 40 uA, 1:13, so 520 uA per side; 40 uA rather than 10 gives the gm that settles the gates within the wake window} 40 -10 0 0 0.2 0.2 {}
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
T {9 pF: about 1.3 dB loss against the 1.5 pF gate; Rb Cin of 14 us is the bias corner, and the wake window precharges both plates so that start-up does not wait for it} 1420 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 200 0 0 {name=Cin_n model=cap_cmim w=54.8u l=54.8u m=2 spiceprefix=X}
C {lab_pin.sym} 1400 170 0 0 {name=l39 sig_type=std_logic lab=in_n}
C {lab_pin.sym} 1400 230 0 0 {name=l40 sig_type=std_logic lab=g_n}
T {matched to Cin_p} 1420 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 400 0 0 {name=Cdec model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l43 sig_type=std_logic lab=ib}
C {lab_pin.sym} 1400 430 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {1 pF: holds the replica gate against supply steps} 1420 390 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 80 0 0 {name=p_ib lab=ib}
C {iopin.sym} -400 120 0 0 {name=p_in_p lab=in_p}
C {iopin.sym} -400 160 0 0 {name=p_in_n lab=in_n}
C {iopin.sym} -400 200 0 0 {name=p_out_p lab=out_p}
C {iopin.sym} -400 240 0 0 {name=p_out_n lab=out_n}
C {iopin.sym} -400 -40 0 0 {name=p_en lab=en}
C {iopin.sym} -400 -80 0 0 {name=p_vb lab=vb}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=Mpd l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1230 0 0 {name=l_mpd_d sig_type=std_logic lab=ib}
C {lab_pin.sym} 20 1170 0 0 {name=l_mpd_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l_mpd_g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1200 0 0 {name=l_mpd_b sig_type=std_logic lab=vdd}
T {holds the replica gate, and through Rb the pair, at vdd in power-down} 40 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=Mie_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1370 0 0 {name=l_mie_n_d sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1430 0 0 {name=l_mie_n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1400 0 0 {name=l_mie_n_g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1400 0 0 {name=l_mie_n_b sig_type=std_logic lab=vss}
T {en inverter, minimum size} 40 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=Mie_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1630 0 0 {name=l_mie_p_d sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1570 0 0 {name=l_mie_p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 1600 0 0 {name=l_mie_p_g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1600 0 0 {name=l_mie_p_b sig_type=std_logic lab=vdd}
T {pMOS twice the nMOS width} 40 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2000 0 0 {name=Mrst l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1970 0 0 {name=l_mrst_d sig_type=std_logic lab=d}
C {lab_pin.sym} 20 2030 0 0 {name=l_mrst_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2000 0 0 {name=l_mrst_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2000 0 0 {name=l_mrst_b sig_type=std_logic lab=vss}
T {empties Cd in power-down, so every wake gets the whole window} 40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=Mna1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1170 0 0 {name=l_mna1_d sig_type=std_logic lab=a}
C {lab_pin.sym} 420 1230 0 0 {name=l_mna1_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1200 0 0 {name=l_mna1_g sig_type=std_logic lab=da}
C {lab_pin.sym} 420 1200 0 0 {name=l_mna1_b sig_type=std_logic lab=vss}
T {window NOR on da: the pull-down ends near 0.2 us} 440 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=Mna2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1370 0 0 {name=l_mna2_d sig_type=std_logic lab=a}
C {lab_pin.sym} 420 1430 0 0 {name=l_mna2_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 1400 0 0 {name=l_mna2_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 1400 0 0 {name=l_mna2_b sig_type=std_logic lab=vss}
T {window NOR, en side} 440 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=Mpa1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1630 0 0 {name=l_mpa1_d sig_type=std_logic lab=ana}
C {lab_pin.sym} 420 1570 0 0 {name=l_mpa1_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 1600 0 0 {name=l_mpa1_g sig_type=std_logic lab=da}
C {lab_pin.sym} 420 1600 0 0 {name=l_mpa1_b sig_type=std_logic lab=vdd}
T {window NOR, series pMOS pair} 440 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1800 0 0 {name=Mpa2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1830 0 0 {name=l_mpa2_d sig_type=std_logic lab=a}
C {lab_pin.sym} 420 1770 0 0 {name=l_mpa2_s sig_type=std_logic lab=ana}
C {lab_pin.sym} 380 1800 0 0 {name=l_mpa2_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 1800 0 0 {name=l_mpa2_b sig_type=std_logic lab=vdd}
T {window NOR, series pMOS pair} 440 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2000 0 0 {name=Mbn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 1970 0 0 {name=l_mbn_d sig_type=std_logic lab=b}
C {lab_pin.sym} 420 2030 0 0 {name=l_mbn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2000 0 0 {name=l_mbn_g sig_type=std_logic lab=d}
C {lab_pin.sym} 420 2000 0 0 {name=l_mbn_b sig_type=std_logic lab=vss}
T {hold inverter on d, trip near 0.55 vdd: the switches open near 1 us} 440 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2200 0 0 {name=Mbp l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 2230 0 0 {name=l_mbp_d sig_type=std_logic lab=b}
C {lab_pin.sym} 420 2170 0 0 {name=l_mbp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2200 0 0 {name=l_mbp_g sig_type=std_logic lab=d}
C {lab_pin.sym} 420 2200 0 0 {name=l_mbp_b sig_type=std_logic lab=vdd}
T {hold inverter, pMOS four times the nMOS} 440 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2400 0 0 {name=Mcn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 2370 0 0 {name=l_mcn_d sig_type=std_logic lab=bx}
C {lab_pin.sym} 420 2430 0 0 {name=l_mcn_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 2400 0 0 {name=l_mcn_g sig_type=std_logic lab=b}
C {lab_pin.sym} 420 2400 0 0 {name=l_mcn_b sig_type=std_logic lab=vss}
T {complement of the hold signal for the pMOS halves} 440 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2600 0 0 {name=Mcp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 2630 0 0 {name=l_mcp_d sig_type=std_logic lab=bx}
C {lab_pin.sym} 420 2570 0 0 {name=l_mcp_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 2600 0 0 {name=l_mcp_g sig_type=std_logic lab=b}
C {lab_pin.sym} 420 2600 0 0 {name=l_mcp_b sig_type=std_logic lab=vdd}
T {complement of the hold signal} 440 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=Msk l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1170 0 0 {name=l_msk_d sig_type=std_logic lab=ib}
C {lab_pin.sym} 820 1230 0 0 {name=l_msk_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l_msk_g sig_type=std_logic lab=a}
C {lab_pin.sym} 820 1200 0 0 {name=l_msk_b sig_type=std_logic lab=vss}
T {sink of about 100 uA while a is high: pulls the gates down from vdd after power-down} 840 1190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1400 0 0 {name=Mtpn l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.7u pd=32.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1370 0 0 {name=l_mtpn_d sig_type=std_logic lab=g_p}
C {lab_pin.sym} 820 1430 0 0 {name=l_mtpn_s sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 1400 0 0 {name=l_mtpn_g sig_type=std_logic lab=b}
C {lab_pin.sym} 820 1400 0 0 {name=l_mtpn_b sig_type=std_logic lab=vss}
T {gate-plate switch to the replica, nMOS half; 16u because at ss_cold the replica level of 0.56 V leaves both halves near threshold} 840 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=Mtpp l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.7u pd=32.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1630 0 0 {name=l_mtpp_d sig_type=std_logic lab=g_p}
C {lab_pin.sym} 820 1570 0 0 {name=l_mtpp_s sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 1600 0 0 {name=l_mtpp_g sig_type=std_logic lab=bx}
C {lab_pin.sym} 820 1600 0 0 {name=l_mtpp_b sig_type=std_logic lab=vdd}
T {gate-plate switch, pMOS half: the gates swing up to vdd} 840 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1800 0 0 {name=Mtnn l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=5.44p ad=5.44p ps=32.7u pd=32.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1770 0 0 {name=l_mtnn_d sig_type=std_logic lab=g_n}
C {lab_pin.sym} 820 1830 0 0 {name=l_mtnn_s sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 1800 0 0 {name=l_mtnn_g sig_type=std_logic lab=b}
C {lab_pin.sym} 820 1800 0 0 {name=l_mtnn_b sig_type=std_logic lab=vss}
T {matched to Mtpn} 840 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2000 0 0 {name=Mtnp l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=5.44p ps=32.7u pd=32.7u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2030 0 0 {name=l_mtnp_d sig_type=std_logic lab=g_n}
C {lab_pin.sym} 820 1970 0 0 {name=l_mtnp_s sig_type=std_logic lab=ib}
C {lab_pin.sym} 780 2000 0 0 {name=l_mtnp_g sig_type=std_logic lab=bx}
C {lab_pin.sym} 820 2000 0 0 {name=l_mtnp_b sig_type=std_logic lab=vdd}
T {matched to Mtpp} 840 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2200 0 0 {name=Mbsp l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2170 0 0 {name=l_mbsp_d sig_type=std_logic lab=in_p}
C {lab_pin.sym} 820 2230 0 0 {name=l_mbsp_s sig_type=std_logic lab=vb}
C {lab_pin.sym} 780 2200 0 0 {name=l_mbsp_g sig_type=std_logic lab=b}
C {lab_pin.sym} 820 2200 0 0 {name=l_mbsp_b sig_type=std_logic lab=vss}
T {input-plate switch to vb, which the bias cell drives from a follower} 840 2190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=Mbsn l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2370 0 0 {name=l_mbsn_d sig_type=std_logic lab=in_n}
C {lab_pin.sym} 820 2430 0 0 {name=l_mbsn_s sig_type=std_logic lab=vb}
C {lab_pin.sym} 780 2400 0 0 {name=l_mbsn_g sig_type=std_logic lab=b}
C {lab_pin.sym} 820 2400 0 0 {name=l_mbsn_b sig_type=std_logic lab=vss}
T {matched to Mbsp} 840 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1200 0 0 {name=Cd model=cap_cmim w=51.6u l=51.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1170 0 0 {name=l_cd_a sig_type=std_logic lab=d}
C {lab_pin.sym} 1400 1230 0 0 {name=l_cd_b sig_type=std_logic lab=vss}
T {4 pF: with Rd, d passes the hold inverter's trip near 1 us at tt, when the switches open} 1420 1190 0 0 0.2 0.2 {}
T {Wake: while a is high (about 0.2 us after en), Msk and Msv pull both plates below their levels; then the replica and vb's follower pull them up, and until d passes the hold inverter's trip (about 1.2 us) both plates stay on their bias nodes, so each coupling capacitor leaves the window holding exactly its bias voltage} 0 1000 0 0 0.25 0.25 {}
C {sg13g2_pr/rppd.sym} 1400 1400 0 0 {name=Rd w=0.5u l=576u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1370 0 0 {name=l_rd_a sig_type=std_logic lab=en}
C {lab_pin.sym} 1400 1430 0 0 {name=l_rd_b sig_type=std_logic lab=d}
T {300k into Cd: a 1.2 us time constant that follows en, so after a supply ramp the window closes about 1 us after the supply has arrived} 1420 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2600 0 0 {name=Msv l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 2570 0 0 {name=l_msv_d sig_type=std_logic lab=vb}
C {lab_pin.sym} 820 2630 0 0 {name=l_msv_s sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 2600 0 0 {name=l_msv_g sig_type=std_logic lab=a}
C {lab_pin.sym} 820 2600 0 0 {name=l_msv_b sig_type=std_logic lab=vss}
T {pulls vb and the input plates below their level while a is high, so the follower finishes every precharge from below} 840 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 1600 0 0 {name=Rda w=0.5u l=576u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 1570 0 0 {name=l_rda_a sig_type=std_logic lab=en}
C {lab_pin.sym} 1400 1630 0 0 {name=l_rda_b sig_type=std_logic lab=da}
T {300k, matched to Rd} 1420 1590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 1800 0 0 {name=Cda model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1400 1770 0 0 {name=l_cda_a sig_type=std_logic lab=da}
C {lab_pin.sym} 1400 1830 0 0 {name=l_cda_b sig_type=std_logic lab=vss}
T {1 pF: a quarter of Cd, so the pull-down phase keeps its share of the window at every corner} 1420 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=Mrsta l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2170 0 0 {name=l_mrsta_d sig_type=std_logic lab=da}
C {lab_pin.sym} 20 2230 0 0 {name=l_mrsta_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l_mrsta_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2200 0 0 {name=l_mrsta_b sig_type=std_logic lab=vss}
T {empties Cda in power-down} 40 2190 0 0 0.2 0.2 {}
