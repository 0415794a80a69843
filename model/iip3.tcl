#!/usr/bin/env tclsh
# FERIT iip3: block benches, then the model swept in two tones

source [file join [file dirname [file normalize [info script]]] run.tcl]

set levels_dbm {-55 -51 -47 -43}
set f_one 2.408e9
set f_two 2.410e9
set t_settle 60e-9
set t_window 500e-9

# Project the model's outputs on the tones and products of one level
proc sweep_level {table start length} {
    set records [dict create]
    foreach name {out_i out_q} {
        set phasors {}
        foreach frequency {8e6 10e6 6e6 12e6} {
            set times [fourier::column $table time]
            lappend phasors [fourier::project $times [fourier::column $table $name] \
                $frequency $start [expr {$start + $length}]]
        }
        dict set records $name $phasors
    }
    return $records
}

proc main {} {
    global levels_dbm f_one f_two t_settle t_window
    set figures [run::blocks]

    # Sweep the model, both tones at each level
    set sides [dict create]
    foreach level $levels_dbm {
        set amplitude [blocks::dbm_to_volts $level]
        set table [run::model [format "model_%+d" $level] $f_one $amplitude $f_two $amplitude $t_settle $t_window]
        set projections [sweep_level $table $t_settle $t_window]
        foreach name {out_i out_q} {
            lassign [dict get $projections $name] fund_1 fund_2 im3_low im3_high
            foreach phasor [list $fund_1 $fund_2 $im3_low $im3_high] {
                if {[lindex $phasor 0] <= 0} {
                    error "iip3: the model gives no output at a two-tone product at $level dBm"
                }
            }
            set output_offset [expr {[blocks::dbv_to_dbm 0] }]
            dict lappend sides $name,lower [list $level \
                [expr {[fourier::db [lindex $fund_1 0]] + $output_offset}] \
                [expr {[fourier::db [lindex $im3_low 0]] + $output_offset}]]
            dict lappend sides $name,upper [list $level \
                [expr {[fourier::db [lindex $fund_2 0]] + $output_offset}] \
                [expr {[fourier::db [lindex $im3_high 0]] + $output_offset}]]
        }
    }

    # Worst intercept over I and Q, lower and upper products
    set worst {}
    foreach key [dict keys $sides] {
        set fit [ip3fit::intercept [dict get $sides $key]]
        dict set fit key $key
        if {$worst eq "" || [dict get $fit iip3_db] < [dict get $worst iip3_db]} {
            set worst $fit
        }
    }

    # Sweep table and fit for the records and the plot
    set folder $::env(SIGNOFF_DIR)
    set channel [open [file join $folder iip3_sweep.txt] w]
    puts $channel "# pin_dbm p_fund_dbm p_im3_dbm"
    puts $channel "# model at $::env(SIGNOFF_CORNER), [dict get $worst key], outputs in dBm referred to 100 ohm"
    foreach record [dict get $sides [dict get $worst key]] {
        puts $channel [format "%.2f %.4f %.4f" {*}$record]
    }
    close $channel
    set channel [open [file join $folder iip3_fit.txt] w]
    puts $channel [format "iip3_dbm = %.4f" [dict get $worst iip3_db]]
    puts $channel [format "gain_db = %.4f" [dict get $worst gain_db]]
    close $channel

    # Each stage's intercept referred to the RF port, for information
    set a_rf [dict get $figures a_rf]
    set a_if [dict get $figures a_if]
    set stage_rf [blocks::dbv_to_dbm [fourier::db [dict get $figures iip3_rf]]]
    set stage_if [blocks::dbv_to_dbm [fourier::db [expr {[dict get $figures iip3_if] / $a_rf}]]]
    set stage_bb [blocks::dbv_to_dbm [fourier::db [expr {[dict get $figures iip3_bb] / ($a_rf * $a_if)}]]]

    puts [format "iip3_dbm = %.4f" [dict get $worst iip3_db]]
    puts [format "model_gain_db = %.4f" [dict get $worst gain_db]]
    puts [format "slope_fund = %.4f" [dict get $worst fund_slope]]
    puts [format "slope_im3 = %.4f" [dict get $worst im3_slope]]
    puts [format "iip3_stack_dbm = %.4f" $stage_rf]
    puts [format "iip3_if_stage_dbm = %.4f" $stage_if]
    puts [format "iip3_bb_stage_dbm = %.4f" $stage_bb]
    puts [format "a_rf_db = %.4f" [fourier::db $a_rf]]
    puts [format "a_if_db = %.4f" [fourier::db $a_if]]
    puts [format "if_from_slopes = %d" [dict get $figures if_from_slopes]]
    puts [format "bb_from_slopes = %d" [dict get $figures bb_from_slopes]]
    puts [format "a_bb_db = %.4f" [fourier::db [dict get $figures a_bb]]]
    puts [format "irr_rf_db = %.4f" [fourier::db [expr {$a_rf / [dict get $figures a_image]}]]]
}

if {[catch main message]} {
    puts stderr "iip3: $message"
    exit 1
}
