* FERIT receiver

* Coils outside the drawn core
.param lg_gate=15n ls_source=5.45n lt_trap=40n lif_half={7.88n/1.5} kif=0.5
.param q_gate=20 q_source=8 q_trap=8 q_if=8
.param f_band=2.4e9 f_if=0.81e9 f_image=0.8e9

.subckt ferit_rx vdd vss iref en rf_p rf_n lo_in_p lo_in_n out_ip out_in out_qp out_qn

* Bias distribution
xbias vdd vss en iref ib_lna ib_lo ib_div ib_bbi ib_bbq vb bias

* Gate inductors and bond wires
xlg_p rf_p g_p coil l={lg_gate} q={q_gate} f={f_band}
xlg_n rf_n g_n coil l={lg_gate} q={q_gate} f={f_band}

* LNA-mixer stack with its source legs and IF coil
xlm vdd vss en ib_lna g_p g_n s_p s_n t_p t_n lo_p lo_n if_p if_n lna_mixer
xls_p s_p t_p coil l={ls_source} q={q_source} f={f_band}
xls_n s_n t_n coil l={ls_source} q={q_source} f={f_band}
xlt_p t_p vss coil l={lt_trap} q={q_trap} f={f_image}
xlt_n t_n vss coil l={lt_trap} q={q_trap} f={f_image}
xlif if_p if_n vdd coil_ct l={lif_half} q={q_if} f={f_if} k={kif}

* LO path
xlob vdd vss en ib_lo lo_in_p lo_in_n lo_p lo_n lo_buffer
xdiv vdd vss en ib_div lo_p lo_n i_p i_n q_p q_n div2

* IF mixers and baseband amplifiers
xmi vss if_p if_n i_p i_n vb bbi_p bbi_n if_mixer
xmq vss if_p if_n q_p q_n vb bbq_p bbq_n if_mixer
xbbi vdd vss en ib_bbi vb bbi_p bbi_n out_ip out_in bb_amp
xbbq vdd vss en ib_bbq vb bbq_p bbq_n out_qp out_qn bb_amp

* Wire loads between blocks
xw_lo_p lo_p vss cparasitic C=20f
xw_lo_n lo_n vss cparasitic C=20f
xw_if_p if_p vss cparasitic C=20f
xw_if_n if_n vss cparasitic C=20f
xw_i_p i_p vss cparasitic C=10f
xw_i_n i_n vss cparasitic C=10f
xw_q_p q_p vss cparasitic C=10f
xw_q_n q_n vss cparasitic C=10f
xw_bbi_p bbi_p vss cparasitic C=5f
xw_bbi_n bbi_n vss cparasitic C=5f
xw_bbq_p bbq_p vss cparasitic C=5f
xw_bbq_n bbq_n vss cparasitic C=5f

.ends ferit_rx
