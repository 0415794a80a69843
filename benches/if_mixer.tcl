#!/usr/bin/env tclsh
# IF mixer gain from the bench's data

source [file join [file dirname [file normalize [info script]]] fourier.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "if_mixer: SIGNOFF_DIR is not set"
    exit 1
}

# Project one signal on its tone, with the LO products fitted alongside
proc amplitude {table name frequency companions start length} {
    set phasors [fourier::project_tones [fourier::column $table time] [fourier::column $table $name] \
        [concat [list $frequency] $companions] $start [expr {$start + $length}]]
    return [lindex $phasors 0 0]
}

if {[catch {
    set folder $env(SIGNOFF_DIR)
    set keys [fourier::read_keys [file join $folder if_mixer.keys] {windows tones}]
    set table [fourier::read_table [file join $folder if_mixer.dat]]
    lassign [dict get $keys windows] first length
    lassign [dict get $keys tones] f_if f_lo2 f_bb
    set lo_products [list $f_lo2 [expr {2 * $f_lo2}] [expr {3 * $f_lo2}] [expr {2 * $f_lo2 - $f_if}]]

    # Take each gain over two successive baseband periods
    set gains [dict create]
    foreach window {0 1} {
        set start [expr {$first + $window * $length}]
        set input [amplitude $table if_d $f_if $lo_products $start $length]
        if {$input <= 0} {
            error "no IF tone"
        }
        foreach name {bbi_d bbq_d} {
            set output [amplitude $table $name $f_bb $lo_products $start $length]
            dict lappend gains $name [fourier::db [expr {$output / $input}]]
        }
        dict lappend gains if_v $input
    }

    # Report the last period, and how far it moved from the one before
    set gain_i [lindex [dict get $gains bbi_d] 1]
    set gain_q [lindex [dict get $gains bbq_d] 1]
    set drift 0.0
    foreach name {bbi_d bbq_d} {
        lassign [dict get $gains $name] before last
        set drift [expr {max($drift, abs($last - $before))}]
    }
    puts [format "if_gain_db = %.4f" [fourier::worst_min [list $gain_i $gain_q]]]
    puts [format "if_gain_i_db = %.4f" $gain_i]
    puts [format "if_gain_q_db = %.4f" $gain_q]
    puts [format "if_drift_db = %.4f" $drift]
    puts [format "if_mv = %.4f" [expr {1e3 * [lindex [dict get $gains if_v] 1]}]]
} message]} {
    puts stderr "if_mixer: $message"
    exit 1
}
