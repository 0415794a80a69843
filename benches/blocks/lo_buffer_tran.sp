lo_buffer output levels, swing and edges into its real load

Vdd vdd 0 {vdd}
Vlo vdd vlo 0
Vdiv vdd vdiv 0
Iib vlo ib 20u

* LO1 1.6 GHz square wave, 0.6 V peak to peak per side, 40 ps 10-90 edges, 50 ohm per side
Vsp sp 0 pwl(0 0 25p 0.3 287.5p 0.3 337.5p -0.3 600p -0.3 650p 0.3) r=25p
Vsn sn 0 pwl(0 0 25p -0.3 287.5p -0.3 337.5p 0.3 600p 0.3 650p -0.3) r=25p
Rsp sp lo_in_p 50
Rsn sn lo_in_n 50

* load with the quad gates through their coupling caps, and the divider
xbuf vlo 0 vlo ib lo_in_p lo_in_n lo_p lo_n lo_buffer
xqp lo_p 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xqn lo_n 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xdiv vdiv 0 vdiv ib_div_xdiv lo_p lo_n i_p i_n q_p q_n div2
xlip i_p 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xlin i_n 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xlqp q_p 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xlqn q_n 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1

.options method=gear reltol=1e-4
.control
save lo_p lo_n i(Vlo)
tran 2p 8.125n

* measure levels and current over five whole periods
meas tran hp max v(lo_p) from=5n to=8.125n > /dev/null
meas tran lp min v(lo_p) from=5n to=8.125n > /dev/null
meas tran hn max v(lo_n) from=5n to=8.125n > /dev/null
meas tran ln min v(lo_n) from=5n to=8.125n > /dev/null
meas tran ap avg v(lo_p) from=5n to=8.125n > /dev/null
meas tran an avg v(lo_n) from=5n to=8.125n > /dev/null
meas tran idd avg i(Vlo) from=5n to=8.125n > /dev/null
let swing_p = hp - lp
let swing_n = hn - ln
let dc = (ap + an) / 2
let supply_ma = idd * 1e3

* time the 10-90 edges of lo_p
let v10 = lp + 0.1 * swing_p
let v90 = lp + 0.9 * swing_p
meas tran t1 when v(lo_p)=$&v10 rise=1 from=5n > /dev/null
meas tran t2 when v(lo_p)=$&v90 rise=1 from=$&t1 > /dev/null
meas tran t3 when v(lo_p)=$&v90 fall=1 from=5n > /dev/null
meas tran t4 when v(lo_p)=$&v10 fall=1 from=$&t3 > /dev/null
let tr = t2 - t1
let tf = t4 - t3
let rise_ps = tr * 1e12
let fall_ps = tf * 1e12
echo "dc_v = $&dc"
echo "swing_p_v = $&swing_p"
echo "swing_n_v = $&swing_n"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "supply_ma = $&supply_ma"
.endc
.end
