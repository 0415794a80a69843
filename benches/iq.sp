* FERIT iq: I/Q balance with mismatch in every device
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* Test signal and window
.param v_side=1.414e-3 f_rf=2.408e9 f_image=792e6 f_lo=1.6e9 f_bb=8e6
.param t_settle=40n t_wanted=125n
.param t_switch={t_settle+t_wanted+1u} t_stop={t_settle+t_wanted}
.param a_image=0
.csparam t_settle={t_settle} t_stop={t_stop} v_avail={v_side} f_bb={f_bb}

.include $ROOT/benches/include/port.spice
.include $ROOT/benches/include/nodeset.spice

* Trapezoidal integration at the default reltol: gear at reltol=1e-3 read
* conversion gain 0.8 dB low (numerical damping of the Q 8 tanks), while
* trapezoidal at 1e-3 agrees with gear at 1e-4 within 0.1 dB in a third of
* the time.
.options reltol=1e-3

.control
save out_ip out_in out_qp out_qn
tran 5p $&t_stop 0 20p

* Baseband record for the projection
set wr_singlescale
set wr_vecnames
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata baseband.dat out_i out_q
echo "wanted $&t_settle $&t_stop" > baseband.win
echo "v_avail $&v_avail" >> baseband.win
echo "f_bb $&f_bb" >> baseband.win
.endc
.end
