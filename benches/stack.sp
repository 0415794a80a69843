* FERIT stack: input match of lna_mixer alone with its coils
.include $ROOT/spice/coil.spice
.include $ROOT/spice/ferit_rx.spice

* Supply, and the 20 uA that the bias cell sources into ib_lna
Vdd vdd 0 {vdd}
Iib vdd ib 20u

* RF port, two 50 ohm halves in antiphase
Vrf_p e_p 0 dc 0 ac 0.5
Vrf_n e_n 0 dc 0 ac 0.5 180
Rport_p e_p rf_p 50
Rport_n e_n rf_n 50

* LO idle at the lo_buffer's resting output, about 0.24 V below vdd, through
* 50 ohm per side
Vlo elo 0 {vdd-0.24}
Rlo_p elo lo_p 50
Rlo_n elo lo_n 50

* Stack, enabled, with its gate, source, trap and IF coils
xlg_p rf_p g_p coil l={lg_gate} q={q_gate} f={f_band}
xlg_n rf_n g_n coil l={lg_gate} q={q_gate} f={f_band}
xlm vdd 0 vdd ib g_p g_n s_p s_n t_p t_n lo_p lo_n if_p if_n lna_mixer
xls_p s_p t_p coil l={ls_source} q={q_source} f={f_band}
xls_n s_n t_n coil l={ls_source} q={q_source} f={f_band}
xlt_p t_p 0 coil l={lt_trap} q={q_trap} f={f_image}
xlt_n t_n 0 coil l={lt_trap} q={q_trap} f={f_image}
xlif if_p if_n vdd coil_ct l={lif_half} q={q_if} f={f_if} k={kif}

.control
ac lin 81 2.40e9 2.48e9

* Worst reflection over the band against 100 ohm
let s11 = 2*(v(rf_p) - v(rf_n)) - 1
let s11_mag_db = db(s11)
meas ac s11_db max s11_mag_db
echo "s11_db = $&s11_db"
.endc
.end
