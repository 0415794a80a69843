div2 power-down and wake behind the running LO buffer

Vdd vdd 0 {vdd}
Vss vss 0 0
Vlo vdd vlo 0
Vdiv vdd vdiv 0
Iib vlo ib 20u
* the bias cell stops ib_div while en is low
Gib_div vdd ib_div en_drive 0 {20u / vdd}

* Enable through 1 kohm with 100 ps edges: low, high from 60 ns, low from
* 170 ns, high again from 210 ns
.param t_wake=60n t_sleep=170n t_wake2=210n t_stop=250n
.csparam t_wake={t_wake} t_sleep={t_sleep} t_wake2={t_wake2} t_stop={t_stop}
Ven en_drive 0 pwl(0 0 {t_wake} 0 {t_wake+100p} {vdd} {t_sleep} {vdd}
+ {t_sleep+100p} 0 {t_wake2} 0 {t_wake2+100p} {vdd})
Ren en_drive en 1k

* LO1 1.6 GHz square wave, 40 ps 10-90 edges, 50 ohm per side, gated off
* (idle at 0 V on both sides) from 130 ns
Vsp sp0 0 pwl(0 0 25p 0.3 287.5p 0.3 337.5p -0.3 600p -0.3 650p 0.3) r=25p
Vsn sn0 0 pwl(0 0 25p -0.3 287.5p -0.3 337.5p 0.3 600p 0.3 650p -0.3) r=25p
Vgate gate 0 pwl(0 1 130n 1 130.1n 0)
Bsp sp 0 v = v(sp0) * v(gate)
Bsn sn 0 v = v(sn0) * v(gate)
Rsp sp lo_in_p 50
Rsn sn lo_in_n 50

* place the blocks, the quad's LO load and the real IF mixers; the LO buffer
* stays enabled so that its output keeps running while div2 is down
xbuf vlo vss vlo ib lo_in_p lo_in_n lo_p lo_n lo_buffer
xqp lo_p vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
xqn lo_n vss cap_cmim w=8.1e-6 l=8.1e-6 m=1
xdiv vdiv vss en ib_div lo_p lo_n i_p i_n q_p q_n div2
xmi vss vdd vdd i_p i_n vb bbi_p bbi_n if_mixer
xmq vss vdd vdd q_p q_n vb bbq_p bbq_n if_mixer
xw_i_p i_p vss cparasitic C=10f
xw_i_n i_n vss cparasitic C=10f
xw_q_p q_p vss cparasitic C=10f
xw_q_n q_n vss cparasitic C=10f

* feed vb from 25 kohm, as the bias cell does
Vvb vbs vss 0.25
Rvb vbs vb 25k
Cvb vb vss 2p

.options method=gear reltol=1e-4
.control
save i_p i_n q_p q_n en i(Vdiv)
tran 2p $&t_stop
meas tran vs find v(en) at=100n > /dev/null

* average the supply current over the last 20 ns of power-down, 32 whole
* LO periods
let t1 = t_wake - 20n
meas tran ipd avg i(Vdiv) from=$&t1 to=$&t_wake > /dev/null
let pd_ua = ipd * 1e6
echo "pd_ua = $&pd_ua"

* show that the current had settled: the same average 20 ns earlier
let t0 = t1 - 20n
meas tran ipd0 avg i(Vdiv) from=$&t0 to=$&t1 > /dev/null
let pd_early_ua = ipd0 * 1e6
echo "pd_early_ua = $&pd_early_ua"

* every output stays low through power-down with the LO running
let hi = vector(4)
meas tran h0 max v(i_p) from=1n to=$&t_wake > /dev/null
meas tran h1 max v(i_n) from=1n to=$&t_wake > /dev/null
meas tran h2 max v(q_p) from=1n to=$&t_wake > /dev/null
meas tran h3 max v(q_n) from=1n to=$&t_wake > /dev/null
let hi[0] = h0
let hi[1] = h1
let hi[2] = h2
let hi[3] = h3
let pd_out_max_v = vecmax(hi)
let pd_low_ok = pd_out_max_v lt 0.1 * vs
echo "pd_out_max_v = $&pd_out_max_v"
echo "pd_low_ok = $&pd_low_ok"

