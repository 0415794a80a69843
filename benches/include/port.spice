* FERIT bench port, LO, loads and receiver

* Supply and bias reference
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Ven en_drive 0 {vdd}

* RF port, two 50 ohm halves in antiphase
* The wanted tone runs from t = 0 to t_switch, where a copy in antiphase
* cancels it exactly, and the image tone (amplitude a_image) takes over.
Vwant_p ew_p 0 dc 0 ac 0.5 sin(0 {v_side} {f_rf} 0 0 0)
Vcancel_p ec_p ew_p sin(0 {-v_side} {f_rf} {t_switch} 0 {360*(f_rf*t_switch - floor(f_rf*t_switch))})
Vimage_p ei_p ec_p sin(0 {a_image} {f_image} {t_switch} 0 0)
Rport_p ei_p rf_p 50 temp=-10.15
Vwant_n ew_n 0 dc 0 ac 0.5 180 sin(0 {-v_side} {f_rf} 0 0 0)
Vcancel_n ec_n ew_n sin(0 {v_side} {f_rf} {t_switch} 0 {360*(f_rf*t_switch - floor(f_rf*t_switch))})
Vimage_n ei_n ec_n sin(0 {-a_image} {f_image} {t_switch} 0 0)
Rport_n ei_n rf_n 50 temp=-10.15

* LO1, 0.6 V peak to peak open circuit per side, 40 ps 10-90% edges
* The n side starts half a period late, so both sides begin at the same
* level and the buffer's input coupling sees no differential step.
Vlo_p elo_p 0 pulse(-0.3 0.3 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
Vlo_n elo_n 0 pulse(-0.3 0.3 {0.5/f_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

.include $ROOT/benches/include/receiver.spice
