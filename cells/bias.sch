v {xschem version=3.4.5 file_version=1.2}

G {}
K {}
V {}
S {}
E {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mref l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {reference diode, L 4u: output resistance holds 10 uA within 3% from 0.4 to 0.8 V} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mbbi l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.6u pd=11u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=l7 sig_type=std_logic lab=ib_bbi}
C {lab_pin.sym} 20 230 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l9 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 200 0 0 {name=l10 sig_type=std_logic lab=vss}
T {1:4, 40 uA sunk, separate from Mbbq for I/Q balance} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=Mbbq l=4u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=1.82p ad=1.52p ps=13.6u pd=11u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 370 0 0 {name=l13 sig_type=std_logic lab=ib_bbq}
C {lab_pin.sym} 20 430 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l15 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 400 0 0 {name=l16 sig_type=std_logic lab=vss}
T {1:4, 40 uA sunk} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=Mfeed l=4u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.38p ps=5.36u pd=2.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 570 0 0 {name=l19 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 630 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l21 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 600 0 0 {name=l22 sig_type=std_logic lab=vss}
T {1:1, 10 uA into the pMOS diode} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=Mpref l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 30 0 0 {name=l25 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 -30 0 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {pMOS diode, W/L 2: Vdsat near 0.2 V for headroom into 0.7 V loads at 1.08 V} 840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=Mlna l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 230 0 0 {name=l31 sig_type=std_logic lab=ib_lna}
C {lab_pin.sym} 820 170 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 200 0 0 {name=l33 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 200 0 0 {name=l34 sig_type=std_logic lab=vdd}
T {1:2, 20 uA sourced} 840 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=Mlo l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 430 0 0 {name=l37 sig_type=std_logic lab=ib_lo}
C {lab_pin.sym} 820 370 0 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 400 0 0 {name=l39 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 400 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {1:2, 20 uA sourced} 840 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=Mvb l=4u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 630 0 0 {name=l43 sig_type=std_logic lab=vbr}
C {lab_pin.sym} 820 570 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 600 0 0 {name=l45 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 600 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {1:1, 10 uA into the vb reference string} 840 590 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=Rvb w=0.5u l=48u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l49 sig_type=std_logic lab=vbs}
C {lab_pin.sym} 1600 30 0 0 {name=l50 sig_type=std_logic lab=vss}
T {25k at 10 uA: 0.25 V under the diode Mvd, which the follower Mvf copies onto vb} 1620 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 200 0 0 {name=Cvb model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 170 0 0 {name=l53 sig_type=std_logic lab=vb}
C {lab_pin.sym} 1600 230 0 0 {name=l54 sig_type=std_logic lab=vss}
T {2 pF: bypasses vb, corner near 3 MHz} 1620 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 400 0 0 {name=Cng model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l57 sig_type=std_logic lab=iref}
C {lab_pin.sym} 1600 430 0 0 {name=l58 sig_type=std_logic lab=vss}
T {1 pF: filters the nMOS gate line} 1620 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 600 0 0 {name=Cpg model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l61 sig_type=std_logic lab=pgate}
C {lab_pin.sym} 1600 630 0 0 {name=l62 sig_type=std_logic lab=vdd}
T {1 pF: filters the pMOS gate line} 1620 590 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 80 0 0 {name=p_iref lab=iref}
C {iopin.sym} -400 120 0 0 {name=p_ib_lna lab=ib_lna}
C {iopin.sym} -400 160 0 0 {name=p_ib_lo lab=ib_lo}
C {iopin.sym} -400 200 0 0 {name=p_ib_bbi lab=ib_bbi}
C {iopin.sym} -400 240 0 0 {name=p_ib_bbq lab=ib_bbq}
C {iopin.sym} -400 280 0 0 {name=p_vb lab=vb}
C {iopin.sym} -400 -40 0 0 {name=p_en lab=en}
C {iopin.sym} -400 -80 0 0 {name=p_ib_div lab=ib_div}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1400 0 0 {name=Mdiv l=4u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 1430 0 0 {name=l_div_d sig_type=std_logic lab=ib_div}
C {lab_pin.sym} 820 1370 0 0 {name=l_div_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 1400 0 0 {name=l_div_g sig_type=std_logic lab=pgate}
C {lab_pin.sym} 820 1400 0 0 {name=l_div_b sig_type=std_logic lab=vdd}
T {20 uA to the divider's tail mirror, twice the reference like ib_lo} 840 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=Minv_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 1770 0 0 {name=l_minv_n_d sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1830 0 0 {name=l_minv_n_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 1800 0 0 {name=l_minv_n_g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 1800 0 0 {name=l_minv_n_b sig_type=std_logic lab=vss}
T {en inverter of the bias cell, minimum size: it drives three small gates} 40 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=Minv_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2030 0 0 {name=l_minv_p_d sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 1970 0 0 {name=l_minv_p_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2000 0 0 {name=l_minv_p_g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2000 0 0 {name=l_minv_p_b sig_type=std_logic lab=vdd}
T {pMOS twice the nMOS width for a mid-rail trip} 40 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=Mng_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2370 0 0 {name=l_mng_off_d sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 2430 0 0 {name=l_mng_off_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l_mng_off_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 2400 0 0 {name=l_mng_off_b sig_type=std_logic lab=vss}
T {holds the nMOS mirror gates at vss in power-down; the reference current then flows to vss through it, so no pass switch sits in the gate line to slow the wake} 40 2390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2600 0 0 {name=Mpg_off l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2630 0 0 {name=l_mpg_off_d sig_type=std_logic lab=pgate}
C {lab_pin.sym} 20 2570 0 0 {name=l_mpg_off_s sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2600 0 0 {name=l_mpg_off_g sig_type=std_logic lab=en}
C {lab_pin.sym} 20 2600 0 0 {name=l_mpg_off_b sig_type=std_logic lab=vdd}
T {holds the pMOS mirror gates at vdd in power-down} 40 2590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2800 0 0 {name=Mvd l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X as=3.4p ad=1.9p ps=21.4u pd=10.8u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2770 0 0 {name=l_mvd_d sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 2830 0 0 {name=l_mvd_s sig_type=std_logic lab=vbs}
C {lab_pin.sym} -20 2800 0 0 {name=l_mvd_g sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 2800 0 0 {name=l_mvd_b sig_type=std_logic lab=vss}
T {vb reference diode, the size of Mvf at the same 10 uA and source level, so vb equals the 0.25 V on Rvb} 40 2790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=Mvf l=0.5u w=40u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=9.1p ad=7.6p ps=53.6u pd=43u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 2970 0 0 {name=l_mvf_d sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3030 0 0 {name=l_mvf_s sig_type=std_logic lab=vb}
C {lab_pin.sym} -20 3000 0 0 {name=l_mvf_g sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 3000 0 0 {name=l_mvf_b sig_type=std_logic lab=vss}
T {vb follower, four times Mvd at four times its current so vb equals the 0.25 V on Rvb; sources a few hundred uA while the coupling capacitors precharge} 40 2990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=Mvb_off l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 3170 0 0 {name=l_mvb_off_d sig_type=std_logic lab=vbr}
C {lab_pin.sym} 20 3230 0 0 {name=l_mvb_off_s sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 3200 0 0 {name=l_mvb_off_g sig_type=std_logic lab=enb}
C {lab_pin.sym} 20 3200 0 0 {name=l_mvb_off_b sig_type=std_logic lab=vss}
T {turns the follower off in power-down} 40 3190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 800 0 0 {name=Rvf w=0.5u l=12u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1600 770 0 0 {name=l_rvf_a sig_type=std_logic lab=vb}
C {lab_pin.sym} 1600 830 0 0 {name=l_rvf_b sig_type=std_logic lab=vss}
T {follower load, a quarter of Rvb: 40 uA for a low output resistance, and vb to vss in power-down} 1620 790 0 0 0.2 0.2 {}
