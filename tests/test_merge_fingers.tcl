#!/usr/bin/env tclsh
# Tests of the finger merge of the extracted stack

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. layout merge_fingers.tcl]
set cases [file join $here cases]

proc read_case {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Parameters of the merged line of one device
proc device {text name} {
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $name} {
            set result [dict create terminals [lrange $fields 1 4]]
            foreach field [lrange $fields 6 end] {
                lassign [split $field =] key value
                dict set result $key $value
            }
            return $result
        }
    }
    error "no device $name in the merged netlist"
}

puts "test_merge_fingers: a known netlist"
set merged [merge::merge_text [read_case [file join $cases merge_extracted.spice]]]

harness::check "two fingers become one device with m=2 in the first orientation" {
    set lna [device $merged X0]
    if {[dict get $lna terminals] ne {x_p g_p s_p vss}} {
        error "terminals [dict get $lna terminals]"
    }
    harness::close_to [dict get $lna m] 2 0 m
    if {[string first "X1 " $merged] >= 0} {
        error "the second finger is still there"
    }
}

harness::check "the flipped finger's drain area counts as source area" {
    set lna [device $merged X0]
    harness::near [dict get $lna ad] 1e-12 1e-6 "mean drain area"
    harness::near [dict get $lna as] 2.5e-12 1e-6 "mean source area"
    harness::near [dict get $lna pd] 4e-6 1e-6 "mean drain perimeter"
    harness::near [dict get $lna ps] 7e-6 1e-6 "mean source perimeter"
}

harness::check "other widths, switches, resistors and wiring stay apart" {
    harness::close_to [dict get [device $merged X4] m] 1 0 "3 um finger"
    harness::close_to [dict get [device $merged X2] m] 1 0 "switch"
    foreach text {"X3 ib g_p vss rppd l=38u w=0.5u" "Cw0 x_p vss 1.5f"} {
        if {[string first $text $merged] < 0} {
            error "'$text' was changed"
        }
    }
}

harness::check "scale suffixes read right" {
    harness::near [merge::value 0.43946m] 4.3946e-4 1e-9 milli
    harness::near [merge::value 2.78u] 2.78e-6 1e-9 micro
    harness::near [merge::value 1.5meg] 1.5e6 1e-9 mega
    harness::near [merge::value 3e-15] 3e-15 1e-9 plain
}

puts "test_merge_fingers: missing and garbled inputs"
harness::check "a MOS without junction areas fails" {
    harness::raises "*has no ad*" {merge::merge_text [read_case [file join $cases merge_no_area.spice]]}
}
harness::check "a garbled number fails" {
    harness::raises "*not a number*" {merge::merge_text [read_case [file join $cases merge_garbled.spice]]}
}
harness::check "a netlist without a subcircuit fails" {
    harness::raises "*no subcircuit*" {merge::merge_text "* empty\nR1 a b 1k\n"}
}
harness::check "a subcircuit without .ends fails" {
    harness::raises "*no .ends*" {merge::merge_text ".subckt a x y\nR1 x y 1k\n"}
}

exit [harness::summary test_merge_fingers]
