* FERIT RF section: gain, image path and two-tone intercept at the IF
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* The RF section is measured at the IF nodes inside the whole receiver, so
* its load is the real switching IF mixers with their baseband amplifiers.
* The baseband nodes are kept too: the IF mixers' gain from the real tank is
* read here, because a passive mixer's gain follows its source impedance at
* the LO harmonics.

* Tones, levels (dBm per tone, available) and windows
.param v_side=1.414e-3 f_rf=2.408e9 f_image=792e6 f_lo=1.6e9 f_if=808e6
* Two tones put their IF products clear of LO2 +- the baseband products, which
* the passive mixers carry back to the IF nodes
.param f_one=2.424e9 f_two=2.432e9
* Four levels 3 dB apart: at -40 dBm the upper product came within a few dB
* of other products in its bin at ss_hot, and at -30 dBm the stack is
* compressed by about 0.3 dB
.param level_1=-39 level_2=-36 level_3=-33 level_4=-30
.param a_1={sqrt(2*100*pow(10, level_1/10-3))} a_2={sqrt(2*100*pow(10, level_2/10-3))}
.param a_3={sqrt(2*100*pow(10, level_3/10-3))} a_4={sqrt(2*100*pow(10, level_4/10-3))}
.param t_settle=40n t_window=125n t_guard=40n t_ramp=1n
.param t_w1={t_settle} t_w2={t_w1+t_window+t_guard} t_w3={t_w2+t_window+t_guard}
.param t_w4={t_w3+t_window+t_guard} t_w5={t_w4+t_window+t_guard} t_w6={t_w5+t_window+t_guard}
.param t_stop={t_w6+t_window}
.csparam t_w1={t_w1} t_w2={t_w2} t_w3={t_w3} t_w4={t_w4} t_w5={t_w5} t_w6={t_w6} t_window={t_window}
.csparam t_stop={t_stop} v_side={v_side} a_1={a_1} a_2={a_2} a_3={a_3} a_4={a_4}
.csparam f_rf={f_rf} f_image={f_image} f_lo={f_lo} f_one={f_one} f_two={f_two}

* Supply and bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en_drive 0 {vdd}

* Tone envelopes: wanted, then image, then the two tones at four levels
Venv_want env_want 0 pwl(0 {v_side} {t_w2-t_guard} {v_side} {t_w2-t_guard+t_ramp} 0)
Venv_image env_image 0 pwl(0 0 {t_w2-t_guard} 0 {t_w2-t_guard+t_ramp} {v_side}
+ {t_w3-t_guard} {v_side} {t_w3-t_guard+t_ramp} 0)
Venv_pair env_pair 0 pwl(0 0 {t_w3-t_guard} 0 {t_w3-t_guard+t_ramp} {a_1}
+ {t_w4-t_guard} {a_1} {t_w4-t_guard+t_ramp} {a_2}
+ {t_w5-t_guard} {a_2} {t_w5-t_guard+t_ramp} {a_3}
+ {t_w6-t_guard} {a_3} {t_w6-t_guard+t_ramp} {a_4})

* RF port, two 50 ohm halves in antiphase
Bport_p e_p 0 v = v(env_want)*sin(6.283185307*{f_rf}*time)
+ + v(env_image)*sin(6.283185307*{f_image}*time)
+ + v(env_pair)*(sin(6.283185307*{f_one}*time) + sin(6.283185307*{f_two}*time))
Eport_n e_n 0 e_p 0 -1
Rport_p e_p rf_p 50 temp=-10.15
Rport_n e_n rf_n 50 temp=-10.15

* LO1, 0.6 V peak to peak open circuit per side, 40 ps 10-90% edges
Vlo_p elo_p 0 pulse(-0.3 0.3 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
Vlo_n elo_n 0 pulse(-0.3 0.3 {0.5/f_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

* IF test current for the tank's shape, open during the transient
Iif xrx.if_p xrx.if_n dc 0 ac 0

.include $ROOT/benches/include/receiver.spice
.include $ROOT/benches/include/nodeset.spice

.options reltol=1e-3

.control
* IF tank with the LO idle: resonance, width and peak impedance
alter iif acmag=1
ac lin 281 0.6e9 1.0e9
let z_if = mag(v(xrx.if_p) - v(xrx.if_n))
meas ac f_tank max_at z_if
meas ac z_peak max z_if
let z_edge = z_peak/sqrt(2)
meas ac f_low when z_if=z_edge rise=1
meas ac f_high when z_if=z_edge fall=1
let q_tank = f_tank/(f_high - f_low)
echo "f_tank $&f_tank" > rf_block.keys
echo "q_tank $&q_tank" >> rf_block.keys
echo "r_tank $&z_peak" >> rf_block.keys
destroy all
reset
alter iif acmag=0

* Wanted, image and two-tone windows in one transient
save xrx.if_p xrx.if_n xrx.bbi_p xrx.bbi_n xrx.bbq_p xrx.bbq_n
tran 5p $&t_stop 0 20p
set wr_singlescale
set wr_vecnames
let if_d = v(xrx.if_p) - v(xrx.if_n)
let bbi_d = v(xrx.bbi_p) - v(xrx.bbi_n)
let bbq_d = v(xrx.bbq_p) - v(xrx.bbq_n)
wrdata rf_block.dat if_d bbi_d bbq_d
echo "want $&t_w1 $&v_side" >> rf_block.keys
echo "image $&t_w2 $&v_side" >> rf_block.keys
echo "pair_1 $&t_w3 $&a_1" >> rf_block.keys
echo "pair_2 $&t_w4 $&a_2" >> rf_block.keys
echo "pair_3 $&t_w5 $&a_3" >> rf_block.keys
echo "pair_4 $&t_w6 $&a_4" >> rf_block.keys
echo "window $&t_window" >> rf_block.keys
echo "tones $&f_rf $&f_image $&f_one $&f_two $&f_lo" >> rf_block.keys
.endc
.end
