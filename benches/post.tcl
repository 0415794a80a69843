#!/usr/bin/env tclsh
# Figures from a bench's data files

set benches [file dirname [file normalize [info script]]]
source [file join $benches baseband.tcl]
source [file join $benches startup.tcl]
source [file join $benches noise.tcl]

# Front end of the noise estimate: the port, the gate, source and trap
# coils, and the lna_mixer devices on the input, source, trap and replica
# nets (DC blocks, gate bias, LNA pair, replica, input damping, trap
# capacitors). The quad, its LO bias and the IF capacitor are left out, and
# the lna_mixer devices are chosen by their nets in the run's own netlist,
# so the choice holds for the extracted stack too.
set port_patterns {rport_p rport_n}
set coil_patterns {r.xrx.xlg_* r.xrx.xls_* r.xrx.xlt_*}
set front_nets {rf_p rf_n g_p g_n s_p s_n t_p t_n t_c ib rep_d r_rep}
set side_nets {lo_gp lo_gn lo_p lo_n if_p if_n}

# Print named figures of a dict as "name = value"
proc report {figures names} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no figure '$name'"
        }
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

# Conversion gain, image rejection and I/Q balance
proc post_baseband {folder} {
    set table [fourier::read_table [file join $folder baseband.dat]]
    set windows [baseband::read_windows [file join $folder baseband.win]]
    set figures [baseband::analyse $table $windows]
    set names {cg_db cg_i_db cg_q_db phase_err_deg gain_err_db}
    if {[dict exists $figures irr_db]} {
        lappend names irr_db irr_i_db irr_q_db
    }
    report $figures $names
}

# Image-path gain of a run with the image tone alone
proc post_image {folder} {
    set table [fourier::read_table [file join $folder baseband.dat]]
    set windows [fourier::read_keys [file join $folder baseband.win] {image v_avail f_bb}]
    report [baseband::image_gains $table $windows] {image_i_db image_q_db}
}

# Settling after the supply ramp, then divider quadrature
proc post_startup {folder} {
    set table [fourier::read_table [file join $folder startup.dat]]
    set windows [fourier::read_keys [file join $folder startup.win] {start lo_start vdd f_lo}]
    set figures [startup::analyse $table $windows]
    report $figures {settle_ns current_settle_ns output_settle_ns idle_ma output_v moved_share still_ok rest_ok toggle_ok quadrature_ok iq_spacing_deg}
}

# Settling after en rises from a steady power-down, then divider quadrature
proc post_wake {folder} {
    set table [fourier::read_table [file join $folder wake.dat]]
    set windows [fourier::read_keys [file join $folder wake.win] {start steady_before lo_start vdd f_lo}]
    set figures [startup::analyse $table $windows]
    dict set figures wake_ns [dict get $figures settle_ns]
    report $figures {wake_ns current_settle_ns output_settle_ns idle_ma pd_ua output_v moved_share still_ok rest_ok toggle_ok quadrature_ok iq_spacing_deg}
}

# Noise figure estimate from the gains and the four .noise reports
proc post_nf {folder} {
    global port_patterns coil_patterns front_nets side_nets
    set front_patterns $coil_patterns
    foreach instance [noise::front_instances [file join $folder cells.spice] lna_mixer $front_nets $side_nets] {
        lappend front_patterns "*.xrx.xlm.$instance.*"
    }
    set keys [fourier::read_keys [file join $folder nf.win] {window emf f_if f_bb rs t0 div_rest_ok}]
    set table [fourier::read_table [file join $folder nf_tran.dat]]
    lassign [dict get $keys window] start stop
    set emf [lindex [dict get $keys emf] 0]
    set times [fourier::column $table time]

    lassign [fourier::project $times [fourier::column $table if_d] [lindex [dict get $keys f_if] 0] $start $stop] amplitude_if
    set gains_bb {}
    foreach name {out_i out_q} {
        lassign [fourier::project $times [fourier::column $table $name] [lindex [dict get $keys f_bb] 0] $start $stop] amplitude
        lappend gains_bb [expr {$amplitude / $emf}]
    }
    set gain_if [expr {$amplitude_if / $emf}]

    set lna [noise::read_report [file join $folder nf_lna.txt]]
    set if_report [noise::read_report [file join $folder nf_if.txt]]
    set bb_reports [list [noise::read_report [file join $folder nf_bb_i.txt]] [noise::read_report [file join $folder nf_bb_q.txt]]]
    set figures [noise::estimate $lna $if_report $bb_reports $gain_if $gains_bb \
        [lindex [dict get $keys rs] 0] [lindex [dict get $keys t0] 0] $port_patterns $front_patterns]
    dict set figures nf_db [noise::gated [dict get $figures nf_db] [lindex [dict get $keys div_rest_ok] 0]]
    dict set figures a_if_db [fourier::db $gain_if]
    dict set figures a_bb_db [fourier::db [fourier::worst_min $gains_bb]]
    report $figures {nf_db nf_lna_db term_if term_bb a_if_db a_bb_db front_devices}
}

set mode [lindex $argv 0]
if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "post: SIGNOFF_DIR is not set"
    exit 1
}
if {[info commands post_$mode] eq ""} {
    puts stderr "post: unknown mode '$mode' (baseband, image, startup, wake or nf)"
    exit 1
}
if {[catch {post_$mode $env(SIGNOFF_DIR)} message]} {
    puts stderr "post $mode: $message"
    exit 1
}
