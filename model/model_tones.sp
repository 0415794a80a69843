* FERIT receiver model with one or two RF tones
.include model_card.spice

* Tones (available voltage per tone) and window
.param f_lo=1.6e9 f_one=@F1@ a_one=@A1@ f_two=@F2@ a_two=@A2@
.param t_settle=@SETTLE@ t_window=@WINDOW@ t_stop={t_settle+t_window}
.csparam t_settle={t_settle} t_stop={t_stop}

* Supply
Vdd vdd 0 {vdd}

* RF port, two 50 ohm halves in antiphase
Bport_p e_p 0 v = {a_one}*sin(6.283185307*{f_one}*time) + {a_two}*sin(6.283185307*{f_two}*time)
Eport_n e_n 0 e_p 0 -1
Rport_p e_p rf_p 50
Rport_n e_n rf_n 50

* LO1 as the receiver bench drives it, 0.6 V peak to peak per side
Vlo_p elo_p 0 pulse(-0.3 0.3 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
Vlo_n elo_n 0 pulse(-0.3 0.3 {0.5/f_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Rlo_p elo_p lo1_p 50
Rlo_n elo_n lo1_n 50

* Quadrature LO2, rail to rail as the divider gives it, I on LO1's rising edges
.param t_lo2={2/f_lo}
Vlo2_ip ei_p 0 pulse(0 {vdd} 0 40p 40p {t_lo2/2-40p} {t_lo2})
Vlo2_in ei_n 0 pulse(0 {vdd} {t_lo2/2} 40p 40p {t_lo2/2-40p} {t_lo2})
Vlo2_qp eq_p 0 pulse(0 {vdd} {t_lo2/4} 40p 40p {t_lo2/2-40p} {t_lo2})
Vlo2_qn eq_n 0 pulse(0 {vdd} {3*t_lo2/4} 40p 40p {t_lo2/2-40p} {t_lo2})
Rlo2_ip ei_p lo2i_p 50
Rlo2_in ei_n lo2i_n 50
Rlo2_qp eq_p lo2q_p 50
Rlo2_qn eq_n lo2q_n 50

* Output loads
Rload_ip out_ip 0 10k
Cload_ip out_ip 0 1p
Rload_in out_in 0 10k
Cload_in out_in 0 1p
Rload_qp out_qp 0 10k
Cload_qp out_qp 0 1p
Rload_qn out_qn 0 10k
Cload_qn out_qn 0 1p

Nrx vdd 0 rf_p rf_n lo1_p lo1_n lo2i_p lo2i_n lo2q_p lo2q_n out_ip out_in out_qp out_qn ferit_model

* The model runs fast, so it can afford a tight tolerance, which keeps its
* third-order products clear of the integration error at low levels
.options reltol=1e-5 vntol=1e-9

.control
save out_ip out_in out_qp out_qn
tran 10p $&t_stop 0 1p

* Resample on a 10 ps grid, fine enough that the interpolated LO ripple
* leaves the third-order bins alone, and lighter to project
linearize out_ip out_in out_qp out_qn
set wr_singlescale
set wr_vecnames
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata model.dat out_i out_q
.endc
.end
