#!/usr/bin/env tclsh
# Tests of the start-up and wake figures

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches startup.tcl]

# Square wave of the divider, rail to rail, with a phase offset in degrees
proc square {t frequency phase_deg vdd} {
    set cycle [expr {fmod($t * $frequency + $phase_deg / 360.0, 1.0)}]
    if {$cycle < 0} {
        set cycle [expr {$cycle + 1.0}]
    }
    return [expr {$cycle < 0.5 ? $vdd : 0.0}]
}

# Build a start-up record
#
# The event is at 1 us (or the option event) and the LO starts at lo_start. After the event the
# supply current settles from 1.5 times its final 6 mA, and each baseband
# output from 1.2 V to 0.52 V, each with its time constant (tau for the
# current, the dict taus for the outputs, tau where absent). Before the LO
# starts the divider rests at rest_level (a share of vdd); afterwards it
# divides at f_div with Q lagging I by spacing degrees. Options: pd_drift
# makes the power-down current before the event rise by that share of the
# final current over the last 10 us.
proc record {tau lo_start args} {
    set options [dict merge {event 1e-6 taus {} rest_level 0.0 f_div 800e6 spacing 90.0 pd_drift 0.0} $args]
    dict with options {}
    set vdd 1.2
    set times {}
    for {set t 0.0} {$t < $event + 2e-6} {set t [expr {$t + 2e-9}]} {
        lappend times $t
    }
    for {} {$t < $lo_start} {set t [expr {$t + 50e-9}]} {
        lappend times $t
    }
    for {set t $lo_start} {$t <= $lo_start + 45e-9} {set t [expr {$t + 5e-12}]} {
        lappend times $t
    }
    set outputs {out_ip out_in out_qp out_qn}
    set columns [dict create time $times idd {}]
    foreach name [concat $outputs {i_p i_n q_p q_n}] {
        dict set columns $name {}
    }
    foreach t $times {
        if {$t < $event} {
            set ramp [expr {max(0.0, ($t - ($event - 10e-6)) / 10e-6)}]
            dict lappend columns idd [expr {1e-9 + $pd_drift * 6e-3 * $ramp}]
            foreach name $outputs {
                dict lappend columns $name 0.0
            }
        } else {
            dict lappend columns idd [expr {6e-3 * (1.0 + 0.5 * exp(-($t - $event) / $tau))}]
            foreach name $outputs {
                set tau_out [expr {[dict exists $taus $name] ? [dict get $taus $name] : $tau}]
                dict lappend columns $name [expr {0.52 + 0.68 * exp(-($t - $event) / $tau_out)}]
            }
        }
        if {$t <= $lo_start} {
            set ip [expr {$rest_level * $vdd}]
            set in [expr {(1.0 - $rest_level) * $vdd}]
            set qp $ip
            set qn $in
        } else {
            set ip [square $t $f_div 0 $vdd]
            set in [expr {$vdd - $ip}]
            set qp [square $t $f_div [expr {-$spacing}] $vdd]
            set qn [expr {$vdd - $qp}]
        }
        dict lappend columns i_p $ip
        dict lappend columns i_n $in
        dict lappend columns q_p $qp
        dict lappend columns q_n $qn
    }
    return $columns
}

proc windows {lo_start args} {
    return [dict merge [dict create start 1e-6 lo_start $lo_start vdd 1.2 f_lo 1.6e9] $args]
}

# An output 0.68 V away comes within 10 mV after tau ln 68; the current,
# 50% away, within 5% after tau ln 10, so the outputs set the time
set ln68 [expr {log(68.0)}]

puts "test_startup: settled records"
harness::check "settle time of a 100 ns exponential" {
    set figures [startup::analyse [record 100e-9 201e-6] [windows 201e-6]]
    harness::close_to [dict get $figures settle_ns] [expr {100.0 * $ln68}] 2.5 settle_ns
    harness::close_to [dict get $figures current_settle_ns] [expr {100.0 * log(10.0)}] 2.5 current_settle_ns
    harness::close_to [dict get $figures still_ok] 1 0 still_ok
    harness::close_to [dict get $figures quadrature_ok] 1 0 quadrature_ok
    harness::near [dict get $figures idle_ma] 6.0 1e-3 idle_ma
    harness::near [dict get $figures output_v] 0.52 1e-3 output_v
}
harness::check "twice the time constant reads twice the settle time" {
    set figures [startup::analyse [record 200e-9 201e-6] [windows 201e-6]]
    harness::close_to [dict get $figures settle_ns] [expr {200.0 * $ln68}] 2.5 settle_ns
}
harness::check "the slowest output sets the time, on out_ip" {
    set figures [startup::analyse [record 100e-9 201e-6 taus {out_ip 300e-9}] [windows 201e-6]]
    harness::close_to [dict get $figures settle_ns] [expr {300.0 * $ln68}] 2.5 settle_ns
}
harness::check "the slowest output sets the time, on out_qn" {
    set figures [startup::analyse [record 100e-9 201e-6 taus {out_qn 300e-9}] [windows 201e-6]]
    harness::close_to [dict get $figures settle_ns] [expr {300.0 * $ln68}] 2.5 settle_ns
}
harness::check "Q leading instead of lagging is still quadrature" {
    set figures [startup::analyse [record 100e-9 201e-6 rest_level 1.0 spacing -90.0] [windows 201e-6]]
    harness::close_to [dict get $figures quadrature_ok] 1 0 quadrature_ok
}

