* FERIT lo_buffer: swing and edges into stand-ins for the quad and the divider
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

.param f_lo=1.6e9
.csparam f_lo={f_lo} vdd_v={vdd}

* Supply, and the 20 uA that the bias cell sources into ib_lo from its pMOS
* mirror (twice its 10 uA reference)
Vdd vdd 0 {vdd}
Iib vdd ib 20u

* LO1 from 50 ohm per side, 0.6 V peak to peak open circuit, antiphase,
* 40 ps 10-90% edges. Both sides start from the LO's mean, so that the
* operating point leaves no charge on the input coupling.
Vlo_p elo_p 0 pwl(0 0 25p 0.3 287.5p 0.3 337.5p -0.3 600p -0.3 650p 0.3) r=25p
Vlo_n elo_n 0 pwl(0 0 25p -0.3 287.5p -0.3 337.5p 0.3 600p 0.3 650p -0.3) r=25p
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

xlob vdd 0 vdd ib lo_in_p lo_in_n lo_p lo_n lo_buffer

* Loads per side: the stack's quad gates (90 ohm and 86 fF), div2's clock
* input (574 ohm and 36 fF) and 20 fF of wiring, as model/rf_block.sp and
* model/if_block.sp stand them in
Rquad_p lo_p quad_p 90
Cquad_p quad_p 0 86f
Rquad_n lo_n quad_n 90
Cquad_n quad_n 0 86f
Rdiv_p lo_p div_p 574
Cdiv_p div_p 0 36f
Rdiv_n lo_n div_n 574
Cdiv_n div_n 0 36f
Cw_p lo_p 0 20f
Cw_n lo_n 0 20f

.options method=gear reltol=1e-4 klu

.control
save lo_p lo_n vdd#branch
* Read the levels over two windows of 16 periods after 30 ns, and compare
let period = 1/f_lo
let t_a = 48 * period
let t_b = 64 * period
let t_c = 80 * period
tran 1p $&t_c 0 2p

* Swing per side over each window
meas tran hp_a max v(lo_p) from=$&t_a to=$&t_b
meas tran lp_a min v(lo_p) from=$&t_a to=$&t_b
meas tran hn_a max v(lo_n) from=$&t_a to=$&t_b
meas tran ln_a min v(lo_n) from=$&t_a to=$&t_b
meas tran hp max v(lo_p) from=$&t_b to=$&t_c
meas tran lp min v(lo_p) from=$&t_b to=$&t_c
meas tran hn max v(lo_n) from=$&t_b to=$&t_c
meas tran ln min v(lo_n) from=$&t_b to=$&t_c
meas tran idd avg vdd#branch from=$&t_b to=$&t_c
let swing_p = hp - lp
let swing_n = hn - ln
let drift_p = abs(swing_p - (hp_a - lp_a))
let drift_n = abs(swing_n - (hn_a - ln_a))
let swing_drift = drift_p
if drift_n > swing_drift
  let swing_drift = drift_n
end
let power_mw = -1e3 * idd * vdd_v

* Mean 10-90% edges of both outputs over the last window
let rise_p = 0
let fall_p = 0
let rise_n = 0
let fall_n = 0
let edges = 8
let k = 1
while k le edges
  let p10 = lp + 0.1 * swing_p
  let p90 = lp + 0.9 * swing_p
  let n10 = ln + 0.1 * swing_n
  let n90 = ln + 0.9 * swing_n
  meas tran t1 when v(lo_p)=$&p10 rise=$&k from=$&t_b > /dev/null
  meas tran t2 when v(lo_p)=$&p90 rise=1 from=$&t1 > /dev/null
  meas tran t3 when v(lo_p)=$&p90 fall=$&k from=$&t_b > /dev/null
  meas tran t4 when v(lo_p)=$&p10 fall=1 from=$&t3 > /dev/null
  meas tran t5 when v(lo_n)=$&n10 rise=$&k from=$&t_b > /dev/null
  meas tran t6 when v(lo_n)=$&n90 rise=1 from=$&t5 > /dev/null
  meas tran t7 when v(lo_n)=$&n90 fall=$&k from=$&t_b > /dev/null
  meas tran t8 when v(lo_n)=$&n10 fall=1 from=$&t7 > /dev/null
  let rise_p = rise_p + (t2 - t1) / edges
  let fall_p = fall_p + (t4 - t3) / edges
  let rise_n = rise_n + (t6 - t5) / edges
  let fall_n = fall_n + (t8 - t7) / edges
  let k = k + 1
end
let edge_ps = 1e12 * rise_p
if 1e12 * rise_n > edge_ps
  let edge_ps = 1e12 * rise_n
end
let fall_ps = 1e12 * fall_p
if 1e12 * fall_n > fall_ps
  let fall_ps = 1e12 * fall_n
end

* Report the lower side
let lob_swing_v = swing_p
if swing_n < lob_swing_v
  let lob_swing_v = swing_n
end
echo "lob_swing_v = $&lob_swing_v"
echo "swing_p_v = $&swing_p"
echo "swing_n_v = $&swing_n"
echo "swing_drift_v = $&swing_drift"
echo "edge_ps = $&edge_ps"
echo "fall_ps = $&fall_ps"
echo "power_mw = $&power_mw"
.endc
.end
