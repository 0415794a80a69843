* FERIT stack's IF output with the LO idle, beyond its tank capacitors
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* The model's IF block bench drives the IF mixers from the tank: the IF coil,
* the stack's tank capacitors and a stand-in for the rest of the stack's
* output (model/if_block.sp). This deck reads the stack's differential
* output admittance at 808 MHz with the quad at balance, and the tank
* capacitors' own, so that the stand-in is their difference.
Vdd vdd 0 {vdd}
Iref vdd iref 10u
xbias vdd 0 vdd iref ib_lna ib_lo ib_div ib_bbi ib_bbq vb bias
Rlo_p lo_in_p 0 50
Rlo_n lo_in_n 0 50
xlob vdd 0 vdd ib_lo lo_in_p lo_in_n lo_p lo_n lo_buffer
xlg_p rf_p g_p coil l={lg_gate} q={q_gate} f={f_band}
xlg_n rf_n g_n coil l={lg_gate} q={q_gate} f={f_band}
Rport_p rf_p 0 50
Rport_n rf_n 0 50
xlm vdd 0 vdd ib_lna g_p g_n s_p s_n t_p t_n lo_p lo_n if_p if_n lna_mixer
xls_p s_p t_p coil l={ls_source} q={q_source} f={f_band}
xls_n s_n t_n coil l={ls_source} q={q_source} f={f_band}
xlt_p t_p 0 coil l={lt_trap} q={q_trap} f={f_image}
xlt_n t_n 0 coil l={lt_trap} q={q_trap} f={f_image}
* DC feed through large inductors, the test drive through large capacitors
Lf_p vdd if_p 1
Lf_n vdd if_n 1
Vac_p dp 0 dc 0 ac 0.5
Vac_n dn 0 dc 0 ac -0.5
Cb_p dp if_p 1
Cb_n dn if_n 1
* The tank capacitors alone, as the stack draws them
Vct_p cp 0 dc 0 ac 0.5
Vct_n cn 0 dc 0 ac -0.5
XCt1 cp cn cap_cmim w=27.635u l=27.635u m=1
XCt2 cn cp cap_cmim w=27.635u l=27.635u m=1

.options reltol=1e-4

.control
ac lin 1 0.808e9 0.808e9
let y_stack = -(vac_p#branch - vac_n#branch)/2
let y_tank = -(vct_p#branch - vct_n#branch)/2
let c_rest = real(1e15*imag(y_stack - y_tank)/(2*pi*frequency))
let r_rest = real(1/real(y_stack - y_tank))
let c_tank = real(1e15*imag(y_tank)/(2*pi*frequency))
echo "c_rest_ff = $&c_rest"
echo "r_rest_ohm = $&r_rest"
echo "c_tank_ff = $&c_tank"
.endc
.end
