* FERIT loads of the RF section: the IF mixers, div2's clock input and the quad's gates
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* The model's RF and IF block benches stand fixed loads in for the next
* stages (model/rf_block.sp, model/if_block.sp). This deck measures what
* those stages present, each through a 0 V source, with the LO running and
* the IF driven at 808 MHz from 235 ohm per side at vdd. The stack sits with
* its coils as lo_buffer's other load, its IF on a coil of its own.
.param f_lo=1.6e9 f_if=808e6 a_gain=40m
.param t_settle=40n t_window=125n
.csparam t_settle={t_settle} t_window={t_window} f_lo={f_lo} f_if={f_if}

Vdd vdd 0 {vdd}
Vdd_lm vdd_lm 0 {vdd}
Iref vdd iref 10u
xbias vdd 0 vdd iref ib_lna ib_lo ib_div ib_bbi ib_bbq vb bias
Vlo_p elo_p 0 pulse(-0.3 0.3 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
Vlo_n elo_n 0 pulse(-0.3 0.3 {0.5/f_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50
xlob vdd 0 vdd ib_lo lo_in_p lo_in_n lo_p lo_n lo_buffer
Vs_dp lo_p clk_p 0
Vs_dn lo_n clk_n 0
xdiv vdd 0 vdd ib_div clk_p clk_n i_p i_n q_p q_n div2
Vs_lp lo_p qg_p 0
Vs_ln lo_n qg_n 0
xlm vdd_lm 0 vdd_lm ib_lna g_p g_n s_p s_n t_p t_n qg_p qg_n stack_p stack_n lna_mixer
Rport_p g_p 0 50
Rport_n g_n 0 50
xls_p s_p t_p coil l={ls_source} q={q_source} f={f_band}
xls_n s_n t_n coil l={ls_source} q={q_source} f={f_band}
xlt_p t_p 0 coil l={lt_trap} q={q_trap} f={f_image}
xlt_n t_n 0 coil l={lt_trap} q={q_trap} f={f_image}
xlif stack_p stack_n vdd_lm coil_ct l={lif_half} q={q_if} f={f_if} k={kif}
Bif_p e_p vdd v = {a_gain/2}*sin(6.283185307*{f_if}*time)
Eif_n e_n vdd e_p vdd -1
Rif_p e_p if_p 235
Rif_n e_n if_n 235
Vs_ip if_p mx_p 0
Vs_in if_n mx_n 0
xmi 0 mx_p mx_n i_p i_n vb bbi_p bbi_n if_mixer
xmq 0 mx_p mx_n q_p q_n vb bbq_p bbq_n if_mixer
xbbi vdd 0 vdd ib_bbi vb bbi_p bbi_n out_ip out_in bb_amp
xbbq vdd 0 vdd ib_bbq vb bbq_p bbq_n out_qp out_qn bb_amp
Rload_ip out_ip 0 10k
Cload_ip out_ip 0 1p
Rload_in out_in 0 10k
Cload_in out_in 0 1p
Rload_qp out_qp 0 10k
Cload_qp out_qp 0 1p
Rload_qn out_qn 0 10k
Cload_qn out_qn 0 1p

* Wire loads as in ferit_rx, outside the sensing sources
xw_lo_p lo_p 0 cparasitic C=20f
xw_lo_n lo_n 0 cparasitic C=20f
xw_if_p if_p 0 cparasitic C=20f
xw_if_n if_n 0 cparasitic C=20f
xw_i_p i_p 0 cparasitic C=10f
xw_i_n i_n 0 cparasitic C=10f
xw_q_p q_p 0 cparasitic C=10f
xw_q_n q_n 0 cparasitic C=10f
xw_bbi_p bbi_p 0 cparasitic C=5f
xw_bbi_n bbi_n 0 cparasitic C=5f
xw_bbq_p bbq_p 0 cparasitic C=5f
xw_bbq_n bbq_n 0 cparasitic C=5f
.nodeset v(xdiv.ap)={vdd} v(xdiv.an)=0

.options reltol=1e-3

.control
save if_p if_n lo_p lo_n vs_dp#branch vs_dn#branch vs_lp#branch vs_ln#branch vs_ip#branch vs_in#branch
tran 5p 165n 0 20p
set wr_singlescale
set wr_vecnames
* Differential halves: the voltage per side and the current into each load
let v_if = (v(if_p) - v(if_n))/2
let i_mix = (vs_ip#branch - vs_in#branch)/2
let v_lo = (v(lo_p) - v(lo_n))/2
let i_div = (vs_dp#branch - vs_dn#branch)/2
let i_quad = (vs_lp#branch - vs_ln#branch)/2
wrdata rf_load.dat v_if i_mix v_lo i_div i_quad
echo "window $&t_settle $&t_window" > rf_load.keys
echo "tones $&f_if $&f_lo" >> rf_load.keys
.endc
.end
