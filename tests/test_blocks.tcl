#!/usr/bin/env tclsh
# Tests of the block-bench arithmetic behind the model's parameters

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. model blocks.tcl]

# Phasors of y = gain (x + c x^3) for two tones of amplitude a at zero phase
proc cubic_level {a iip3 sign gain} {
    set c [expr {$sign * 4.0 / (3.0 * $iip3 * $iip3)}]
    set fund [expr {$gain * ($a + 2.25 * $c * $a ** 3)}]
    set im3 [expr {$gain * 0.75 * $c * $a ** 3}]
    set fund_phasor [list [expr {abs($fund)}] [expr {$fund < 0 ? 180.0 : 0.0}]]
    set im3_phasor [list [expr {abs($im3)}] [expr {$im3 < 0 ? 180.0 : 0.0}]]
    return [list $a $a [list $fund_phasor $fund_phasor $im3_phasor $im3_phasor]]
}

puts "test_blocks: port levels"

harness::check "-50 dBm available from 100 ohm is 1.414 mV" {
    harness::near [blocks::dbm_to_volts -50] 1.41421e-3 1e-4 volts
    harness::close_to [blocks::dbv_to_dbm [fourier::db 1.41421e-3]] -50.0 1e-3 dBm
}

puts "test_blocks: two-tone fit from phasors"

harness::check "compressive cubic of 0.2 V intercept within 0.2 dB" {
    set measured {}
    foreach a {0.004 0.007 0.0125} {
        lappend measured [cubic_level $a 0.2 -1 3.0]
    }
    set fit [blocks::two_tone_fit test $measured]
    harness::close_to [dict get $fit iip3_db] [fourier::db 0.2] 0.2 iip3_db
    if {[dict get $fit sign] != -1} {
        error "sign [dict get $fit sign]"
    }
}

harness::check "expansive cubic reads +1" {
    set measured {}
    foreach a {0.004 0.007 0.0125} {
        lappend measured [cubic_level $a 0.2 1 3.0]
    }
    if {[dict get [blocks::two_tone_fit test $measured] sign] != 1} {
        error "expansive read as compressive"
    }
}

harness::check "single-level bound of a pure cubic is its intercept" {
    set bound [blocks::single_level_bound [list [cubic_level 0.005 0.3 -1 2.0]]]
    harness::close_to [dict get $bound iip3_db] [fourier::db 0.3] 0.01 iip3_db
}

harness::check "single-level bound takes the lowest level, in either order" {
    set strong [cubic_level 0.005 0.1 -1 2.0]
    set weak [cubic_level 0.005 0.4 -1 2.0]
    foreach order [list [list $strong $weak] [list $weak $strong]] {
        harness::close_to [dict get [blocks::single_level_bound $order] iip3_db] [fourier::db 0.1] 0.05 iip3_db
    }
}

harness::check "a missing product fails the bound" {
    harness::raises "*missing*" {
        blocks::single_level_bound [list [list 0.005 0.005 {{1 0} {1 0} {0 0} {0 0}}]]
    }
}

puts "test_blocks: de-embedding the input's own product"

harness::check "an input product passed at the tone's gain cancels" {
    # gain 4 and 30 degrees from input to output
    set input_tone {0.1 10.0}
    set output_tone {0.4 40.0}
    set input_product {0.001 -50.0}
    set passed {0.004 -20.0}
    set own [blocks::deembed $passed $input_product $output_tone $input_tone]
    harness::close_to [lindex $own 0] 0.0 1e-12 remainder
}

harness::check "the block's own product survives" {
    set own [blocks::deembed {0.003 90.0} {0.0 0.0} {0.4 40.0} {0.1 10.0}]
    harness::near [lindex $own 0] 0.003 1e-9 amplitude
    harness::close_to [lindex $own 1] 90.0 1e-6 phase
}

puts "test_blocks: series R and C of a load"

# Current phasor into a series R and C at f for a 1 V, zero-phase voltage
proc series_current {r c f} {
    set pi [expr {acos(-1.0)}]
    set x [expr {-1.0 / (2 * $pi * $f * $c)}]
    return [list [expr {1.0 / hypot($r, $x)}] [expr {-atan2($x, $r) * 180 / $pi}]]
}

harness::check "100 ohm and 1 pF at 1 GHz read back" {
    lassign [blocks::series_rc {1.0 0.0} [series_current 100.0 1e-12 1e9] 1e9] r c
    harness::near $r 100.0 1e-6 r
    harness::near $c 1e-12 1e-6 c
}

harness::check "500 ohm and 0.24 pF at 808 MHz, with the voltage at 40 degrees" {
    lassign [series_current 500.0 0.24e-12 808e6] amplitude phase
    lassign [blocks::series_rc {0.02 40.0} [list [expr {0.02 * $amplitude}] [expr {$phase + 40.0}]] 808e6] r c
    harness::near $r 500.0 1e-6 r
    harness::near $c 0.24e-12 1e-6 c
}

harness::check "the current at half the frequency does not give the same capacitor" {
    lassign [blocks::series_rc {1.0 0.0} [series_current 100.0 1e-12 1e9] 0.5e9] r c
    if {abs($c / 1e-12 - 1.0) < 0.5} {
        error "c $c from the wrong frequency"
    }
}

harness::check "an inductive load fails" {
    # the current lags: a series R and L
    harness::raises "*not capacitive*" {
        blocks::series_rc {1.0 0.0} {0.01 -30.0} 1e9
    }
}

harness::check "no current fails" {
    harness::raises "*no current*" {
        blocks::series_rc {1.0 0.0} {0.0 0.0} 1e9
    }
}

harness::check "a garbled phasor fails" {
    harness::raises "*not a pair of numbers*" {
        blocks::series_rc {1.0 0.0} {abc} 1e9
    }
}

exit [harness::summary test_blocks]
