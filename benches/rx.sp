* FERIT rx: conversion gain, image rejection and power
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* Test signal and windows
.param v_side=1.414e-3 f_rf=2.408e9 f_image=792e6 f_lo=1.6e9 f_bb=8e6
* The wanted tone leaves the baseband a tail of about 5 ns time constant
* once it is cancelled, still 40% of the image output after 20 ns and under
* 0.1% after 60 ns, so the image window starts 60 ns after the switch.
.param t_settle=40n t_wanted=250n t_resettle=60n t_image=125n
.param t_switch={t_settle+t_wanted} t_stop={t_settle+t_wanted+t_resettle+t_image}
.param a_image={v_side}
.csparam t_settle={t_settle} t_switch={t_switch} t_image_start={t_switch+t_resettle}
.csparam t_stop={t_stop} v_avail={v_side} f_bb={f_bb} vdd_v={vdd}
.csparam r_trap={6.283185307*f_image*lt_trap/q_trap}

.include $ROOT/benches/include/port.spice
.include $ROOT/benches/include/nodeset.spice

* Trapezoidal integration at the default reltol: gear at reltol=1e-3 read
* conversion gain 0.8 dB low (numerical damping of the Q 8 tanks), while
* trapezoidal at 1e-3 agrees with gear at 1e-4 within 0.1 dB in a third of
* the time.
.options reltol=1e-3

.control
save out_ip out_in out_qp out_qn xrx.t_p xrx.t_n vdd#branch
tran 5p $&t_stop 0 20p

* Baseband record for the projection
set wr_singlescale
set wr_vecnames
let out_i = v(out_ip) - v(out_in)
let out_q = v(out_qp) - v(out_qn)
wrdata baseband.dat out_i out_q
echo "wanted $&t_settle $&t_switch" > baseband.win
echo "image $&t_image_start $&t_stop" >> baseband.win
echo "v_avail $&v_avail" >> baseband.win
echo "f_bb $&f_bb" >> baseband.win

* Supply power and stack current over the wanted window
meas tran idd avg vdd#branch from=$&t_settle to=$&t_switch
meas tran vt_p avg v(xrx.t_p) from=$&t_settle to=$&t_switch
meas tran vt_n avg v(xrx.t_n) from=$&t_settle to=$&t_switch
let power_mw = -1e3 * idd * vdd_v
let stack_ma = 1e3 * (vt_p + vt_n) / r_trap
echo "power_mw = $&power_mw"
echo "stack_ma = $&stack_ma"
.endc
.end
