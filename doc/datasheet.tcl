#!/usr/bin/env tclsh
# FERIT datasheet tables from a sign-off run

package require csv
package require json

if {[llength $argv] != 5} {
    puts stderr "usage: tclsh doc/datasheet.tcl RUN_FOLDER CELL_RUNS_FOLDER RUN_NAME TEMPLATE OUTPUT"
    exit 1
}
lassign $argv folder cell_runs run_name template output
source [file join [file dirname [file normalize [info script]]] rows.tcl]
set cells {lna_mixer lo_buffer div2 if_mixer bb_amp bias}

# Read a file whole, failing when it is absent
proc slurp {path} {
    if {![file exists $path]} {
        error "datasheet: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Figures of a run's values.csv, by row: {where value netlist}
proc read_values {path} {
    set lines [split [string trim [slurp $path]] "\n"]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        error "datasheet: unexpected header in $path"
    }
    set figures {}
    foreach line [lrange $lines 1 end] {
        lassign [csv::split $line] row where value unit netlist
        if {![string is double -strict $value]} {
            error "datasheet: '$line' in $path has no number"
        }
        dict lappend figures $row [list $where $value $netlist]
    }
    return $figures
}

# "name = value" figures that a command bench printed at one corner
proc command_figures {folder bench corner} {
    set text [slurp [file join $folder spec $bench $corner command.log]]
    set figures {}
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# Where a row's figure comes from
proc source_of {name} {
    switch -- $name {
        iip3 { return "model, parameters from block benches (five cells extracted, div2 schematic)" }
        model_cg { return "model against the receiver (five cells extracted, div2 schematic)" }
        nf - nf_stretch { return "receiver, five cells extracted (estimate from .noise)" }
        s11_stack - lob_swing - div2_quad - if_gain - bb_gain - bias_err { return "the cell alone, extracted" }
        default { return "receiver, five cells extracted, div2 schematic" }
    }
}

# Results: every row, its limit, worst value and corner, and its source
proc results_table {rows figures} {
    set text "| figure | limit | worst | at | from | status |\n|---|---|---|---|---|---|\n"
    foreach row $rows {
        set name [dict get $row name]
        set unit [dict get $row unit]
        lassign [dict get $row bound] sense bound
        set label [expr {$sense eq "at_least" ? "at least $bound $unit" : "at most $bound $unit"}]
        set kind [expr {[dict get $row stretch] ? "stretch, " : ""}]
        if {![dict exists $figures $name]} {
            append text "| $name | $label | | | [source_of $name] | ${kind}not measured |\n"
            continue
        }
        lassign [row_extremes $row [dict get $figures $name]] worst best met
        set status [expr {$met ? "met" : "missed"}]
        append text [format "| %s | %s | %.4g %s | %s | %s | %s%s%s |\n" $name $label \
            [lindex $worst 1] $unit [lindex $worst 0] [source_of $name] $kind $status [row_note $name]]
    }
    return $text
}

# Area of every drawn cell from its own signoff run, with the receiver's copies
proc area_table {cell_runs} {
    set text "| cell | area of one (um2) | copies | area (um2) |\n|---|---|---|---|\n"
    set total 0.0
    foreach {cell copies} {lna_mixer 1 lo_buffer 1 div2 1 if_mixer 2 bb_amp 2 bias 1} {
        set report [json::json2dict [slurp [file join $cell_runs $cell report.json]]]
        if {![dict exists $report figures $cell.area_um2]} {
            error "datasheet: the run of $cell holds no area"
        }
        set area [dict get $report figures $cell.area_um2]
        set total [expr {$total + $copies * $area}]
        append text [format "| %s | %.0f | %d | %.0f |\n" $cell $area $copies [expr {$copies * $area}]]
    }
    append text [format "| all cells, without coils, pads and wiring between them | | | %.0f |\n" $total]
    return $text
}

# Power of each block at tt against its share of the budget
proc power_table {figures total} {
    set text "| block | power at tt (mW) | budget (mW) |\n|---|---|---|\n"
    set budgets {lna_mixer 3.6 lo_buffer 2.4 div2 0.5}
    foreach block {lna_mixer lo_buffer div2} {
        append text [format "| %s | %.2f | %.1f |\n" $block [dict get $figures power_${block}_mw] [dict get $budgets $block]]
    }
    append text [format "| bb_amp (both) and bias | %.2f | 1.0 |\n" \
        [expr {[dict get $figures power_bb_amp_mw] + [dict get $figures power_bias_mw]}]]
    append text [format "| receiver (rx bench) | %.2f | 7.5, row at most 16 |\n" $total]
    return $text
}

# Power-down current at each corner and temperature of the pd rows
proc pd_table {figures} {
    set text "| corner | temperature | current (uA) |\n|---|---|---|\n"
    set found 0
    foreach name {pd_tt pd} {
        if {![dict exists $figures $name]} {
            continue
        }
        foreach entry [dict get $figures $name] {
            lassign $entry where value
            if {[regexp {^(\S+) temp=(\S+)$} $where -> corner temperature]} {
                append text [format "| %s | %s C | %.3g |\n" $corner $temperature $value]
            } else {
                append text [format "| %s | the corner's own | %.3g |\n" $where $value]
            }
            incr found
        }
    }
    if {$found == 0} {
        error "datasheet: the run holds no power-down figure"
    }
    return $text
}

# Model figures at each corner of its benches
proc model_table {folder} {
    set text "| corner | IIP3 (dBm) | stack alone (dBm) | IF mixer (dBm) | baseband amplifier (dBm) | model cg (dB) | receiver cg (dB) |\n|---|---|---|---|---|---|---|\n"
    foreach corner {tt ss_cold ss_hot ff_cold} {
        set cells [list $corner]
        if {$corner in {ss_cold ss_hot}} {
            set figures [command_figures $folder iip3 $corner]
            foreach name {iip3_dbm iip3_stack_dbm iip3_if_stage_dbm iip3_bb_stage_dbm} {
                lappend cells [format %.2f [dict get $figures $name]]
            }
        } else {
            lappend cells "" "" "" ""
        }
        set figures [command_figures $folder model $corner]
        lappend cells [format %.2f [dict get $figures cg_model_db]] [format %.2f [dict get $figures cg_rx_db]]
        append text "| [join $cells { | }] |\n"
    }
    return $text
}

set figures [read_values [file join $folder spec values.csv]]
set row_files {signoff/ferit.limits.toml signoff/ferit.toml}
foreach cell $cells {
    lappend row_files signoff/$cell.limits.toml signoff/$cell.toml
    dict for {name values} [read_values [file join $cell_runs $cell spec values.csv]] {
        if {![dict exists $figures $name]} {
            dict set figures $name $values
        }
    }
}
set rows [read_rows $row_files]
if {![dict exists $figures power]} {
    error "datasheet: the run holds no power figure"
}
set total [lindex [dict get $figures power] 0 1]
set area [area_table $cell_runs]
# Verdict of a run from its report
proc verdict {run_folder} {
    set report [json::json2dict [slurp [file join $run_folder report.json]]]
    if {![dict exists $report verdict]} {
        error "datasheet: $run_folder/report.json holds no verdict"
    }
    return [dict get $report verdict]
}

# Verdict of every configuration
proc verdict_table {folder cell_runs cells} {
    set text "| configuration | verdict |\n|---|---|\n"
    append text "| signoff/ferit.toml | SIGNOFF [verdict $folder] |\n"
    foreach cell $cells {
        append text "| signoff/$cell.toml | SIGNOFF [verdict [file join $cell_runs $cell]] |\n"
    }
    return $text
}

# Planted faults of every run, and what caught each
proc faults_table {folders} {
    set text "| fault | configuration | result |\n|---|---|---|\n"
    foreach run_folder $folders {
        set report [json::json2dict [slurp [file join $run_folder report.json]]]
        if {![dict exists $report checks faults items]} {
            error "datasheet: $run_folder/report.json holds no faults"
        }
        foreach item [dict get $report checks faults items] {
            append text [format "| %s | %s | %s: %s |\n" [dict get $item name] [dict get $report name] \
                [dict get $item status] [dict get $item text]]
        }
    }
    return $text
}

set text [slurp $template]
set text [string map [list \
    @RUN@ $run_name \
    @RESULTS@ [results_table $rows $figures] \
    @POWER@ [power_table [command_figures $folder model tt] $total] \
    @PD@ [pd_table $figures] \
    @AREA@ $area \
    @VERDICTS@ [verdict_table $folder $cell_runs $cells] \
    @FAULTS@ [faults_table [concat [list $folder] [lmap cell $cells {file join $cell_runs $cell}]]] \
    @MODEL@ [model_table $folder]] $text]
if {[regexp {@[A-Z_]+@} $text marker]} {
    error "datasheet: marker $marker left in the template"
}
set channel [open $output w]
puts -nonewline $channel $text
close $channel
puts "datasheet: wrote $output from $run_name"
