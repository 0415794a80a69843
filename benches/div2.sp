* FERIT div2: quadrature error behind the LO buffer's output
.param f_lo=1.6e9 t_settle=50n t_window=10n
.csparam f_lo={f_lo} t_settle={t_settle} t_window={t_window} vdd_v={vdd}

* Supply of the divider alone, and the 20 uA that the bias cell's Mdiv sources into ib
Vdd vdd 0 {vdd}
Vdiv vdd vdd_div 0
Iib vdd ib 20u

* LO1 as lo_buffer gives it: 0.6 V peak to peak per side in antiphase around
* vdd - 0.3 V, 130 ps 10-90% edges (162.5 ps full ramps), through its 326 ohm
* loads. Both sides start from the common mode, so the clock coupling
* capacitors carry no charge to decay.
Vlo_p elo_p 0 pwl(0 {vdd-0.3} 81.25p {vdd} 231.25p {vdd} 393.75p {vdd-0.6}
+ 543.75p {vdd-0.6} 706.25p {vdd}) r=81.25p
Vlo_n elo_n 0 pwl(0 {vdd-0.3} 81.25p {vdd-0.6} 231.25p {vdd-0.6} 393.75p {vdd}
+ 543.75p {vdd} 706.25p {vdd-0.6}) r=81.25p
Rlo_p elo_p clk_p 326
Rlo_n elo_n clk_n 326

* Divider, enabled
xdut vdd_div 0 vdd_div ib clk_p clk_n i_p i_n q_p q_n div2

* Each output drives two IF switch gates (8 um, 4 fingers) whose channels sit
* at vb, and 10 fF of wire
Vvb vb 0 0.25
xg_ip_1 vb i_p vb 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg_ip_2 vb i_p vb 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg_in_1 vb i_n vb 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg_in_2 vb i_n vb 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg_qp_1 vb q_p vb 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg_qp_2 vb q_p vb 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg_qn_1 vb q_n vb 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xg_qn_2 vb q_n vb 0 sg13_lv_nmos w=8u l=0.13u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u
xw_i_p i_p 0 cparasitic C=10f
xw_i_n i_n 0 cparasitic C=10f
xw_q_p q_p 0 cparasitic C=10f
xw_q_n q_n 0 cparasitic C=10f

.options method=gear reltol=1e-4

.control
save i_p i_n q_p q_n vdiv#branch
let t_a = t_settle
let t_b = t_settle + t_window
let t_c = t_settle + 2 * t_window
tran 2p $&t_c

* Project the 800 MHz fundamental of I and Q over two windows of eight whole
* periods and keep the second. The clock gates are biased through about
* 50 kohm behind their coupling capacitors, a time constant near 12 ns, so
* the windows start after 50 ns. The two windows must agree, which shows
* that the divider has locked and settled before the figure is read.
linearize i_p i_n q_p q_n vdiv#branch
let t = time
let w0 = pi * f_lo
let di = v(i_p) - v(i_n)
let dq = v(q_p) - v(q_n)
let win_a = (t ge t_a) & (t lt t_b)
let win_b = (t ge t_b) & (t lt t_c)
let zi_a = mean(di * win_a * cos(w0 * t)) + j(mean(di * win_a * sin(w0 * t)))
let zq_a = mean(dq * win_a * cos(w0 * t)) + j(mean(dq * win_a * sin(w0 * t)))
let zi = mean(di * win_b * cos(w0 * t)) + j(mean(di * win_b * sin(w0 * t)))
let zq = mean(dq * win_b * cos(w0 * t)) + j(mean(dq * win_b * sin(w0 * t)))
let err_a = abs(abs(ph(zq_a / zi_a) * 180 / pi) - 90)
let quad_err_deg = abs(abs(ph(zq / zi) * 180 / pi) - 90)
let settle_drift_deg = abs(quad_err_deg - err_a)

* Check the lock: the fundamental of I must be that of a rail-to-rail
* differential square wave, 4 / pi of the supply
let amp_i = 2 * abs(zi) / mean(win_b)
let lock_ratio = amp_i / (4 * vdd_v / pi)

* Duty cycle of each output and the supply power over the same window
let nwin = mean(win_b)
let duty_ip = mean((v(i_p) gt vdd_v / 2) * win_b) / nwin * 100
let duty_in = mean((v(i_n) gt vdd_v / 2) * win_b) / nwin * 100
let duty_qp = mean((v(q_p) gt vdd_v / 2) * win_b) / nwin * 100
let duty_qn = mean((v(q_n) gt vdd_v / 2) * win_b) / nwin * 100
let power_mw = mean(vdiv#branch * win_b) / nwin * vdd_v * 1e3

echo "quad_err_deg = $&quad_err_deg"
echo "settle_drift_deg = $&settle_drift_deg"
echo "lock_ratio = $&lock_ratio"
echo "duty_ip = $&duty_ip"
echo "duty_in = $&duty_in"
echo "duty_qp = $&duty_qp"
echo "duty_qn = $&duty_qn"
echo "power_mw = $&power_mw"
.endc
.end
