* lo_buffer power-down current with the LO running, and its wake
.param f_lo=1.6e9 t_on=300n t_stop=1.3u
.csparam f_lo={f_lo} t_on={t_on} t_stop={t_stop}

* Buffer supply, and its 20 uA reference from a source of its own that
* follows en, so that the wake is the buffer's alone (the bias cell's own
* wake is judged by the receiver's wake bench)
Vdd vdd 0 {vdd}
Vlo vdd vdd_lo 0
Iib vdd ib_lo pwl(0 0 {t_on} 0 {t_on+100p} 20u)

* en low until t_on, then high, through 1 kohm with a 100 ps edge
Ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+100p} {vdd})
Ren en_drive en 1k

* LO1 running throughout, both sides from 0 V
Vlo_p elo_p 0 pwl(0 0 25p 0.3 287.5p 0.3 337.5p -0.3 600p -0.3 650p 0.3) r=25p
Vlo_n elo_n 0 pwl(0 0 25p -0.3 287.5p -0.3 337.5p 0.3 600p 0.3 650p -0.3) r=25p
Rlo_p elo_p lo_in_p 50
Rlo_n elo_n lo_in_n 50

xlob vdd_lo 0 en ib_lo lo_in_p lo_in_n lo_p lo_n lo_buffer

* Output loads: wiring, and the quad and divider inputs as fixed capacitors.
* Their coupling is AC, so they carry no DC and set no leakage.
xw_lo_p lo_p 0 cparasitic C=20f
xw_lo_n lo_n 0 cparasitic C=20f
xq_p lo_p 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1
xq_n lo_n 0 cap_cmim w=8.1e-6 l=8.1e-6 m=1

.options method=gear reltol=1e-4

.control
save vlo#branch ib_lo xlob.vcm lo_p lo_n
tran 2.5p $&t_stop 0 5p

* Power-down current over two windows of 128 LO periods before en rises
let period = 1/f_lo
let t_b = t_on - 128 * period
let t_a = t_b - 128 * period
meas tran i_early avg vlo#branch from=$&t_a to=$&t_b
meas tran i_late avg vlo#branch from=$&t_b to=$&t_on
meas tran lo_p_min min v(lo_p) from=$&t_b to=$&t_on
meas tran lo_n_min min v(lo_n) from=$&t_b to=$&t_on
let pd_ua = 1e6 * i_late
let pd_moved_ua = 1e6 * abs(i_late - i_early)
let out_rest_v = lo_p_min
if lo_n_min < out_rest_v
  let out_rest_v = lo_n_min
end

echo "pd_ua = $&pd_ua"
echo "pd_moved_ua = $&pd_moved_ua"
echo "out_rest_v = $&out_rest_v"

* Means over each LO period on a uniform grid of 250 points a period,
* because the LO ripples the supply and both bias nodes
linearize vlo#branch ib_lo xlob.vcm
let period = 1/f_lo
let n_period = 250
let t_u = time
let n = length(t_u)
let t_period = t_u[n_period, n - 1]
let q = integ(vlo#branch)
let q_end = q[n_period, n - 1]
let q_start = q[0, n - 1 - n_period]
let i_period = (q_end - q_start) / period
let q = integ(ib_lo)
let q_end = q[n_period, n - 1]
let q_start = q[0, n - 1 - n_period]
let ib_period = (q_end - q_start) / period
let q = integ(xlob.vcm)
let q_end = q[n_period, n - 1]
let q_start = q[0, n - 1 - n_period]
let vcm_period = (q_end - q_start) / period

* Settled values over the last 100 ns
let t_settled = t_stop - 100n
meas tran i_settled avg vlo#branch from=$&t_settled to=$&t_stop
meas tran ib_settled avg ib_lo from=$&t_settled to=$&t_stop
meas tran vcm_settled avg xlob.vcm from=$&t_settled to=$&t_stop

* Last time each mean was outside its band after en rose: 1% for the
* supply, 1 mV for the bias nodes
let after = t_period gt t_on
let i_out = abs(i_period - i_settled) gt 0.01 * i_settled
let ib_out = abs(ib_period - ib_settled) gt 1m
let vcm_out = abs(vcm_period - vcm_settled) gt 1m
let wake_supply_ns = 1e9 * (vecmax(after * i_out * t_period) - t_on)
let wake_ib_ns = 1e9 * (vecmax(after * ib_out * t_period) - t_on)
let wake_vcm_ns = 1e9 * (vecmax(after * vcm_out * t_period) - t_on)
let supply_ma = 1e3 * i_settled

* A mean still moving over the last 100 ns prints a failing wake
let last = t_period gt t_settled
let i_last_out = vecmax(last * i_out)
let ib_last_out = vecmax(last * ib_out)
if i_last_out + ib_last_out > 0
  let wake_supply_ns = 1e9
end

echo "supply_ma = $&supply_ma"
echo "wake_supply_ns = $&wake_supply_ns"
echo "wake_ib_ns = $&wake_ib_ns"
echo "wake_vcm_ns = $&wake_vcm_ns"
.endc
.end
