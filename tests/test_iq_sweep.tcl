#!/usr/bin/env tclsh
# Tests of the I/Q mismatch sweep summary

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches iq_sweep.tcl]
set cases [file join $here cases]
set limits [dict create iq_phase 3.0 iq_gain 0.5]

puts "test_iq_sweep: a set with known figures"
harness::check "rms and worst of each corner and of both" {
    set result [iq_sweep::summarise [iq_sweep::read_values [file join $cases iq_values.csv]] $limits 2]
    set corners [dict get $result corners]
    harness::near [dict get $corners ss_cold phase rms] [expr {sqrt(0.5)}] 1e-9 "ss_cold phase rms"
    harness::near [dict get $corners ss_hot phase rms] [expr {sqrt(8.0)}] 1e-9 "ss_hot phase rms"
    harness::near [dict get $corners all phase rms] [expr {sqrt(17.0 / 4.0)}] 1e-9 "phase rms of both"
    harness::near [dict get $corners ss_cold gain rms] [expr {sqrt(0.2)}] 1e-9 "ss_cold gain rms"
    harness::close_to [dict get $corners all phase worst] 3.2 1e-12 "worst phase"
    harness::close_to [dict get $corners all gain worst] 0.6 1e-12 "worst gain"
    if {[dict get $corners all phase at] ne "ss_hot sample 1"} {
        error "worst phase at '[dict get $corners all phase at]'"
    }
    if {[dict get $corners all gain at] ne "ss_cold sample 2"} {
        error "worst gain at '[dict get $corners all gain at]'"
    }
}
harness::check "samples beyond either limit are listed" {
    set result [iq_sweep::summarise [iq_sweep::read_values [file join $cases iq_values.csv]] $limits 2]
    set misses [dict get $result misses]
    if {$misses ne {{ss_cold 2 0.8 0.6} {ss_hot 1 3.2 0.1}}} {
        error "misses are '$misses'"
    }
    set page [iq_sweep::report $result $limits 2 abc1234 2026-12-21 "lna_mixer from its extraction and bias from their schematics"]
    foreach text {"commit abc1234, on 2026-12-21, with lna_mixer from its extraction" "| ss_hot | 1 | 3.200 | 0.1000 |" "| ss_cold | 2 | 0.800 | 0.6000 |" "2 samples miss"} {
        if {[string first $text $page] < 0} {
            error "the page lacks '$text'"
        }
    }
}
harness::check "a set inside the limits says so" {
    set result [iq_sweep::summarise [iq_sweep::read_values [file join $cases iq_order_rising.csv]] $limits 2]
    set page [iq_sweep::report $result $limits 2 abc1234 2026-12-21 "lna_mixer from its extraction and bias from their schematics"]
    if {[string first "No sample misses 3.0 degrees or 0.5 dB." $page] < 0} {
        error "the page does not say that every sample holds"
    }
}
harness::check "limits are read from the rows" {
    set read [iq_sweep::read_limits [file join $cases iq_limits.toml]]
    harness::close_to [dict get $read iq_phase] 3 0 iq_phase
    harness::close_to [dict get $read iq_gain] 0.5 0 iq_gain
}

puts "test_iq_sweep: the worst in either order"
harness::check "a rising pair gives the second sample" {
    set result [iq_sweep::summarise [iq_sweep::read_values [file join $cases iq_order_rising.csv]] $limits 2]
    harness::close_to [dict get $result corners ss_hot phase worst] 2.5 1e-12 "worst phase"
    harness::close_to [dict get $result corners ss_hot gain worst] 0.25 1e-12 "worst gain"
    if {[dict get $result corners ss_hot phase at] ne "ss_hot sample 2"} {
        error "worst phase at '[dict get $result corners ss_hot phase at]'"
    }
}
harness::check "a falling pair gives the first sample" {
    set result [iq_sweep::summarise [iq_sweep::read_values [file join $cases iq_order_falling.csv]] $limits 2]
    harness::close_to [dict get $result corners ss_hot phase worst] 2.5 1e-12 "worst phase"
    harness::close_to [dict get $result corners ss_hot gain worst] 0.25 1e-12 "worst gain"
    if {[dict get $result corners ss_hot gain at] ne "ss_hot sample 1"} {
        error "worst gain at '[dict get $result corners ss_hot gain at]'"
    }
}
harness::check "statistics take the larger value in both orders" {
    foreach items {{{a 0.5} {b 2.5}} {{b 2.5} {a 0.5}}} {
        set figures [iq_sweep::statistics $items]
        harness::close_to [dict get $figures worst] 2.5 0 worst
        if {[dict get $figures at] ne "b"} {
            error "worst at '[dict get $figures at]' for $items"
        }
        harness::near [dict get $figures rms] [expr {sqrt(6.5 / 2.0)}] 1e-9 rms
    }
}

puts "test_iq_sweep: broken inputs"
harness::check "a missing table fails" {
    harness::raises "*no values table*" {iq_sweep::read_values [file join $cases absent.csv]}
}
harness::check "a garbled value fails" {
    harness::raises "*gives iq_phase as '2.5e'*" {iq_sweep::read_values [file join $cases iq_garbled.csv]}
}
harness::check "a sample without its gain fails" {
    harness::raises "*sample 2 has no gain figure*" {iq_sweep::read_values [file join $cases iq_no_gain.csv]}
}
harness::check "a table of another format fails" {
    harness::raises "*has the header*" {iq_sweep::read_values [file join $cases garbled.dat]}
}
harness::check "fewer samples than asked for fail" {
    harness::raises "*has 2 samples, 3 expected*" {
        iq_sweep::summarise [iq_sweep::read_values [file join $cases iq_values.csv]] $limits 3
    }
}
harness::check "a limits file without the I/Q rows fails" {
    harness::raises "*gives no max for iq_phase*" {iq_sweep::read_limits [file join $cases windows.win]}
}

harness::check "the netlists of a run are named from its samples" {
    set text [iq_sweep::run_netlists [file join $cases iq_run_alike]]
    if {$text ne "lna_mixer from its extraction and bias and bb_amp from their schematics"} {
        error "netlists are '$text'"
    }
}
harness::check "samples simulated from other netlists fail" {
    harness::raises "*from other netlists*" {iq_sweep::run_netlists [file join $cases iq_run_mixed]}
}
harness::check "a run folder without cells fails" {
    harness::raises "*no cells.spice*" {iq_sweep::run_netlists [file join $cases no_such_run]}
}

exit [harness::summary test_iq_sweep]
