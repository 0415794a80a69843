#!/usr/bin/env tclsh
# Baseband figures after an rx or iq run

source [file join [file dirname [info script]] baseband.tcl]

if {![info exists ::env(SIGNOFF_DIR)]} {
    puts stderr "baseband_post: SIGNOFF_DIR is not set"
    exit 1
}
set folder $::env(SIGNOFF_DIR)

if {[catch {
    set table [fourier::read_table [file join $folder baseband.dat]]
    set windows [baseband::read_windows [file join $folder baseband.win]]
    set figures [baseband::analyse $table $windows]
} message]} {
    puts stderr "baseband_post: $message"
    exit 1
}

baseband::report $figures {cg_db cg_i_db cg_q_db irr_db irr_i_db irr_q_db phase_err_deg gain_err_db}
