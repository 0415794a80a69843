div2 I/Q phase behind the LO buffer

Vdd vdd 0 {vdd}
Vlo vdd vlo 0
Vdiv vdd vdiv 0
Iib vlo ib 20u
Iib_div vdd ib_div 20u

* LO1 1.6 GHz square wave from 0 V, 40 ps 10-90 edges, 50 ohm per side
Vsp sp 0 pwl(0 0 25p 0.3 287.5p 0.3 337.5p -0.3 600p -0.3 650p 0.3) r=25p
Vsn sn 0 pwl(0 0 25p -0.3 287.5p -0.3 337.5p 0.3 600p 0.3 650p -0.3) r=25p
Rsp sp lo_in_p 50
Rsn sn lo_in_n 50

* place the blocks and their loads
xbuf vlo 0 vlo ib lo_in_p lo_in_n lo_p lo_n lo_buffer
xqp lo_p 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xqn lo_n 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xdiv vdiv 0 vdiv ib_div lo_p lo_n i_p i_n q_p q_n div2
xlip i_p 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xlin i_n 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xlqp q_p 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xlqn q_n 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1

.options method=gear reltol=1e-4
.control
save i_p i_n q_p q_n i(Vlo) i(Vdiv)
tran 2p 20n

* average the supply currents
meas tran ilo avg i(Vlo) from=10n to=20n > /dev/null
meas tran idiv avg i(Vdiv) from=10n to=20n > /dev/null
let lo_buffer_ma = ilo * 1e3
let div2_ma = idiv * 1e3
echo "lo_buffer_ma = $&lo_buffer_ma"
echo "div2_ma = $&div2_ma"

* project the 800 MHz fundamental over eight whole periods after 10 ns of settling
linearize i_p i_n q_p q_n
let t = time
let win = (t ge 10n) & (t lt 20n)
let w0 = 2 * pi * 800e6
let di = (v(i_p) - v(i_n)) * win
let dq = (v(q_p) - v(q_n)) * win
let zi = mean(di * cos(w0 * t)) + j(mean(di * sin(w0 * t)))
let zq = mean(dq * cos(w0 * t)) + j(mean(dq * sin(w0 * t)))
let lag = ph(zq / zi) * 180 / pi
let phase_err_deg = abs(abs(lag) - 90)

* measure the duty cycle of each output in the same window
let vs = vecmax(v(i_p))
let duty_ip = mean((v(i_p) gt vs / 2) * win) / mean(win) * 100
let duty_in = mean((v(i_n) gt vs / 2) * win) / mean(win) * 100
let duty_qp = mean((v(q_p) gt vs / 2) * win) / mean(win) * 100
let duty_qn = mean((v(q_n) gt vs / 2) * win) / mean(win) * 100
echo "phase_err_deg = $&phase_err_deg"
echo "duty_ip = $&duty_ip"
echo "duty_in = $&duty_in"
echo "duty_qp = $&duty_qp"
echo "duty_qn = $&duty_qn"
.endc
.end
