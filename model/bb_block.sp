* FERIT baseband amplifier: gain, output impedance and two-tone intercept

* Input levels (V per tone, differential) and windows
* Tones at 24 and 32 MHz, as the IF mixers' two-tone bench gives them
.param f_gain=8e6 f_one=24e6 f_two=32e6
.param a_gain=10m a_1=10m a_2=17.8m a_3=31.6m
.param t_settle=250n t_window=125n t_guard=125n t_ramp=1n
.param t_w1={t_settle} t_w2={t_w1+t_window+t_guard} t_w3={t_w2+t_window+t_guard}
.param t_w4={t_w3+t_window+t_guard} t_stop={t_w4+t_window}
.csparam t_w1={t_w1} t_w2={t_w2} t_w3={t_w3} t_w4={t_w4} t_window={t_window} t_stop={t_stop}
.csparam f_gain={f_gain} f_one={f_one} f_two={f_two}

* Supply and the bias cell with its 10 uA reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
xbias vdd 0 vdd iref ib_lna ib_lo ib_div_unused ib_bbi ib_bbq vb bias
Rlna ib_lna 0 50k
Rlo ib_lo 0 50k

* Source: the passive mixer's baseband impedance, 1/(2 f_LO2 C_c) plus the
* switch resistance (about 5.4 kohm differential, as in the nf bench), at vb
Venv_one env_one 0 pwl(0 {a_gain/2} {t_w2-t_guard} {a_gain/2} {t_w2-t_guard+t_ramp} 0)
Venv_pair env_pair 0 pwl(0 0 {t_w2-t_guard} 0 {t_w2-t_guard+t_ramp} {a_1/2}
+ {t_w3-t_guard} {a_1/2} {t_w3-t_guard+t_ramp} {a_2/2}
+ {t_w4-t_guard} {a_2/2} {t_w4-t_guard+t_ramp} {a_3/2})
Bsrc_p e_p vb v = v(env_one)*sin(6.283185307*{f_gain}*time)
+ + v(env_pair)*(sin(6.283185307*{f_one}*time) + sin(6.283185307*{f_two}*time))
Esrc_n e_n vb e_p vb -1
Rsrc_p e_p in_p 2.7k
Rsrc_n e_n in_n 2.7k

* Amplifier under test, and the Q amplifier on the same bias cell
xamp vdd 0 vdd ib_bbi vb in_p in_n out_p out_n bb_amp
xampq vdd 0 vdd ib_bbq vb vb vb outq_p outq_n bb_amp

* Output loads
Rl_p out_p 0 10k
Cl_p out_p 0 1p
Rl_n out_n 0 10k
Cl_n out_n 0 1p
Rlq_p outq_p 0 10k
Clq_p outq_p 0 1p
Rlq_n outq_n 0 10k
Clq_n outq_n 0 1p

* Output test current for the impedance, open during the transient
Iout out_n out_p dc 0 ac 0

.options reltol=1e-4

.control
* Quiescent output and the amplifier's own output admittance per side
op
let v_out = (v(out_p) + v(out_n))/2
echo "v_out $&v_out" > bb_block.keys
alter iout acmag=1
ac lin 47 8e6 100e6
let z_side = (v(out_p) - v(out_n))/2
let y_amp = 1/z_side - 1e-4 - j(2*pi*frequency*1e-12)
let g_low = real(y_amp[0])
let c_high = imag(y_amp[46])/(2*pi*frequency[46])
echo "g_out $&g_low" >> bb_block.keys
echo "c_out $&c_high" >> bb_block.keys
destroy all
reset
alter iout acmag=0

* One tone for the gain, then two tones at three levels
save in_p in_n out_p out_n
tran 0.1n $&t_stop 0 0.2n
set wr_singlescale
set wr_vecnames
let in_d = v(in_p) - v(in_n)
let out_d = v(out_p) - v(out_n)
wrdata bb_block.dat in_d out_d
echo "gain $&t_w1" >> bb_block.keys
echo "pair_1 $&t_w2" >> bb_block.keys
echo "pair_2 $&t_w3" >> bb_block.keys
echo "pair_3 $&t_w4" >> bb_block.keys
echo "window $&t_window" >> bb_block.keys
echo "tones $&f_gain $&f_one $&f_two" >> bb_block.keys
.endc
.end
