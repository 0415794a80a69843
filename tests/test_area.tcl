#!/usr/bin/env tclsh
# Tests of the device footprints behind the area estimates

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. doc area.tcl]
set cases [file join $here cases area]

puts "test_area: footprints of a known cell"

harness::check "MOS, resistor and capacitor footprints add up" {
    # 10 x 1.0 + 2 x 4 x 0.63 + 2 x 10 + 3 x 100 um2
    harness::near [area::footprint [file join $cases cell.spice]] 335.04 1e-9 footprint
}

harness::check "scale suffixes" {
    harness::near [area::scaled 2.5u] 2.5e-6 1e-12 micro
    harness::near [area::scaled 3meg] 3e6 1e-12 mega
    harness::near [area::scaled 0.4] 0.4 1e-12 plain
}

puts "test_area: bad input"

harness::check "a missing netlist fails" {
    harness::raises "*missing*" {
        area::footprint [file join $cases no_such.spice]
    }
}

harness::check "a garbled width fails" {
    harness::raises "*unknown scale*" {
        area::footprint [file join $cases garbled.spice]
    }
}

exit [harness::summary test_area]
