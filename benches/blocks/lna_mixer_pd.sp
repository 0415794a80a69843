* lna_mixer power-down current and wake from en
.include $ROOT/spice/coil.spice

.param lo_hi={vdd-0.3+0.275} lo_lo={vdd-0.3-0.275} tedge=137.5p flo=1.6e9
.param t_on=1.5u

* The cell's own supply carries the IF coil and the mixer loads too, while
* ib comes from a supply of its own, because the bias cell stops it in
* power-down
vdd vdd 0 {vdd}
vref vdd_ref 0 {vdd}
iib vdd_ref ib pwl(0 0 {t_on} 0 {t_on+1n} 20u)

* en from 0 V, rising at t_on through 1 kohm with a 100 ps edge
ven en_drive 0 pwl(0 0 {t_on} 0 {t_on+100p} {vdd})
ren en_drive en 1k

* RF port at rest
rsp rf_pin_p 0 50
rsn rf_pin_n 0 50

* LO from the CML buffer, running throughout
vlop lo_src_p 0 pulse({lo_lo} {lo_hi} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lo_src_n 0 pulse({lo_hi} {lo_lo} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlop lo_src_p lo_p 275
rlon lo_src_n lo_n 275

* Stack with its coils and the IF mixers' load
xlgp rf_pin_p rf_p coil l=15n q=20 f=2.4e9
xlgn rf_pin_n rf_n coil l=15n q=20 f=2.4e9
xdut vdd 0 en ib rf_p rf_n s_p s_n t_p t_n lo_p lo_n if_p if_n lna_mixer
xlsp s_p t_p coil l=5.45n q=8 f=2.4e9
xlsn s_n t_n coil l=5.45n q=8 f=2.4e9
xltp t_p 0 coil l=40n q=8 f=0.8e9
xltn t_n 0 coil l=40n q=8 f=0.8e9
xlif if_p if_n vdd coil_ct l={7.88n/1.5} q=8 f=0.81e9 k=0.5
rloadp if_p vdd 1.85k
rloadn if_n vdd 1.85k
xcloadp if_p 0 cap_cmim w=10.95u l=10.95u m=1
xcloadn if_n 0 cap_cmim w=10.95u l=10.95u m=1

.options method=gear reltol=1e-4
.save i(vdd) v(ib) v(xdut.vq) v(xdut.g_p) v(xdut.g_n) v(xdut.x_p)

.control
* Power-down with the LO running: the mean supply current over two windows
* of whole LO periods, the later one reported and the change between them
* showing that it has settled
tran 20p 1.45u 0 50p
meas tran idd_early avg i(vdd) from=0.85u to=1.15u
meas tran idd_late avg i(vdd) from=1.15u to=1.45u
let pd_ua = -1e6 * idd_late
let pd_drift_ua = 1e6 * abs(idd_late - idd_early)
echo "pd_ua = $&pd_ua"
echo "pd_drift_ua = $&pd_drift_ua"
meas tran x_late avg v(xdut.x_p) from=1.15u to=1.45u
echo "x_p_pd = $&x_late"

* Wake with the LO idle at the buffer's level: each node's settled level is
* its mean over the last 300 ns, and it has settled at the last time after
* en rises that it lies outside 2 mV of that level
alter @vlop[pulse] = [ 0.9 0.9 0 50p 50p 1n 2n ]
alter @vlon[pulse] = [ 0.9 0.9 0 50p 50p 1n 2n ]
tran 1n 3u 0 1n
let t_on = 1.5e-6
let wake_ns = 0
let moved_mv = 0
foreach node ib xdut.vq xdut.g_p xdut.g_n
  meas tran final avg v($node) from=2.7u to=3u
  meas tran before avg v($node) from=2.4u to=2.7u
  let late = time ge t_on
  let outside = (abs(v($node) - final) gt 2e-3) * late
  let t_last = vecmax(outside * time)
  let settle_ns = 1e9 * (t_last - t_on)
  if settle_ns lt 0
    let settle_ns = 0
  end
  echo "$node: level $&final V, settled $&settle_ns ns after en"
  if settle_ns gt wake_ns
    let wake_ns = settle_ns
  end
  let step_mv = 1e3 * abs(final - before)
  if step_mv gt moved_mv
    let moved_mv = step_mv
  end
end
echo "wake_ns = $&wake_ns"
echo "moved_mv = $&moved_mv"
meas tran idd_on avg i(vdd) from=2.7u to=3u
let on_ma = -1e3 * idd_on
echo "on_ma = $&on_ma"
.endc
.end
