* FERIT s11: input match with the LO idle
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice
.csparam r_source={6.283185307*f_band*ls_source/q_source}

.include $ROOT/benches/include/ac_port.spice
.include $ROOT/benches/include/nodeset.spice

* IF test current, open during the match run
Iif xrx.if_p xrx.if_n dc 0 ac 0

.control
ac lin 501 0.5e9 3e9

* Worst reflection over the band against 100 ohm
let s11 = 2*(v(rf_p) - v(rf_n)) - 1
let s11_mag_db = db(s11)
meas ac s11_db max s11_mag_db from=2.40e9 to=2.48e9
echo "s11_db = $&s11_db"

* Write S11 over 2 to 3 GHz for the datasheet plot. Points 300 to 500 of
* the 5 MHz sweep are 2 to 3 GHz, and wrdata wants one scale, so the band
* is copied into a plot of its own.
set wr_singlescale
set wr_vecnames
set match_plot = $curplot
setplot new
let frequency = real({$match_plot}.frequency[300,500])
let s11_db = {$match_plot}.s11_mag_db[300,500]
wrdata s11_band.dat s11_db
setplot $match_plot

* Trap resonance from the impedance below the source coil
let i_source = (v(xrx.xls_p.mid) - v(xrx.t_p)) / r_source
let z_trap = mag(v(xrx.t_p) / i_source)
meas ac f_trap max_at z_trap from=0.5e9 to=1.5e9
let f_trap_mhz = f_trap / 1e6
echo "f_trap_mhz = $&f_trap_mhz"

* IF tank resonance from a differential test current
alter vrf_p acmag=0
alter vrf_n acmag=0
alter iif acmag=1
ac lin 351 0.5e9 1.2e9
let z_if = mag(v(xrx.if_p) - v(xrx.if_n))
meas ac f_tank max_at z_if
let f_tank_mhz = f_tank / 1e6
echo "f_tank_mhz = $&f_tank_mhz"
.endc
.end
