* FERIT RF section alone: stack and LO buffer into a load that stands for the IF mixers
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* The RF section is simulated without the rest of the receiver, so that the
* model's RF gain does not come from the circuit that model_cg compares the
* model with. Its real sources stay: the 100 ohm port, LO1 through
* lo_buffer, and the bias cell. Its loads are fixed stand-ins, each a series
* R and C per side, the impedance that the real next stage showed at its
* fundamental (benches/blocks/rf_load.sp at tt, the receiver's circuits of
* commit 872aba4, measured by benches/blocks/rf_load.tcl):
*   IF mixers (I and Q together) at 808 MHz: 533 ohm and 0.240 pF per side
*     (450 to 662 ohm and 0.220 to 0.242 pF over the four corners)
*   div2's clock input at 1.6 GHz: 574 ohm and 36 fF per side
*     (537 to 598 ohm, 35.8 to 36.8 fF)
.param r_mix=533 c_mix=0.240p r_div=574 c_div=36f

* Tones, levels (dBm per tone, available) and windows
.param v_side=1.414e-3 f_rf=2.408e9 f_image=792e6 f_lo=1.6e9 f_if=808e6
* Two tones put their IF products clear of LO2 +- the baseband products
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
.csparam f_rf={f_rf} f_image={f_image} f_lo={f_lo} f_one={f_one} f_two={f_two} vdd_v={vdd}

* Supplies, the stack's own for its power, and the bias reference
Vdd vdd 0 {vdd}
Vdd_lm vdd_lm 0 {vdd}
Iref vdd iref 10u
xbias vdd 0 vdd iref ib_lna ib_lo ib_div ib_bbi ib_bbq vb bias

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

* The stack with its coils, and the LO buffer, as in ferit_rx
xlg_p rf_p g_p coil l={lg_gate} q={q_gate} f={f_band}
xlg_n rf_n g_n coil l={lg_gate} q={q_gate} f={f_band}
xlm vdd_lm 0 vdd ib_lna g_p g_n s_p s_n t_p t_n lo_p lo_n if_p if_n lna_mixer
xls_p s_p t_p coil l={ls_source} q={q_source} f={f_band}
xls_n s_n t_n coil l={ls_source} q={q_source} f={f_band}
xlt_p t_p 0 coil l={lt_trap} q={q_trap} f={f_image}
xlt_n t_n 0 coil l={lt_trap} q={q_trap} f={f_image}
xlif if_p if_n vdd_lm coil_ct l={lif_half} q={q_if} f={f_if} k={kif}
xlob vdd 0 vdd ib_lo lo_in_p lo_in_n lo_p lo_n lo_buffer

* Stand-ins for the IF mixers and for div2's clock input
Rmix_p if_p mix_p {r_mix}
Cmix_p mix_p 0 {c_mix}
Rmix_n if_n mix_n {r_mix}
Cmix_n mix_n 0 {c_mix}
Rdiv_p lo_p div_p {r_div}
Cdiv_p div_p 0 {c_div}
Rdiv_n lo_n div_n {r_div}
Cdiv_n div_n 0 {c_div}

* Wire loads as in ferit_rx
xw_lo_p lo_p 0 cparasitic C=20f
xw_lo_n lo_n 0 cparasitic C=20f
xw_if_p if_p 0 cparasitic C=20f
xw_if_n if_n 0 cparasitic C=20f

* IF test current for the tank's shape, open during the transient
Iif if_p if_n dc 0 ac 0

.options reltol=1e-3

.control
* IF tank with the LO idle: resonance, width and peak impedance
alter iif acmag=1
ac lin 281 0.6e9 1.0e9
let z_if = mag(v(if_p) - v(if_n))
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

* Wanted, image and two-tone windows in one transient. Steps of at most
* 10 ps: at 20 ps the integration error left a floor about -78 dB below
* 1 V at the IF in the third-order bins, 7 dB over the lowest level's
* product, and the slope read 2.2 (tt, run of the first cut of this deck)
save if_p if_n vdd_lm#branch
tran 2p $&t_stop 0 10p
meas tran i_lm avg vdd_lm#branch from=$&t_w1 to=$&t_w2
let p_lna_mixer = -1e3 * vdd_v * i_lm
set wr_singlescale
set wr_vecnames
let if_d = v(if_p) - v(if_n)
wrdata rf_block.dat if_d
echo "want $&t_w1 $&v_side" >> rf_block.keys
echo "image $&t_w2 $&v_side" >> rf_block.keys
echo "pair_1 $&t_w3 $&a_1" >> rf_block.keys
echo "pair_2 $&t_w4 $&a_2" >> rf_block.keys
echo "pair_3 $&t_w5 $&a_3" >> rf_block.keys
echo "pair_4 $&t_w6 $&a_4" >> rf_block.keys
echo "window $&t_window" >> rf_block.keys
echo "tones $&f_rf $&f_image $&f_one $&f_two $&f_lo" >> rf_block.keys
echo "power_mw $&p_lna_mixer" >> rf_block.keys
.endc
.end
