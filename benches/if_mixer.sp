* FERIT if_mixer: gain from the IF tank to the baseband nodes
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

.param f_lo2=800e6 f_if=808e6 f_bb=8e6 a_if=40m
.param t_window={1/f_bb} t_stop={3/f_bb}
.csparam t_window={t_window} t_stop={t_stop} f_lo2={f_lo2} f_if={f_if} f_bb={f_bb}

Vdd vdd 0 {vdd}

* IF source as in model/if_block.sp: a current into the IF coil, the
* stack's two tank capacitors and 42 fF with 3.0 kohm for the rest of the
* stack's output. The current is a_if/470 ohm.
xlif if_p if_n vdd coil_ct l={lif_half} q={q_if} f={f_if} k={kif}
XCt1 if_p if_n cap_cmim w=27.635u l=27.635u m=1
XCt2 if_n if_p cap_cmim w=27.635u l=27.635u m=1
Cq if_p if_n 42f
Rq if_p if_n 3.0k
Bif if_n if_p i = {a_if/470}*sin(6.283185307*{f_if}*time)

* LO2 from div2, rail to rail with 40 ps 10-90% edges, I and Q
.param t_half={0.5/f_lo2} t_edge=50p
Vlo_ip lo_ip 0 pulse(0 {vdd} 0 {t_edge} {t_edge} {t_half-t_edge} {2*t_half})
Vlo_in lo_in 0 pulse(0 {vdd} {t_half} {t_edge} {t_edge} {t_half-t_edge} {2*t_half})
Vlo_qp lo_qp 0 pulse(0 {vdd} {t_half/2} {t_edge} {t_edge} {t_half-t_edge} {2*t_half})
Vlo_qn lo_qn 0 pulse(0 {vdd} {1.5*t_half} {t_edge} {t_edge} {t_half-t_edge} {2*t_half})

* Switch bias at the bias cell's vb, 0.26 V at tt (0.245 to 0.276 V over
* the four corners), rather than 0.45 V, because its follower copies the
* 0.25 V drop of a 25 kohm resistor
Vvb vb 0 0.26

* Both mixers on the tank as in the receiver, because the Q mixer cancels
* the image that the I mixer alone would return to the tank
xmi 0 if_p if_n lo_ip lo_in vb bbi_p bbi_n if_mixer
xmq 0 if_p if_n lo_qp lo_qn vb bbq_p bbq_n if_mixer

* Stand-in for bb_amp's input: 2.6 pF per side, its input capacitance at
* 8 MHz differential at tt (9 pF coupling in series with the pair's gate and
* Miller capacitance; 2.58 to 2.79 pF over the four corners, from
* build/cells/bb_amp.spice on the bias cell into its 10 kohm and 1 pF loads).
* Its 410 kohm parallel part is left out, because against 7.6 kohm of
* reactance it moves the gain by under 0.01 dB and it would load vb at DC,
* which the coupling capacitor blocks.
Cbbi_p bbi_p 0 2.6p
Cbbi_n bbi_n 0 2.6p
Cbbq_p bbq_p 0 2.6p
Cbbq_n bbq_n 0 2.6p

.options method=gear reltol=1e-4 klu

.control
save if_p if_n bbi_p bbi_n bbq_p bbq_n
tran 5p $&t_stop 0 10p

* Write the last two baseband periods for the projection
let t_a = t_stop - 2 * t_window
echo "windows $&t_a $&t_window" > if_mixer.keys
echo "tones $&f_if $&f_lo2 $&f_bb" >> if_mixer.keys
set wr_singlescale
set wr_vecnames
linearize
let if_d = v(if_p) - v(if_n)
let bbi_d = v(bbi_p) - v(bbi_n)
let bbq_d = v(bbq_p) - v(bbq_n)
wrdata if_mixer.dat if_d bbi_d bbq_d
.endc
.end
