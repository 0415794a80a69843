* lna_mixer conversion gain and image rejection
.include $ROOT/benches/blocks/lna_mixer_coils.sp

.param vemf=1.414m
.param lo_hi={vdd-0.3+0.275} lo_lo={vdd-0.3-0.275} tedge=137.5p flo=1.6e9

vdd vdd 0 {vdd}
vtap vdd tap 0
iib vdd ib 20u

* RF port, two 50 ohm halves in antiphase, -50 dBm available
vrfp emf_p 0 sin(0 {vemf} 2.408e9 0 0 0)
vrfn emf_n 0 sin(0 {vemf} 2.408e9 0 0 180)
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
.save v(if_p) v(if_n) i(vtap) v(s_p) v(xenv.xdut.x_p)

.control
* 125 ns after a 10 ns settle: whole periods of 2.408 GHz, 1.6 GHz, 808 MHz and 792 MHz
set tstart = 10n
set tstop = 135n

* wanted tone
tran 2p $tstop $tstart 5p
linearize v(if_p) v(if_n) i(vtap) v(s_p) v(xenv.xdut.x_p)
let vif = v(if_p) - v(if_n)
let ph = 2*pi*0.808e9*time
let re = 2*mean(vif*cos(ph))
let im = 2*mean(vif*sin(ph))
let amp = sqrt(re*re + im*im)
let istack = mean(i(vtap))
let vds_lna = vecmin(v(xenv.xdut.x_p) - v(s_p))
let vds_quad = vecmin(v(if_p) - v(xenv.xdut.x_p))
let vds_quad_n = vecmin(v(if_n) - v(xenv.xdut.x_p))
if vds_quad_n < vds_quad
  let vds_quad = vds_quad_n
end
set amp_wanted = "$&amp"
set istack = "$&istack"
set vds_lna = "$&vds_lna"
set vds_quad = "$&vds_quad"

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

* gain over the available voltage, 1.414 mV differential
let gain_db = 20*log10($amp_wanted/1.414e-3)
let irr_db = 20*log10($amp_wanted/$amp_image)
let i_stack_ma = 1e3*$istack
let vds_lna_min = $vds_lna
let vds_quad_min = $vds_quad
echo "gain_db = $&gain_db"
echo "irr_db = $&irr_db"
echo "i_stack_ma = $&i_stack_ma"
echo "vds_lna_min = $&vds_lna_min"
echo "vds_quad_min = $&vds_quad_min"
.endc
.end
