bb_amp two-tone third-order intercept

* Set the differential amplitude of each tone
.param a=20m
.param ah={a/2}
.param aq={a/4}
.csparam a={a}

* Power both copies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vvbx vbx vss 0.25
Iiba iba vss 10u
Iibb ibb vss 10u

* Run a second copy at half the input. The input coupling leaves a slow
* linear transient that leaks into the 5 and 11 MHz bins, and subtracting
* twice the half-level response cancels it while keeping the cubic term.
Va1p a1p vss dc 0.25 sin(0.25 {ah} 7meg)
Va2p a2p a1p sin(0 {ah} 9meg)
Va1n a1n vss dc 0.25 sin(0.25 {-ah} 7meg)
Va2n a2n a1n sin(0 {-ah} 9meg)
Rap a2p ina_p 2k
Ran a2n ina_n 2k
Xampa vdd vss vdd iba vbx ina_p ina_n oa_p oa_n bb_amp

Vb1p b1p vss dc 0.25 sin(0.25 {aq} 7meg)
Vb2p b2p b1p sin(0 {aq} 9meg)
Vb1n b1n vss dc 0.25 sin(0.25 {-aq} 7meg)
Vb2n b2n b1n sin(0 {-aq} 9meg)
Rbp b2p inb_p 2k
Rbn b2n inb_n 2k
Xampb vdd vss vdd ibb vbx inb_p inb_n ob_p ob_n bb_amp

* Load the outputs
Rlap oa_p vss 10k
Clap oa_p vss 1p
Rlan oa_n vss 10k
Clan oa_n vss 1p
Rlbp ob_p vss 10k
Clbp ob_p vss 1p
Rlbn ob_n vss 10k
Clbn ob_n vss 1p

.control
save v(oa_p) v(oa_n) v(ob_p) v(ob_n)
tran 1n 1.2u 0 1n
linearize v(oa_p) v(oa_n) v(ob_p) v(ob_n)

* Project over 1 us, whole periods of every product
let tw = time[200,1199]
let ya = v(oa_p)[200,1199] - v(oa_n)[200,1199]
let yb = v(ob_p)[200,1199] - v(ob_n)[200,1199]
let c7 = 2*mean(ya*cos(2*pi*7e6*tw))
let s7 = 2*mean(ya*sin(2*pi*7e6*tw))
let c9 = 2*mean(ya*cos(2*pi*9e6*tw))
let s9 = 2*mean(ya*sin(2*pi*9e6*tw))
let c5 = 2*mean((ya - 2*yb)*cos(2*pi*5e6*tw))/0.75
let s5 = 2*mean((ya - 2*yb)*sin(2*pi*5e6*tw))/0.75
let c11 = 2*mean((ya - 2*yb)*cos(2*pi*11e6*tw))/0.75
let s11 = 2*mean((ya - 2*yb)*sin(2*pi*11e6*tw))/0.75

* Refer the intercept to the input
let f7 = sqrt(c7^2 + s7^2)
let f9 = sqrt(c9^2 + s9^2)
let im5 = sqrt(c5^2 + s5^2)
let im11 = sqrt(c11^2 + s11^2)
let gain_db = 20*log10(f7/a)
let im3_dbc = 20*log10(max(im5, im11)/f7)
let iip3_lo = a*sqrt(f7/im5)
let iip3_hi = a*sqrt(f9/im11)
let iip3_v = min(iip3_lo, iip3_hi)
echo "gain_db = $&gain_db"
echo "im3_dbc = $&im3_dbc"
echo "iip3_lo_v = $&iip3_lo"
echo "iip3_hi_v = $&iip3_hi"
echo "iip3_v = $&iip3_v"
.endc
.end
