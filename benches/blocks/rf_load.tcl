#!/usr/bin/env tclsh
# Series R and C per side of the RF section's loads, from benches/blocks/rf_load.sp

source [file join [file dirname [file normalize [info script]]] .. .. model blocks.tcl]

proc main {} {
    set folder $::env(SIGNOFF_DIR)
    set keys [fourier::read_keys [file join $folder rf_load.keys] {window tones}]
    lassign [dict get $keys window] start length
    lassign [dict get $keys tones] f_if f_lo
    set table [fourier::read_table [file join $folder rf_load.dat]]
    set times [fourier::column $table time]
    set stop [expr {$start + $length}]
    foreach {name voltage current frequency} [list mix v_if i_mix $f_if div v_lo i_div $f_lo quad v_lo i_quad $f_lo] {
        set v [fourier::project $times [fourier::column $table $voltage] $frequency $start $stop]
        set i [fourier::project $times [fourier::column $table $current] $frequency $start $stop]
        lassign [blocks::series_rc $v $i $frequency] r c
        puts [format "r_%s_ohm = %.4g" $name $r]
        puts [format "c_%s_ff = %.4g" $name [expr {$c * 1e15}]]
    }
}

if {[catch main message]} {
    puts stderr "rf_load: $message"
    exit 1
}
