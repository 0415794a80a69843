* lna_mixer input match, LO idle
.include $ROOT/benches/blocks/lna_mixer_coils.sp

vdd vdd 0 {vdd}
iib vdd ib 20u

* differential port, two 50 ohm halves in antiphase
vrfp emf_p 0 dc 0 ac 0.5
vrfn emf_n 0 dc 0 ac 0.5 180
rsp emf_p rf_pin_p 50
rsn emf_n rf_pin_n 50

* LO idle at the buffer's DC level
vlo lo_dc 0 {vdd-0.3}
rlop lo_dc lo_p 275
rlon lo_dc lo_n 275

* IF test current, off during the match run
iif if_p if_n dc 0 ac 0

vsensep sense_p t_p 0
vsensen sense_n t_n 0
xenv vdd vdd rf_pin_p rf_pin_n lo_p lo_n if_p if_n ib s_p s_n t_p t_n sense_p sense_n lna_mixer_env

.control
ac lin 321 2.40e9 2.48e9
let s11 = 2*(v(rf_pin_p)-v(rf_pin_n)) - 1
let s11db = db(s11)
meas ac s11_db max s11db
echo "s11_db = $&s11_db"

* trap resonance, from the impedance below the source coil
ac lin 801 0.6e9 1.0e9
let ztrap = mag(v(t_p)/i(vsensep))
meas ac f_trap max_at ztrap
let f_trap_mhz = f_trap/1e6
echo "f_trap_mhz = $&f_trap_mhz"

alter vrfp acmag=0
alter vrfn acmag=0
alter iif acmag=1
ac lin 801 0.6e9 1.0e9
let zif = mag(v(if_p)-v(if_n))
meas ac f_tank max_at zif
let f_tank_mhz = f_tank/1e6
echo "f_tank_mhz = $&f_tank_mhz"
.endc
.end
