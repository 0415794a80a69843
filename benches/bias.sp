* FERIT bias: output currents into their blocks' diode voltages

* Supply, enabled, and the 10 uA reference into iref
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref vdd iref 10u

* Each output held at the tt level of the diode that takes it in its block:
* the stack's replica (0.58 V), the LO buffer's tail diode (0.39 V), the
* divider's diode (0.43 V), and bb_amp's pMOS replica 0.46 V under vdd. The
* mirrors' 4 um length keeps their currents nearly flat against these levels.
Vlna ib_lna 0 0.58
Vlo ib_lo 0 0.39
Vdiv ib_div 0 0.43
Vbbi ib_bbi 0 {vdd-0.46}
Vbbq ib_bbq 0 {vdd-0.46}

xbias vdd 0 en iref ib_lna ib_lo ib_div ib_bbi ib_bbq vb bias

.control
op

* Design values from the mirror ratios: the pMOS outputs are 1:2 of the 10 uA
* that Mfeed (1:1 of the reference) draws through the pMOS diode Mpref, and
* the nMOS outputs 1:4 of the reference diode Mref
let ib_lna_ua = 1e6*i(vlna)
let ib_lo_ua = 1e6*i(vlo)
let ib_div_ua = 1e6*i(vdiv)
let ib_bbi_ua = -1e6*i(vbbi)
let ib_bbq_ua = -1e6*i(vbbq)
let err_lna = abs(ib_lna_ua/20 - 1)
let err_lo = abs(ib_lo_ua/20 - 1)
let err_div = abs(ib_div_ua/20 - 1)
let err_bbi = abs(ib_bbi_ua/40 - 1)
let err_bbq = abs(ib_bbq_ua/40 - 1)

* Take the worst of the five
let worst = (err_lna + err_lo + abs(err_lna - err_lo))/2
let worst = (worst + err_div + abs(worst - err_div))/2
let worst = (worst + err_bbi + abs(worst - err_bbi))/2
let worst = (worst + err_bbq + abs(worst - err_bbq))/2
let bias_err_pct = 100*worst
let vb_v = v(vb)
echo "bias_err_pct = $&bias_err_pct"
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_lo_ua = $&ib_lo_ua"
echo "ib_div_ua = $&ib_div_ua"
echo "ib_bbi_ua = $&ib_bbi_ua"
echo "ib_bbq_ua = $&ib_bbq_ua"
echo "vb_v = $&vb_v"
.endc
.end
