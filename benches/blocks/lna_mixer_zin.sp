* lna_mixer input resistance, 0.5 to 3 GHz
.include $ROOT/benches/blocks/lna_mixer_coils.sp

vdd vdd 0 {vdd}
iib vdd ib 20u

* port halves, switched between antiphase and in-phase drive
vrfp emf_p 0 dc 0 ac 1
vrfn emf_n 0 dc 0 ac 1 180
rsp emf_p rf_pin_p 50
rsn emf_n rf_pin_n 50

* LO idle at the buffer's DC level
vlo lo_dc 0 {vdd-0.3}
rlop lo_dc lo_p 275
rlon lo_dc lo_n 275

vsensep sense_p t_p 0
vsensen sense_n t_n 0
xenv vdd vdd rf_pin_p rf_pin_n lo_p lo_n if_p if_n ib s_p s_n t_p t_n sense_p sense_n lna_mixer_env

.control
* differential mode, per side, looking from the source into Lg
ac lin 1001 0.5e9 3e9
let rin = real(v(rf_pin_p)/(-i(vrfp)))
meas ac rin_dm_min min rin
meas ac f_dm_min min_at rin
let f_dm_min_mhz = f_dm_min/1e6
echo "rin_dm_min_ohm = $&rin_dm_min"
echo "f_rin_dm_min_mhz = $&f_dm_min_mhz"

* common mode
alter vrfn acphase=0
ac lin 1001 0.5e9 3e9
let rin = real(v(rf_pin_p)/(-i(vrfp)))
meas ac rin_cm_min min rin
meas ac f_cm_min min_at rin
let f_cm_min_mhz = f_cm_min/1e6
echo "rin_cm_min_ohm = $&rin_cm_min"
echo "f_rin_cm_min_mhz = $&f_cm_min_mhz"
.endc
.end
