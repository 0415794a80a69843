* FERIT pd: receiver supply current in power-down with the LO running
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

.param f_lo=1.6e9 t_lo_run=100n t_window=20n
.csparam t_a={t_lo_run-t_window} t_b={t_lo_run} t_c={t_lo_run+t_window}

* Receiver supply; the reference comes from a source of its own, so that
* Vdd carries the receiver's own current alone
Vdd vdd 0 {vdd}
Vref vref 0 {vdd}
Iref vref iref 10u
Ven en_drive 0 0

* RF port terminated, no tone
Rport_p rf_p 0 50
Rport_n rf_n 0 50

* LO1 running from the start
Vlo_p elo_p 0 pulse(-0.3 0.3 0 50p 50p {0.5/f_lo-50p} {1/f_lo})
Vlo_n elo_n 0 pulse(-0.3 0.3 {0.5/f_lo} 50p 50p {0.5/f_lo-50p} {1/f_lo})
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

.include $ROOT/benches/include/receiver.spice

.options reltol=1e-3

.control
save vdd#branch xrx.i_p xrx.i_n xrx.q_p xrx.q_n
tran 10p $&t_c

* Mean current over two windows of 32 LO periods after 80 ns of LO
meas tran i_early avg vdd#branch from=$&t_a to=$&t_b
meas tran i_late avg vdd#branch from=$&t_b to=$&t_c
let pd_ua = -1e6 * i_late
let pd_moved_ua = 1e6 * abs(i_late - i_early)
echo "pd_moved_ua = $&pd_moved_ua"

* Every divider output held low, so every IF switch is off
meas tran i_p_max max v(xrx.i_p) from=$&t_b to=$&t_c
meas tran i_n_max max v(xrx.i_n) from=$&t_b to=$&t_c
meas tran q_p_max max v(xrx.q_p) from=$&t_b to=$&t_c
meas tran q_n_max max v(xrx.q_n) from=$&t_b to=$&t_c
let lo2_max_v = max(max(i_p_max, i_n_max), max(q_p_max, q_n_max))
echo "lo2_max_v = $&lo2_max_v"

* A current still moving by a tenth of the 1 uA row, or an IF switch
* driven, prints a failing figure
if pd_moved_ua > 0.1
  let pd_ua = 1e6
end
if lo2_max_v > 0.1
  let pd_ua = 1e6
end
echo "pd_ua = $&pd_ua"
.endc
.end