* walk the I periods after en rises and keep the start of the last unbroken
* run with rail-to-rail swing, 800 MHz and I-Q spacing within 5 degrees of 90
let di = v(i_p) - v(i_n)
let dq = v(q_p) - v(q_n)
let settle = -1
let k = 1
while k le 60
  meas tran ta when di=0 rise=k from=$&t_wake > /dev/null
  let k1 = k + 1
  meas tran tb when di=0 rise=$&k1 from=$&t_wake > /dev/null
  if tb gt 129n
    break
  end
  let period = tb - ta
  meas tran tq when dq=0 cross=1 from=$&ta > /dev/null
  let lag = (tq - ta) / period * 360
  let quad = abs(lag - 90) lt 5
  if lag gt 180
    let quad = abs(lag - 270) lt 5
  end
  meas tran l0 min v(i_p) from=$&ta to=$&tb > /dev/null
  meas tran l1 min v(i_n) from=$&ta to=$&tb > /dev/null
  meas tran l2 min v(q_p) from=$&ta to=$&tb > /dev/null
  meas tran l3 min v(q_n) from=$&ta to=$&tb > /dev/null
  meas tran u0 max v(i_p) from=$&ta to=$&tb > /dev/null
  meas tran u1 max v(i_n) from=$&ta to=$&tb > /dev/null
  meas tran u2 max v(q_p) from=$&ta to=$&tb > /dev/null
  meas tran u3 max v(q_n) from=$&ta to=$&tb > /dev/null
  let low = vector(4)
  let low[0] = l0
  let low[1] = l1
  let low[2] = l2
  let low[3] = l3
  let top = vector(4)
  let top[0] = u0
  let top[1] = u1
  let top[2] = u2
  let top[3] = u3
  let rails = (vecmax(low) lt 0.1 * vs) & (vecmin(top) gt 0.9 * vs)
  let freq = abs(period - 1.25n) lt 25p
  if quad & rails & freq
    if settle lt 0
      let settle = ta - t_wake
    end
  else
    let settle = -1
  end
  let k = k + 1
end
let wake_ns = settle * 1e9
if settle lt 0
  let wake_ns = 1000
end
echo "wake_ns = $&wake_ns"

* rest levels over the 20 ns before each change of en after the LO stops:
* complementary rails while enabled, every output low while down, and
* complementary rails again after the wake with the LO idle
let ta = t_sleep - 20n
let tb = t_wake2 - 20n
let tc = t_stop - 20n
let worst = vector(3)
let j = 0
foreach win $&ta $&tb $&tc
  let tw = $win + 20n
  meas tran a0 min v(i_p) from=$win to=$&tw > /dev/null
  meas tran b0 max v(i_p) from=$win to=$&tw > /dev/null
  meas tran a1 min v(i_n) from=$win to=$&tw > /dev/null
  meas tran b1 max v(i_n) from=$win to=$&tw > /dev/null
  meas tran a2 min v(q_p) from=$win to=$&tw > /dev/null
  meas tran b2 max v(q_p) from=$win to=$&tw > /dev/null
  meas tran a3 min v(q_n) from=$win to=$&tw > /dev/null
  meas tran b3 max v(q_n) from=$win to=$&tw > /dev/null
  let dev = vector(4)
  let dev[0] = (b0 lt vs / 2) * b0 + (b0 ge vs / 2) * (vs - a0)
  let dev[1] = (b1 lt vs / 2) * b1 + (b1 ge vs / 2) * (vs - a1)
  let dev[2] = (b2 lt vs / 2) * b2 + (b2 ge vs / 2) * (vs - a2)
  let dev[3] = (b3 lt vs / 2) * b3 + (b3 ge vs / 2) * (vs - a3)
  let high = vector(4)
  let high[0] = b0 ge vs / 2
  let high[1] = b1 ge vs / 2
  let high[2] = b2 ge vs / 2
  let high[3] = b3 ge vs / 2
  let comp = (high[0] ne high[1]) & (high[2] ne high[3])
  let down = (high[0] + high[1] + high[2] + high[3]) eq 0
  let ok = vecmax(dev) lt 0.1 * vs
  if j eq 1
    let ok = ok & down
  else
    let ok = ok & comp
  end
  let worst[j] = ok
  let j = j + 1
end
let rest_on_ok = worst[0]
let rest_pd_ok = worst[1]
let rest_wake_ok = worst[2]
echo "rest_on_ok = $&rest_on_ok"
echo "rest_pd_ok = $&rest_pd_ok"
echo "rest_wake_ok = $&rest_wake_ok"
.endc
.end
