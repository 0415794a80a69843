* FERIT image: the 792 MHz tone alone, settled
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* Test signal and window
* With t_switch at zero the wanted tone and its cancelling copy start
* together and sum to nothing, so the image tone runs alone from the start.
.param v_side=1.414e-3 f_rf=2.408e9 f_image=792e6 f_lo=1.6e9 f_bb=8e6
.param t_settle=300n t_image=125n
.param t_switch=0 t_stop={t_settle+t_image}
.param a_image={v_side}
.csparam t_settle={t_settle} t_stop={t_stop} v_avail={v_side} f_bb={f_bb}

.include $ROOT/benches/include/port.spice
.include $ROOT/benches/include/nodeset.spice

* Same integration as the rx bench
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
echo "image $&t_settle $&t_stop" > baseband.win
echo "v_avail $&v_avail" >> baseband.win
echo "f_bb $&f_bb" >> baseband.win
.endc
.end
