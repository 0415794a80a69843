* FERIT startup: supply ramp with the LO idle, then the LO starts
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

.param f_lo=1.6e9 t_ramp=1u t_hold=200u t_run=45n
.param t_lo={t_ramp+t_hold} t_stop={t_ramp+t_hold+t_run}
.csparam t_ramp={t_ramp} t_lo={t_lo} t_stop={t_stop} f_lo={f_lo} vdd_v={vdd}

* Supply, reference and en ramp together
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Iref vdd iref pwl(0 0 {t_ramp} 10u)
Ven en_drive 0 pwl(0 0 {t_ramp} {vdd})

* RF port terminated, no tone
Rport_p rf_p 0 50
Rport_n rf_n 0 50

* LO1 idle at its low level until t_lo
Vlo_p elo_p 0 pulse(-0.3 0.3 {t_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Vlo_n elo_n 0 pulse(-0.3 0.3 {t_lo+0.5/f_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

.include $ROOT/benches/include/receiver.spice

* Gear, because trapezoidal integration rang on stiff nodes at the 20 ns
* steps of the idle LO; the LO's edges force small steps after it starts
* A 1e12 ohm shunt on every node (1 pA a volt) and reltol 1e-4: with the
* drawn bias cell the ramp stopped at its iref node with a timestep too
* small, at ss_cold without the shunt and at ss_hot with it alone
.options method=gear reltol=1e-4 rshunt=1e12

.control
save vdd#branch out_ip out_in out_qp out_qn xrx.i_p xrx.i_n xrx.q_p xrx.q_n
tran 20n $&t_stop 0 20n uic

set wr_singlescale
set wr_vecnames
let idd = -vdd#branch
let i_p = v(xrx.i_p)
let i_n = v(xrx.i_n)
let q_p = v(xrx.q_p)
let q_n = v(xrx.q_n)
wrdata startup.dat idd out_ip out_in out_qp out_qn i_p i_n q_p q_n
echo "start $&t_ramp" > startup.win
echo "lo_start $&t_lo" >> startup.win
echo "vdd $&vdd_v" >> startup.win
echo "f_lo $&f_lo" >> startup.win
.endc
.end
