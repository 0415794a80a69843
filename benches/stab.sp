* FERIT stab: input resistance from 0.5 to 3 GHz, LO idle
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

.include $ROOT/benches/include/ac_port.spice
.include $ROOT/benches/include/nodeset.spice

.control

* Differential mode
ac lin 1001 0.5e9 3e9
let z_dm = v(rf_p) / ((v(e_p) - v(rf_p)) / 50)
let re_dm = real(z_dm)
meas ac re_zin_dm_min_ohm min re_dm
meas ac f_dm_min min_at re_dm
let f_dm_min_mhz = f_dm_min / 1e6
echo "re_zin_dm_min_ohm = $&re_zin_dm_min_ohm"
echo "f_dm_min_mhz = $&f_dm_min_mhz"
set dm_plot = $curplot

* Common mode
alter vrf_n acphase=0
ac lin 1001 0.5e9 3e9
let z_cm = v(rf_p) / ((v(e_p) - v(rf_p)) / 50)
let re_cm = real(z_cm)
meas ac re_zin_cm_min_ohm min re_cm
meas ac f_cm_min min_at re_cm
let f_cm_min_mhz = f_cm_min / 1e6

* A passive source of any reactance cannot make a negative-resistance loop
* oscillate while the real part stays positive in both modes
echo "re_zin_cm_min_ohm = $&re_zin_cm_min_ohm"
echo "f_cm_min_mhz = $&f_cm_min_mhz"
let re_zin_min_ohm = re_zin_cm_min_ohm
let re_dm_low = {$dm_plot}.re_zin_dm_min_ohm
if re_dm_low < re_zin_cm_min_ohm
  let re_zin_min_ohm = re_dm_low
end
echo "re_zin_min_ohm = $&re_zin_min_ohm"
.endc
.end
