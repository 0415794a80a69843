div2 start-up from an idle LO
* supply each cell from its own source
Vdd vdd 0 pwl(0 0 1n {vdd})
Vlo vdd vlo 0
Vdiv vdd vdiv 0
Iib vlo ib 20u
Iib_div vdd ib_div 20u

* LO1 driver parked at one level for the first 10 ns of power-up, idle at 0 V
* from 20 ns, then a 1.6 GHz square wave from 50 ns, 40 ps 10-90 edges, 50 ohm per side
Vpp sp0 0 pwl(0 0.3 10n 0.3 20n 0)
Vpn sn0 0 pwl(0 -0.3 10n -0.3 20n 0)
Vsp sp sp0 pwl(0 0 25p 0.3 287.5p 0.3 337.5p -0.3 600p -0.3 650p 0.3) r=25p td=50n
Vsn sn sn0 pwl(0 0 25p -0.3 287.5p -0.3 337.5p 0.3 600p 0.3 650p -0.3) r=25p td=50n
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
save i_p i_n q_p q_n vdd i(Vlo) i(Vdiv)
tran 20p 80n
let t0 = 50n
meas tran vs find v(vdd) at=5n > /dev/null

* check the rest levels at the end of the idle time
meas tran vip find v(i_p) at=$&t0 > /dev/null
meas tran vin find v(i_n) at=$&t0 > /dev/null
meas tran vqp find v(q_p) at=$&t0 > /dev/null
meas tran vqn find v(q_n) at=$&t0 > /dev/null
let rest = vector(4)
let rest[0] = vip
let rest[1] = vin
let rest[2] = vqp
let rest[3] = vqn
let high = rest gt vs / 2
let dev = high * (vs - rest) + (1 - high) * rest
let worst = vecmax(dev)
let rest_ok = worst lt 0.1 * vs
echo "rest_ok = $&rest_ok"
echo "rest_worst_v = $&worst"

* average the idle supply current of each cell over the last 5 ns
let t1 = t0 - 5n
meas tran ilo avg i(Vlo) from=$&t1 to=$&t0 > /dev/null
meas tran idiv avg i(Vdiv) from=$&t1 to=$&t0 > /dev/null
let idle_lo_ma = ilo * 1e3
let idle_div_ma = idiv * 1e3
echo "idle_lo_buffer_ma = $&idle_lo_ma"
echo "idle_div2_ma = $&idle_div_ma"

* walk the I periods after the LO starts and keep the start of the last unbroken run
* with rail-to-rail swing, 800 MHz and I-Q spacing within 5 degrees of 90
* (settle_ns = 1000 if that run never starts)
let di = v(i_p) - v(i_n)
let dq = v(q_p) - v(q_n)
let settle = -1
let k = 1
while k le 21
  meas tran ta when di=0 rise=k from=$&t0 > /dev/null
  let k1 = k + 1
  meas tran tb when di=0 rise=$&k1 from=$&t0 > /dev/null
  let period = tb - ta
  meas tran tq when dq=0 cross=1 from=$&ta > /dev/null
  let lag = (tq - ta) / period * 360
  let quad = abs(lag - 90) lt 5
  if lag gt 180
    let quad = abs(lag - 270) lt 5
  end
  meas tran hi1 min v(i_p) from=$&ta to=$&tb > /dev/null
  meas tran hi2 max v(i_p) from=$&ta to=$&tb > /dev/null
  meas tran hq1 min v(q_p) from=$&ta to=$&tb > /dev/null
  meas tran hq2 max v(q_p) from=$&ta to=$&tb > /dev/null
  meas tran hn1 min v(i_n) from=$&ta to=$&tb > /dev/null
  meas tran hn2 max v(i_n) from=$&ta to=$&tb > /dev/null
  meas tran hm1 min v(q_n) from=$&ta to=$&tb > /dev/null
  meas tran hm2 max v(q_n) from=$&ta to=$&tb > /dev/null
  let low = vector(4)
  let low[0] = hi1
  let low[1] = hq1
  let low[2] = hn1
  let low[3] = hm1
  let top = vector(4)
  let top[0] = hi2
  let top[1] = hq2
  let top[2] = hn2
  let top[3] = hm2
  let rails = (vecmax(low) lt 0.1 * vs) & (vecmin(top) gt 0.9 * vs)
  let freq = abs(period - 1.25n) lt 25p
  if quad & rails & freq
    if settle lt 0
      let settle = ta - t0
    end
  else
    let settle = -1
  end
  let k = k + 1
end
let settle_ns = settle * 1e9
if settle lt 0
  let settle_ns = 1000
end
echo "settle_ns = $&settle_ns"
.endc
.end
