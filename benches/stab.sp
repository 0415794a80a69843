* FERIT stab: the core's input resistance inside the gate coils, LO idle
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice
.csparam r_gate={6.283185307*f_band*lg_gate/q_gate}

.include $ROOT/benches/include/ac_port.spice
.include $ROOT/benches/include/nodeset.spice

.control

* Differential mode
ac lin 1001 0.5e9 3e9

* Take the current into each gate node from the gate coil's series resistor,
* so that the impedance is the core's own, with no part of the coil in it
let i_p = (v(xrx.xlg_p.mid) - v(xrx.g_p)) / r_gate
let i_n = (v(xrx.xlg_n.mid) - v(xrx.g_n)) / r_gate
let z_dm = (v(xrx.g_p) - v(xrx.g_n)) / (i_p - i_n)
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
let i_p = (v(xrx.xlg_p.mid) - v(xrx.g_p)) / r_gate
let i_n = (v(xrx.xlg_n.mid) - v(xrx.g_n)) / r_gate
let z_cm = (v(xrx.g_p) + v(xrx.g_n)) / (i_p + i_n)
let re_cm = real(z_cm)
meas ac re_zin_cm_min_ohm min re_cm
meas ac f_cm_min min_at re_cm
let f_cm_min_mhz = f_cm_min / 1e6
echo "re_zin_cm_min_ohm = $&re_zin_cm_min_ohm"
echo "f_cm_min_mhz = $&f_cm_min_mhz"

* Take the lowest real part over every drive of the two gates from the
* impedance matrix of both runs, the smaller eigenvalue of its Hermitian
* part. It lies at or below both modes and also covers the coupling between
* them that the drawn layout's small asymmetry brings. A passive source of
* any reactance cannot make the core oscillate while it stays positive.
let vp1 = {$dm_plot}.v(xrx.g_p)
let vn1 = {$dm_plot}.v(xrx.g_n)
let ip1 = {$dm_plot}.i_p
let in1 = {$dm_plot}.i_n
let vp2 = v(xrx.g_p)
let vn2 = v(xrx.g_n)
let det = ip1 * i_n - i_p * in1
let z11 = (vp1 * i_n - vp2 * in1) / det
let z12 = (vp2 * ip1 - vp1 * i_p) / det
let z21 = (vn1 * i_n - vn2 * in1) / det
let z22 = (vn2 * ip1 - vn1 * i_p) / det
let h_mean = (real(z11) + real(z22)) / 2
let h_half = (real(z11) - real(z22)) / 2
let h_cross = ((real(z12) + real(z21))^2 + (imag(z12) - imag(z21))^2) / 4
let re_low = h_mean - sqrt(h_half^2 + h_cross)
meas ac re_zin_min_ohm min re_low
meas ac f_min min_at re_low
let f_min_mhz = f_min / 1e6
echo "re_zin_min_ohm = $&re_zin_min_ohm"
echo "f_min_mhz = $&f_min_mhz"
.endc
.end
