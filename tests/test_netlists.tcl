#!/usr/bin/env tclsh
# Tests of the netlist kinds that the records outside CI name

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches netlists.tcl]
set cases [file join $here cases]

harness::check "an extracted cell is told from the schematic ones" {
    set kinds [netlists::kinds [file join $cases cells_extracted.spice]]
    if {$kinds ne {lna_mixer extracted bias schematic bb_amp schematic}} {
        error "kinds are '$kinds'"
    }
}

harness::check "the sentence names the extracted cell first" {
    set text [netlists::describe [file join $cases cells_extracted.spice]]
    if {$text ne "lna_mixer from its extraction and bias and bb_amp from their schematics"} {
        error "sentence is '$text'"
    }
}

harness::check "a run with no extraction says so" {
    set text [netlists::describe [file join $cases cells_schematic.spice]]
    if {$text ne "every cell from its schematic (lna_mixer and bias)"} {
        error "sentence is '$text'"
    }
}

harness::check "a missing file fails" {
    harness::raises {*is missing*} {netlists::kinds [file join $cases no_such_cells.spice]}
}

harness::check "a subcircuit without its name line fails" {
    harness::raises {*has no name line*} {netlists::kinds [file join $cases cells_garbled.spice]}
}

harness::check "a file with no cell fails" {
    harness::raises {*no cell found*} {netlists::kinds [file join $cases windows.win]}
}

exit [harness::summary test_netlists]
