#!/usr/bin/env tclsh
# Gain of the bb_amp bench

set benches [file dirname [file normalize [info script]]]
source [file join $benches fourier.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "bb_amp: SIGNOFF_DIR is not set"
    exit 1
}
set folder $env(SIGNOFF_DIR)

# Project both signals on the tone, with its harmonics and a drift fitted
# alongside
proc amplitude {table name frequency start length} {
    set phasors [fourier::project_tones [fourier::column $table time] [fourier::column $table $name] \
        [list $frequency [expr {2 * $frequency}] [expr {3 * $frequency}]] $start [expr {$start + $length}]]
    return [lindex $phasors 0 0]
}

if {[catch {
    set keys [fourier::read_keys [file join $folder bb_amp.win] {start window tone}]
    set table [fourier::read_table [file join $folder bb_amp.dat]]
    set start [lindex [dict get $keys start] 0]
    set window [lindex [dict get $keys window] 0]
    set tone [lindex [dict get $keys tone] 0]
    set input [amplitude $table in_d $tone $start $window]
    set output [amplitude $table out_d $tone $start $window]
    if {$input <= 0} {
        error "no test tone at the input"
    }
    puts [format "gain_db = %.4f" [fourier::db [expr {$output / $input}]]]
    puts [format "in_mv = %.4f" [expr {1e3 * $input}]]
    puts [format "out_mv = %.4f" [expr {1e3 * $output}]]
} message]} {
    puts stderr "bb_amp: $message"
    exit 1
}
