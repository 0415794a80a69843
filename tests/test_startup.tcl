#!/usr/bin/env tclsh
# Tests of the start-up figures

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches startup.tcl]

set pi [expr {acos(-1.0)}]
set windows [dict create ramp_end 1e-6 lo_start 3e-6 vdd 1.2 f_lo 1.6e9]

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
# The supply current settles from a step with time constant tau after the
# ramp. Before the LO starts the outputs rest at rest_level (a share of vdd),
# afterwards they divide at f_div with Q lagging I by spacing degrees.
proc record {tau rest_level f_div spacing {late_step 0.0}} {
    set vdd 1.2
    set times {}
    for {set t 0.0} {$t < 3e-6} {set t [expr {$t + 2e-9}]} {
        lappend times $t
    }
    for {set t 3e-6} {$t <= 3.045e-6} {set t [expr {$t + 5e-12}]} {
        lappend times $t
    }
    set columns [dict create time $times idd {} i_p {} i_n {} q_p {} q_n {}]
    foreach t $times {
        if {$t < 1e-6} {
            set idd [expr {6e-3 * $t / 1e-6}]
        } else {
            set idd [expr {6e-3 * (1.0 + 0.5 * exp(-($t - 1e-6) / $tau))}]
            if {$t >= 2.95e-6} {
                set idd [expr {$idd * (1.0 + $late_step)}]
            }
        }
        dict lappend columns idd $idd
        if {$t <= 3e-6} {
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

puts "test_startup: settling of a known exponential"
harness::check "settle time of an exponential with tau 100 ns" {
    set figures [startup::analyse [record 100e-9 0.0 800e6 90.0] $windows]
    # 0.5 exp(-t/tau) = 0.05 at t = tau ln 10, within one 2 ns sample
    harness::close_to [dict get $figures settle_ns] [expr {100.0 * log(10.0)}] 2.5 settle_ns
    harness::close_to [dict get $figures quadrature_ok] 1 0 quadrature_ok
}
harness::check "twice the time constant reads twice the settle time" {
    set figures [startup::analyse [record 200e-9 0.0 800e6 90.0] $windows]
    harness::close_to [dict get $figures settle_ns] [expr {200.0 * log(10.0)}] 2.5 settle_ns
}
harness::check "Q leading instead of lagging is still quadrature" {
    set figures [startup::analyse [record 100e-9 1.0 800e6 -90.0] $windows]
    harness::close_to [dict get $figures quadrature_ok] 1 0 quadrature_ok
}

puts "test_startup: failing start-ups"
harness::check "a divider parked at mid-rail fails" {
    set figures [startup::analyse [record 100e-9 0.5 800e6 90.0] $windows]
    harness::close_to [dict get $figures rest_ok] 0 0 rest_ok
    harness::close_to [dict get $figures settle_ns] $startup::failing_ns 0 settle_ns
}
harness::check "I and Q in phase fail" {
    set figures [startup::analyse [record 100e-9 0.0 800e6 0.0] $windows]
    harness::close_to [dict get $figures quadrature_ok] 0 0 quadrature_ok
    harness::close_to [dict get $figures settle_ns] $startup::failing_ns 0 settle_ns
}
harness::check "toggling at the LO frequency instead of half fails" {
    set figures [startup::analyse [record 100e-9 0.0 1.6e9 90.0] $windows]
    harness::close_to [dict get $figures toggle_ok] 0 0 toggle_ok
}
harness::check "a current still moving 100 ns before the LO starts fails" {
    set figures [startup::analyse [record 100e-9 0.0 800e6 90.0 0.2] $windows]
    harness::close_to [dict get $figures settle_ns] $startup::failing_ns 0 settle_ns
}

puts "test_startup: missing inputs"
harness::check "a missing output column fails" {
    set table [record 100e-9 0.0 800e6 90.0]
    dict unset table q_n
    harness::raises "*no column 'q_n'*" {startup::analyse $table $windows}
}
harness::check "a missing window key fails" {
    harness::raises "*lo_start*" {startup::analyse [record 100e-9 0.0 800e6 90.0] [dict create ramp_end 1e-6 vdd 1.2 f_lo 1.6e9]}
}

exit [harness::summary test_startup]