puts "test_startup: slow tails"
harness::check "a 23 us tail over 200 us reads its true settling time" {
    set figures [startup::analyse [record 100e-9 201e-6 taus {out_in 23e-6}] [windows 201e-6]]
    harness::close_to [dict get $figures still_ok] 1 0 still_ok
    # The settled value still holds 0.2 mV of the tail, hence 1%
    harness::near [dict get $figures settle_ns] [expr {23000.0 * $ln68}] 0.01 settle_ns
    if {[dict get $figures settle_ns] <= 2000.0} {
        error "a 23 us tail passes the 2000 ns row"
    }
}
harness::check "a 23 us tail still moving in the last 10 us fails" {
    set figures [startup::analyse [record 100e-9 31e-6 taus {out_in 23e-6}] [windows 31e-6]]
    harness::close_to [dict get $figures still_ok] 0 0 still_ok
    harness::close_to [dict get $figures settle_ns] $startup::failing_ns 0 settle_ns
}
harness::check "a 23 us current tail still moving in the last 10 us fails" {
    set figures [startup::analyse [record 23e-6 31e-6] [windows 31e-6]]
    harness::close_to [dict get $figures settle_ns] $startup::failing_ns 0 settle_ns
}

puts "test_startup: power-down before en rises"
harness::check "a steady power-down passes" {
    set figures [startup::analyse [record 100e-9 211e-6 event 11e-6] [windows 211e-6 start 11e-6 steady_before 1]]
    harness::close_to [dict get $figures settle_ns] [expr {100.0 * $ln68}] 2.5 settle_ns
    harness::near [dict get $figures pd_ua] 0.001 1e-3 pd_ua
}
harness::check "a power-down current still rising fails" {
    set figures [startup::analyse [record 100e-9 211e-6 event 11e-6 pd_drift 0.01] [windows 211e-6 start 11e-6 steady_before 1]]
    harness::close_to [dict get $figures settle_ns] $startup::failing_ns 0 settle_ns
}
harness::check "a power-down shorter than the span is an error" {
    harness::raises "*before the event*" {startup::analyse [record 100e-9 201e-6] [windows 201e-6 steady_before 1 start 5e-6]}
}

puts "test_startup: divider"
harness::check "a divider parked at mid-rail fails" {
    set figures [startup::analyse [record 100e-9 201e-6 rest_level 0.5] [windows 201e-6]]
    harness::close_to [dict get $figures rest_ok] 0 0 rest_ok
    harness::close_to [dict get $figures settle_ns] $startup::failing_ns 0 settle_ns
}
harness::check "I and Q in phase fail" {
    set figures [startup::analyse [record 100e-9 201e-6 spacing 0.0] [windows 201e-6]]
    harness::close_to [dict get $figures quadrature_ok] 0 0 quadrature_ok
    harness::close_to [dict get $figures settle_ns] $startup::failing_ns 0 settle_ns
}
harness::check "toggling at the LO frequency instead of half fails" {
    set figures [startup::analyse [record 100e-9 201e-6 f_div 1.6e9] [windows 201e-6]]
    harness::close_to [dict get $figures toggle_ok] 0 0 toggle_ok
}

puts "test_startup: missing inputs"
harness::check "a missing output column fails" {
    set table [record 100e-9 201e-6]
    dict unset table out_qn
    harness::raises "*no column 'out_qn'*" {startup::analyse $table [windows 201e-6]}
}
harness::check "a missing window key fails" {
    harness::raises "*lo_start*" {startup::analyse [record 100e-9 201e-6] [dict create start 1e-6 vdd 1.2 f_lo 1.6e9]}
}
harness::check "an LO start inside the settling span is an error" {
    harness::raises "*less than 10.0 us after the event*" {startup::analyse [record 100e-9 201e-6] [windows 201e-6 start 195e-6]}
}

exit [harness::summary test_startup]
