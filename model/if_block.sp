* FERIT IF mixers: gain and two-tone intercept to the baseband nodes
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* The IF mixers run in the whole receiver with the RF port idle, driven by
* a test current into the IF nodes. Their source is then the real IF tank
* and stack, their LO the real divider behind lo_buffer, and their load the
* baseband amplifiers with the output loads.

* Test currents (per tone, differential) and windows
* Tones at 24 and 32 MHz from LO2 keep each product on a bin of its own
.param f_lo=1.6e9 f_if=808e6 f_one=824e6 f_two=832e6
.param i_gain=40u i_1=60u i_2=107u i_3=190u
.param t_settle=40n t_window=125n t_guard=20n t_ramp=1n
.param t_w1={t_settle} t_w2={t_w1+t_window+t_guard} t_w3={t_w2+t_window+t_guard}
.param t_w4={t_w3+t_window+t_guard} t_stop={t_w4+t_window}
.csparam t_w1={t_w1} t_w2={t_w2} t_w3={t_w3} t_w4={t_w4} t_window={t_window} t_stop={t_stop}
.csparam f_if={f_if} f_one={f_one} f_two={f_two} f_lo2={f_lo/2}

* Supply and bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u

* RF port idle, two 50 ohm halves
Rport_p rf_p 0 50 temp=-10.15
Rport_n rf_n 0 50 temp=-10.15

* LO1, 0.6 V peak to peak open circuit per side, 40 ps 10-90% edges
Vlo_p elo_p 0 pulse(-0.3 0.3 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
Vlo_n elo_n 0 pulse(-0.3 0.3 {0.5/f_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

* IF test current in the stack's place: one tone, then two at three levels
Venv_one env_one 0 pwl(0 {i_gain} {t_w2-t_guard} {i_gain} {t_w2-t_guard+t_ramp} 0)
Venv_pair env_pair 0 pwl(0 0 {t_w2-t_guard} 0 {t_w2-t_guard+t_ramp} {i_1}
+ {t_w3-t_guard} {i_1} {t_w3-t_guard+t_ramp} {i_2}
+ {t_w4-t_guard} {i_2} {t_w4-t_guard+t_ramp} {i_3})
Bif xrx.if_n xrx.if_p i = v(env_one)*sin(6.283185307*{f_if}*time)
+ + v(env_pair)*(sin(6.283185307*{f_one}*time) + sin(6.283185307*{f_two}*time))

.include $ROOT/benches/include/receiver.spice
.include $ROOT/benches/include/nodeset.spice

.options reltol=1e-3

.control
save xrx.if_p xrx.if_n xrx.bbi_p xrx.bbi_n xrx.bbq_p xrx.bbq_n
tran 5p $&t_stop 0 20p
set wr_singlescale
set wr_vecnames
let if_d = v(xrx.if_p) - v(xrx.if_n)
let bbi_d = v(xrx.bbi_p) - v(xrx.bbi_n)
let bbq_d = v(xrx.bbq_p) - v(xrx.bbq_n)
wrdata if_block.dat if_d bbi_d bbq_d
echo "gain $&t_w1" > if_block.keys
echo "pair_1 $&t_w2" >> if_block.keys
echo "pair_2 $&t_w3" >> if_block.keys
echo "pair_3 $&t_w4" >> if_block.keys
echo "window $&t_window" >> if_block.keys
echo "tones $&f_if $&f_one $&f_two $&f_lo2" >> if_block.keys
.endc
.end
