* lna_mixer conversion gain and image rejection
.include $ROOT/benches/blocks/lna_mixer_coils.sp

.param frf=2.408e9 fim=0.792e9 flo=1.6e9 fif=0.808e9
.param vemf=1.414m
.param lo_hi={vdd-0.3+0.275} lo_lo={vdd-0.3-0.275} tedge=137.5p

vdd vdd 0 {vdd}
vtap vdd tap 0
vib vdd vdd_ib 0
iib vdd_ib ib 20u

* RF port, two 50 ohm halves in antiphase
vrfp emf_p 0 sin(0 {vemf} {frf} 0 0 0)
vrfn emf_n 0 sin(0 {vemf} {frf} 0 0 180)
rsp emf_p rf_pin_p 50
rsn emf_n rf_pin_n 50

* LO from the CML buffer, 110 ps 10-90% edges through 275 ohm
vlop lo_src_p 0 pulse({lo_lo} {lo_hi} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
vlon lo_src_n 0 pulse({lo_hi} {lo_lo} 0 {tedge} {tedge} {0.5/flo-tedge} {1/flo})
rlop lo_src_p lo_p 275
rlon lo_src_n lo_n 275

vsensep sense_p t_p 0
vsensen sense_n t_n 0
xenv vdd tap rf_pin_p rf_pin_n lo_p lo_n if_p if_n ib s_p s_n t_p t_n sense_p sense_n lna_mixer_env

.options method=gear reltol=1e-4 noinit
.save v(if_p) v(if_n) i(vtap)

.control
set tstart = 10n
set tstop = 135n
* wanted tone
tran 2p $tstop $tstart 5p
linearize v(if_p) v(if_n) i(vtap)
let vif = v(if_p) - v(if_n)
let ph = 2*pi*0.808e9*time
let re = 2*mean(vif*cos(ph))
let im = 2*mean(vif*sin(ph))
let amp = sqrt(re*re + im*im)
let istack = mean(i(vtap))
set amp_wanted = "$&amp"
set istack = "$&istack"

* image tone at the same available power
alter vrfp sin = [ 0 1.414m 0.792e9 0 0 0 ]
alter vrfn sin = [ 0 1.414m 0.792e9 0 0 180 ]
tran 2p $tstop $tstart 5p
linearize v(if_p) v(if_n)
let vif = v(if_p) - v(if_n)
let ph = 2*pi*0.808e9*time
let re = 2*mean(vif*cos(ph))
let im = 2*mean(vif*sin(ph))
let amp = sqrt(re*re + im*im)
set amp_image = "$&amp"

let gain_db = 20*log10($amp_wanted/1.414e-3)
let irr_db = 20*log10($amp_wanted/$amp_image)
let i_stack_ma = 1e3*$istack
echo "gain_db = $&gain_db"
echo "irr_db = $&irr_db"
echo "i_stack_ma = $&i_stack_ma"
.endc
.end
