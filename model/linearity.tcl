#!/usr/bin/env tclsh
# FERIT linearity record from the model at every corner

source [file join [file dirname [file normalize [info script]]] run.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: tclsh model/linearity.tcl RUN_FOLDER OUTPUT_MD RUN_NAME"
    exit 1
}
lassign $argv run_folder output run_name
set corners {tt ss_cold ss_hot ff_cold}
set one_tone_dbm {}
for {set level -60} {$level <= -2} {incr level 2} {
    lappend one_tone_dbm $level
}
set two_tone_dbm {-60 -55 -50 -45 -40 -35 -30 -25 -20 -15 -10}

# Point the deck runner at one corner's folder of the iip3 bench
proc use_corner {folder corner} {
    set folder [file normalize $folder]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(SIGNOFF_CORNER) $corner
    foreach needed {header.spice cells.spice model_card.spice} {
        if {![file exists [file join $folder $needed]]} {
            error "no $needed in $folder"
        }
    }
}

# Lower of the I and Q amplitudes at a frequency over a window
proc output_amplitude {table frequency start length {companions {}}} {
    set amplitudes {}
    foreach name {out_i out_q} {
        lappend amplitudes [lindex [blocks::tones $table $name [list $frequency] $start $length $companions] 0 0]
    }
    return [fourier::worst_min $amplitudes]
}

# Gain of the wanted tone against its level, and the input 1 dB compression
proc one_tone_sweep {levels} {
    set rows {}
    foreach level $levels {
        set amplitude [blocks::dbm_to_volts $level]
        set table [run::model [format "p1db_%+d" $level] 2.408e9 $amplitude 0 0 40e-9 125e-9]
        set output [output_amplitude $table 8e6 40e-9 125e-9 {16e6 24e6 32e6}]
        lappend rows [list $level [fourier::db [expr {$output / $amplitude}]]]
    }
    set small [lindex $rows 0 1]
    set p1db {}
    set previous {}
    foreach row $rows {
        lassign $row level gain
        if {$small - $gain >= 1.0 && $previous ne ""} {
            lassign $previous level_0 gain_0
            set drop_0 [expr {$small - $gain_0}]
            set drop_1 [expr {$small - $gain}]
            set p1db [expr {$level_0 + ($level - $level_0) * (1.0 - $drop_0) / ($drop_1 - $drop_0)}]
            break
        }
        set previous $row
    }
    return [list $rows $p1db]
}

# Fundamental and third-order output of the two-tone test against level
proc two_tone_sweep {levels} {
    set rows {}
    foreach level $levels {
        set amplitude [blocks::dbm_to_volts $level]
        set table [run::model [format "pair_%+d" $level] 2.408e9 $amplitude 2.410e9 $amplitude 60e-9 500e-9]
        set companions {2e6 16e6 18e6 20e6}
        set phasors [blocks::tones $table out_i {8e6 10e6 6e6 12e6} 60e-9 500e-9 $companions]
        set offset [blocks::dbv_to_dbm 0]
        lappend rows [list $level [expr {[fourier::db [lindex $phasors 0 0]] + $offset}] \
            [expr {[fourier::db [lindex $phasors 2 0]] + $offset}]]
    }
    return $rows
}

# Read the bench's own fit, or its failure
proc bench_result {folder} {
    set fit [file join $folder iip3_fit.txt]
    if {[file exists $fit]} {
        set channel [open $fit r]
        set text [read $channel]
        close $channel
        if {[regexp -line {^iip3_dbm = (\S+)$} $text -> value]} {
            return [list ok $value]
        }
    }
    set log [file join $folder command.log]
    set reason "no iip3_fit.txt and no command.log"
    if {[file exists $log]} {
        set channel [open $log r]
        set lines [split [string trim [read $channel]] "\n"]
        close $channel
        set reason [lindex $lines end]
    }
    return [list failed $reason]
}

set summary {}
set curves {}
foreach corner $corners {
    set folder [file join $run_folder spec iip3 $corner]
    puts "linearity: $corner"
    if {![file isdirectory $folder]} {
        dict set summary $corner [list failed "no run folder $folder" {} {}]
        continue
    }
    lassign [bench_result $folder] status value
    if {$status ne "ok"} {
        dict set summary $corner [list failed $value {} {}]
        continue
    }
    if {[catch {
        use_corner $folder $corner
        lassign [one_tone_sweep $one_tone_dbm] gains p1db
        set pairs [two_tone_sweep $two_tone_dbm]
    } message]} {
        dict set summary $corner [list failed "model sweep: $message" {} {}]
        continue
    }
    dict set summary $corner [list ok $value $p1db [lindex $gains 0 1]]
    dict set curves $corner [list $gains $pairs]
}

# Write the record
set text "# Linearity of the receiver model\n\n"
append text "The receiver model (model/ferit_rx.va) was swept in power at each corner with the parameters that the iip3 bench's block benches wrote at that corner, in $run_name. The intercept is the iip3 bench's own fit over -55 to -43 dBm per tone (tones at 2.408 and 2.410 GHz, worst of I, Q and both products). Input 1 dB compression is that of one tone at 2.408 GHz, the lower of I and Q, interpolated between 2 dB steps. Every figure here comes from the model. You can repeat the record with `make linearity`.\n\n"
append text "The iip3 row holds at ss_cold and ss_hot, as the specification states. The other two corners are recorded against the same -20 dBm for information.\n\n"
append text "| corner | IIP3 (dBm) | input P1dB (dBm) | small-signal gain (dB) | status |\n|---|---|---|---|---|\n"
foreach corner $corners {
    lassign [dict get $summary $corner] status value p1db gain
    if {$status eq "ok"} {
        set p1db_text [expr {$p1db eq "" ? "not reached by -2 dBm" : [format %.1f $p1db]}]
        set verdict [expr {$value >= -20 ? "met (at least -20 dBm)" : "missed (at least -20 dBm)"}]
        append text [format "| %s | %.2f | %s | %.2f | %s |\n" $corner $value $p1db_text $gain $verdict]
    } else {
        append text "| $corner | | | | failed: [string map {| /} $value] |\n"
    }
}
foreach corner $corners {
    if {![dict exists $curves $corner]} {
        continue
    }
    lassign [dict get $curves $corner] gains pairs
    append text "\n## $corner\n\nTwo tones, I output, outputs in dBm referred to 100 ohm.\n\n| input per tone (dBm) | fundamental (dBm) | third order (dBm) |\n|---|---|---|\n"
    foreach row $pairs {
        append text [format "| %.0f | %.2f | %.2f |\n" {*}$row]
    }
    append text "\nOne tone, gain against input.\n\n| input (dBm) | gain (dB) |\n|---|---|\n"
    foreach row $gains {
        append text [format "| %.0f | %.2f |\n" {*}$row]
    }
}
set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "linearity: wrote $output"
