#!/usr/bin/env tclsh
# FERIT model: conversion gain of the model against the transistors

source [file join [file dirname [file normalize [info script]]] run.tcl]

set v_avail 1.414e-3
set t_settle 40e-9
set t_window 250e-9

proc main {} {
    global v_avail t_settle t_window
    # The transistor run of the whole receiver goes beside the block benches
    set rx_folder [run::folder rx]
    run::write_deck $rx_folder [file join $run::root benches rx.sp]
    set rx_job [run::start $rx_folder]
    if {[catch run::blocks figures]} {
        catch {run::finish $rx_job}
        error $figures
    }

    # Model with the wanted tone, as the rx bench drives the receiver
    set table [run::model model_tone 2.408e9 $v_avail 0 0 $t_settle $t_window]
    set windows [dict create wanted [list $t_settle [expr {$t_settle + $t_window}]] \
        v_avail $v_avail f_bb 8e6]
    set cg_model [dict get [baseband::analyse $table $windows] cg_db]

    # The transistor run of the whole receiver
    run::finish $rx_job
    set log [run::post $rx_folder baseband]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^cg_db = (\S+)$} $text -> cg_rx] || ![string is double -strict $cg_rx]} {
        error "model: the transistor run printed no cg_db"
    }

    puts [format "cg_err_db = %.4f" [expr {abs($cg_model - $cg_rx)}]]
    puts [format "cg_model_db = %.4f" $cg_model]
    puts [format "cg_rx_db = %.4f" $cg_rx]
    foreach block {lna_mixer lo_buffer div2 bb_amp bias} {
        puts [format "power_%s_mw = %.4f" $block [dict get $figures power_${block}_mw]]
    }
    puts [format "cg_blocks_db = %.4f" [fourier::db [expr {[dict get $figures a_rf] * [dict get $figures a_if] * [dict get $figures a_bb]}]]]
}

if {[catch main message]} {
    puts stderr "model: $message"
    exit 1
}
