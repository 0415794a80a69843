* FERIT IF mixers alone: gain and two-tone intercept from the tank's impedance to the baseband nodes
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* Tones at 24 and 32 MHz from LO2 keep each product on a bin of its own.
* Test levels are differential, per tone, at the source's open circuit.
.param f_lo=1.6e9 f_if=808e6 f_one=824e6 f_two=832e6
.param a_gain=40m a_1=60m a_2=107m a_3=190m
* The baseband nodes settle with about 7 ns (1/(2 f_LO2 C_c) against the
* amplifier's input), so each level step is followed by 60 ns before its
* window, which leaves under 0.3% of the step.
.param t_settle=40n t_window=125n t_guard=60n t_ramp=1n
.param t_w1={t_settle} t_w2={t_w1+t_window+t_guard} t_w3={t_w2+t_window+t_guard}
.param t_w4={t_w3+t_window+t_guard} t_stop={t_w4+t_window}
.csparam t_w1={t_w1} t_w2={t_w2} t_w3={t_w3} t_w4={t_w4} t_window={t_window} t_stop={t_stop}
.csparam f_if={f_if} f_one={f_one} f_two={f_two} f_lo2={f_lo/2}

* Supplies, one for each block, and the bias reference
Vdd vdd 0 {vdd}
Vdd_lo vdd_lo 0 {vdd}
Vdd_div vdd_div 0 {vdd}
Vdd_bb vdd_bb 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Iref vdd_bias iref 10u
xbias vdd_bias 0 vdd_bias iref ib_lna ib_lo ib_div ib_bbi ib_bbq vb bias
* The stack's replica, which takes ib_lna in the receiver, as in bb_block.sp
Rlna ib_lna 0 50k

* LO1, 0.6 V peak to peak open circuit per side, 40 ps 10-90% edges
Vlo_p elo_p 0 pulse(-0.3 0.3 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
Vlo_n elo_n 0 pulse(-0.3 0.3 {0.5/f_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

* LO path as in the receiver: LO1 through lo_buffer into div2, which drives
* the IF mixers. The stack's quad gates, lo_buffer's other load, are a fixed
* stand-in of 90 ohm and 86 fF per side, the impedance that they showed at
* 1.6 GHz (benches/blocks/rf_load.sp at tt, circuits of commit 872aba4;
* 82 to 96 ohm and 85.6 to 87.2 fF over the four corners).
.param r_quad=90 c_quad=86f
xlob vdd_lo 0 vdd_lo ib_lo lo_in_p lo_in_n lo_p lo_n lo_buffer
xdiv vdd_div 0 vdd_div ib_div lo_p lo_n i_p i_n q_p q_n div2
Rquad_p lo_p quad_p {r_quad}
Cquad_p quad_p 0 {c_quad}
Rquad_n lo_n quad_n {r_quad}
Cquad_n quad_n 0 {c_quad}

* IF source: the tank's impedance driven by a current, as the quad drives
* it. The tank is the IF coil, the stack's tank capacitors as drawn (they
* follow the corner) and a fixed stand-in for the rest of the stack's
* output, 42 fF and 3.0 kohm differential, which the stack showed at
* 808 MHz with its LO idle at tt beyond its tank capacitors
* (benches/blocks/rf_load.sp, circuits of commit 872aba4). A passive
* mixer's gain follows its source impedance at the LO harmonics, so the
* source is the tank, not a resistor. Levels: a/470 ohm of current, about
* the voltage that a 470 ohm source of open-circuit a gives.
xlif if_p if_n vdd coil_ct l={lif_half} q={q_if} f={f_if} k={kif}
XCt1 if_p if_n cap_cmim w=27.635u l=27.635u m=1
XCt2 if_n if_p cap_cmim w=27.635u l=27.635u m=1
Cq if_p if_n 42f
Rq if_p if_n 3.0k
Venv_one env_one 0 pwl(0 {a_gain} {t_w2-t_guard} {a_gain} {t_w2-t_guard+t_ramp} 0)
Venv_pair env_pair 0 pwl(0 0 {t_w2-t_guard} 0 {t_w2-t_guard+t_ramp} {a_1}
+ {t_w3-t_guard} {a_1} {t_w3-t_guard+t_ramp} {a_2}
+ {t_w4-t_guard} {a_2} {t_w4-t_guard+t_ramp} {a_3})
Bif if_n if_p i = (v(env_one)*sin(6.283185307*{f_if}*time)
+ + v(env_pair)*(sin(6.283185307*{f_one}*time) + sin(6.283185307*{f_two}*time)))/470

* IF mixers and baseband amplifiers with the output loads
xmi 0 if_p if_n i_p i_n vb bbi_p bbi_n if_mixer
xmq 0 if_p if_n q_p q_n vb bbq_p bbq_n if_mixer
xbbi vdd_bb 0 vdd_bb ib_bbi vb bbi_p bbi_n out_ip out_in bb_amp
xbbq vdd_bb 0 vdd_bb ib_bbq vb bbq_p bbq_n out_qp out_qn bb_amp
Rload_ip out_ip 0 10k
Cload_ip out_ip 0 1p
Rload_in out_in 0 10k
Cload_in out_in 0 1p
Rload_qp out_qp 0 10k
Cload_qp out_qp 0 1p
Rload_qn out_qn 0 10k
Cload_qn out_qn 0 1p

* Wire loads as in the receiver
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

* Divider converter in one of its rest states
.nodeset v(xdiv.ap)={vdd} v(xdiv.an)=0
.csparam vdd_v={vdd}

.options reltol=1e-3

.control
save if_p if_n bbi_p bbi_n bbq_p bbq_n out_ip out_in out_qp out_qn vdd_lo#branch vdd_div#branch vdd_bb#branch vdd_bias#branch
tran 5p $&t_stop 0 20p

* Power of each block over the gain window
let t_end = t_w1 + t_window
meas tran i_lo avg vdd_lo#branch from=$&t_w1 to=$&t_end
meas tran i_div avg vdd_div#branch from=$&t_w1 to=$&t_end
meas tran i_bb avg vdd_bb#branch from=$&t_w1 to=$&t_end
meas tran i_bias avg vdd_bias#branch from=$&t_w1 to=$&t_end
let p_lo_buffer = -1e3 * vdd_v * i_lo
let p_div2 = -1e3 * vdd_v * i_div
let p_bb_amp = -1e3 * vdd_v * i_bb
let p_bias = -1e3 * vdd_v * i_bias

set wr_singlescale
set wr_vecnames
let if_d = v(if_p) - v(if_n)
let bbi_d = v(bbi_p) - v(bbi_n)
let bbq_d = v(bbq_p) - v(bbq_n)
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata if_block.dat if_d bbi_d bbq_d out_i out_q
echo "gain $&t_w1" > if_block.keys
echo "pair_1 $&t_w2" >> if_block.keys
echo "pair_2 $&t_w3" >> if_block.keys
echo "pair_3 $&t_w4" >> if_block.keys
echo "window $&t_window" >> if_block.keys
echo "tones $&f_if $&f_one $&f_two $&f_lo2" >> if_block.keys
echo "power_mw $&p_lo_buffer $&p_div2 $&p_bb_amp $&p_bias" >> if_block.keys
.endc
.end
