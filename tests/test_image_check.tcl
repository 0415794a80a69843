#!/usr/bin/env tclsh
# Tests of the image window check

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches image_check.tcl]
set cases [file join $here cases]

puts "test_image_check: rejection from the settled run"
set rx [image_check::read_figures [file join $cases image_rx_post.txt] {cg_i_db cg_q_db irr_i_db irr_q_db irr_db}]
set image [image_check::read_figures [file join $cases image_settled_post.txt] {image_i_db image_q_db}]

harness::check "settled rejection is wanted gain over image gain" {
    set result [image_check::compare $rx $image]
    harness::close_to [dict get $result irr_i_settled] 37.52 1e-9 "I"
    harness::close_to [dict get $result irr_q_settled] 37.55 1e-9 "Q"
    harness::close_to [dict get $result irr_settled] 37.52 1e-9 "worse side"
    harness::close_to [dict get $result gap_q_db] -0.25 1e-9 "Q gap, rx lower"
    if {![dict get $result agrees]} {
        error "gaps of 0.02 and 0.25 dB must agree"
    }
}

harness::check "the worst gap is found whichever side holds it" {
    set wide_i [dict replace $rx irr_i_db 38.0 irr_q_db 37.6]
    set result [image_check::compare $wide_i $image]
    harness::close_to [dict get $result worst_gap_db] 0.48 1e-9 "I side"
    set wide_q [dict replace $rx irr_i_db 37.6 irr_q_db 38.0]
    set result [image_check::compare $wide_q $image]
    harness::close_to [dict get $result worst_gap_db] 0.45 1e-9 "Q side"
    if {[dict get $result agrees]} {
        error "a gap of 0.45 dB must not agree"
    }
}

harness::check "a gap below the rx figure counts as much as one above" {
    set low [dict replace $rx irr_i_db 37.1]
    set result [image_check::compare $low $image]
    harness::close_to [dict get $result worst_gap_db] -0.42 1e-9 "rx lower"
    if {[dict get $result agrees]} {
        error "a gap of -0.42 dB must not agree"
    }
}

puts "test_image_check: missing and garbled inputs"
harness::check "a missing figures file fails" {
    harness::raises "*no figures*" {image_check::read_figures [file join $cases absent.txt] {image_i_db}}
}
harness::check "a missing figure fails" {
    harness::raises "*has no irr_db*" {image_check::read_figures [file join $cases image_settled_post.txt] {irr_db}}
}
harness::check "a figure that is not a number fails" {
    harness::raises "*image_q_db as 'nan'*" {image_check::read_figures [file join $cases image_garbled_post.txt] {image_i_db image_q_db}}
}

exit [harness::summary test_image_check]
