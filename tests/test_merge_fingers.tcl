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

puts "test_merge_fingers: series rppd chains"
set folded [merge::fold_chains [read_case [file join $cases fold_extracted.spice]]]

# Fields of the line that starts with a name
proc line_of {text name} {
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq $name} {
            return $fields
        }
    }
    return {}
}

harness::check "a three-segment chain becomes one resistor of 40 um" {
    set fields [line_of $folded X1]
    if {[lrange $fields 1 4] ne {a g vss rppd} || [lsearch -exact $fields l=40u] < 0} {
        error "X1 reads '$fields'"
    }
    foreach name {X2 X3 X5 X6} {
        if {[llength [line_of $folded $name]] > 0} {
            error "$name is still there"
        }
    }
}

# Summed capacitance between two nets, failing when there is no such line
proc capacitance {text a b} {
    set found {}
    foreach line [split $text "\n"] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string index [lindex $fields 0] 0] eq "C" && [lsort [lrange $fields 1 2]] eq [lsort [list $a $b]]} {
            lappend found [merge::value [lindex $fields 3]]
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] capacitor lines between $a and $b"
    }
    return [lindex $found 0]
}

harness::check "joint capacitors move to the nearer end and sum" {
    # j1 at 10 of 40 um goes to a, j2 at 20 of 40 um also to a, so C0 and
    # C1 join C5 and C6 on a, and so does the body f with C8; k1 and k2 go
    # to b, so C2 and C3 lie from a to b
    harness::near [capacitance $folded a vss] 25e-15 1e-9 "a to vss, with the body f"
    harness::near [capacitance $folded a b] 7e-15 1e-9 "a to b"
}

harness::check "a body follows its joint, and a loose net keeps its tie" {
    if {[llength [line_of $folded Rfloat0]] > 0} {
        error "the body f kept its tie"
    }
    if {[llength [line_of $folded Rfloat1]] == 0} {
        error "the loose net lost its tie"
    }
    harness::near [capacitance $folded loose vss] 1e-15 1e-9 "loose to vss"
}

harness::check "a capacitor between two joints of one end is dropped" {
    if {[llength [line_of $folded C4]] > 0} {
        error "C4 is still there"
    }
}

harness::check "a joint that a transistor reaches is kept" {
    if {[llength [line_of $folded X7]] == 0 || [llength [line_of $folded X8]] == 0} {
        error "the chain through m1 was folded"
    }
}

harness::check "segments of unequal width are kept" {
    if {[llength [line_of $folded X10]] == 0 || [llength [line_of $folded X11]] == 0} {
        error "the chain through n1 was folded"
    }
}

harness::check "a segment without a length fails" {
    harness::raises "*has no l*" {
        merge::fold_chains ".subckt bad a b vss\nX1 a j vss rppd w=0.5u\nX2 j b vss rppd l=1u w=0.5u\n.ends"
    }
}

exit [harness::summary test_merge_fingers]
