* lo_buffer swing, edges and supply into the quad and the divider
.include $ROOT/benches/blocks/lna_mixer_coils.sp

.param f_lo=1.6e9
.csparam f_lo={f_lo} vdd_v={vdd}

* Supplies, one for each block
Vdd vdd 0 {vdd}
Vlo vdd vdd_lo 0
Vdiv vdd vdd_div 0
Vlm vdd vdd_lm 0
Vbias vdd vdd_bias 0
Iref vdd_bias iref 10u

* LO1, 0.6 V peak to peak open circuit per side, 40 ps 10-90% edges
* Both sides start from 0 V, the LO's mean, so that the operating point
* leaves no charge on the input coupling to decay through the
* common-mode divider (about 8 ns).
Vlo_p elo_p 0 pwl(0 0 25p 0.3 287.5p 0.3 337.5p -0.3 600p -0.3 650p 0.3) r=25p
Vlo_n elo_n 0 pwl(0 0 25p -0.3 287.5p -0.3 337.5p 0.3 600p 0.3 650p -0.3) r=25p
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

* Buffer on the bias cell, enabled
xbias vdd_bias 0 vdd_bias iref ib_lna ib_lo ib_div ib_bbi ib_bbq vb bias
xlob vdd_lo 0 vdd_lo ib_lo lo_in_p lo_in_n lo_p lo_n lo_buffer

* Real loads: the stack's quad with its coils and an idle port, the divider
* with its IF switch gates, and the wiring of the receiver
Rrf_p rf_pin_p 0 50
Rrf_n rf_pin_n 0 50
xlm vdd_lm vdd_lm rf_pin_p rf_pin_n lo_p lo_n if_p if_n ib_lna s_p s_n t_p t_n t_p t_n lna_mixer_env
xdiv vdd_div 0 vdd_div ib_div lo_p lo_n i_p i_n q_p q_n div2
xsw_i_p i_p 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xsw_i_n i_n 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xsw_q_p q_p 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xsw_q_n q_n 0 cap_cmim w=6.3e-6 l=6.3e-6 m=1
xw_lo_p lo_p 0 cparasitic C=20f
xw_lo_n lo_n 0 cparasitic C=20f

.nodeset v(xdiv.ap)={vdd} v(xdiv.an)=0
.options method=gear reltol=1e-4

.control
save lo_p lo_n vlo#branch
* The loads' coupling capacitors take about 40 ns to settle, so the levels
* are read over the last two windows of 16 periods and compared.
let period = 1/f_lo
let t_a = 48 * period
let t_b = 64 * period
let t_c = 80 * period
tran 1p $&t_c 0 2p

* Levels and supply over each window
meas tran hp_a max v(lo_p) from=$&t_a to=$&t_b
meas tran lp_a min v(lo_p) from=$&t_a to=$&t_b
meas tran hp max v(lo_p) from=$&t_b to=$&t_c
meas tran lp min v(lo_p) from=$&t_b to=$&t_c
meas tran hn max v(lo_n) from=$&t_b to=$&t_c
meas tran ln min v(lo_n) from=$&t_b to=$&t_c
meas tran ap avg v(lo_p) from=$&t_b to=$&t_c
meas tran an avg v(lo_n) from=$&t_b to=$&t_c
meas tran idd_a avg vlo#branch from=$&t_a to=$&t_b
meas tran idd avg vlo#branch from=$&t_b to=$&t_c
let swing_p = hp - lp
let swing_n = hn - ln
let swing_drift = swing_p - (hp_a - lp_a)
let dc = (ap + an) / 2
let supply_ma = 1e3 * idd
let supply_drift_ua = 1e6 * (idd - idd_a)
let power_mw = supply_ma * vdd_v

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
if 1e12 * fall_p > edge_ps
  let edge_ps = 1e12 * fall_p
end
if 1e12 * rise_n > edge_ps
  let edge_ps = 1e12 * rise_n
end
if 1e12 * fall_n > edge_ps
  let edge_ps = 1e12 * fall_n
end
let rise_ps = 1e12 * rise_p
let fall_ps = 1e12 * fall_p

* Report
let swing_v = swing_p
if swing_n < swing_v
  let swing_v = swing_n
end
echo "dc_v = $&dc"
echo "swing_p_v = $&swing_p"
echo "swing_n_v = $&swing_n"
echo "swing_v = $&swing_v"
echo "swing_drift_v = $&swing_drift"
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "edge_ps = $&edge_ps"
echo "supply_ma = $&supply_ma"
echo "supply_drift_ua = $&supply_drift_ua"
echo "power_mw = $&power_mw"
.endc
.end
