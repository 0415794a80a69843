#!/usr/bin/env tclsh
# Results and CPU tables for the README from a signoff run folder

package require csv

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/results.tcl RUN_FOLDER RUN_NAME"
    exit 1
}
lassign $argv folder run_name
set spec [file join $folder spec]
foreach needed [list [file join $spec values.csv] signoff/ferit.limits.toml signoff/ferit.toml] {
    if {![file exists $needed]} {
        puts stderr "results: $needed is missing"
        exit 1
    }
}

source [file join [file dirname [file normalize [info script]]] rows.tcl]

# Collect every figure by row
set channel [open [file join $spec values.csv] r]
set header [csv::split [gets $channel]]
if {$header ne {row where value unit netlist}} {
    puts stderr "results: unexpected values.csv header '$header'"
    exit 1
}
set figures {}
while {[gets $channel line] >= 0} {
    if {[string trim $line] eq ""} {
        continue
    }
    lassign [csv::split $line] row where value unit netlist
    dict lappend figures $row [list $where $value $netlist]
}
close $channel

puts "Figures from $run_name. Every receiver figure comes from the receiver with lna_mixer, lo_buffer, if_mixer, bb_amp and bias extracted (their drawn layouts, fingers merged and resistor segments folded) and div2 schematic, because its extraction stalls at the slow corners. signoff/ferit.toml is of kind models, whose label in the last column says schematic for every receiver row because div2 is simulated from its schematic. The noise figure is an estimate from .noise."
puts ""
puts "| row | limit | worst | at | best | status |"
puts "|---|---|---|---|---|---|"
foreach row [read_rows {signoff/ferit.limits.toml signoff/ferit.toml}] {
    set name [dict get $row name]
    set unit [dict get $row unit]
    lassign [dict get $row bound] sense bound
    set label [expr {$sense eq "at_least" ? "at least $bound" : "at most $bound"}]
    set kind [expr {[dict get $row stretch] ? "stretch, " : ""}]
    if {![dict exists $figures $name]} {
        puts "| $name | $label $unit | | | | ${kind}not measured |"
        continue
    }
    lassign [row_extremes $row [dict get $figures $name]] worst best met
    set status [expr {$met ? "met" : "missed"}]
    puts [format "| %s | %s %s | %.4g %s | %s | %.4g %s | %s%s, %s%s |" $name $label $unit \
        [lindex $worst 1] $unit [lindex $worst 0] [lindex $best 1] $unit $kind $status [lindex $worst 2] [row_note $name]]
}

# Time each run from its command file to the end of its log
set times {}
foreach bench_folder [lsort [glob -nocomplain -type d -directory $spec *]] {
    set bench [file tail $bench_folder]
    foreach run_folder [lsort [glob -nocomplain -type d -directory $bench_folder *]] {
        set command [file join $run_folder run.log.cmd]
        set log [file join $run_folder run.log]
        if {![file exists $command]} {
            set command [file join $run_folder command.log.cmd]
            set log [file join $run_folder command.log]
        }
        if {![file exists $command] || ![file exists $log]} {
            continue
        }
        set corner [regsub {_sample_\d+$} [file tail $run_folder] {}]
        set minutes [expr {([file mtime $log] - [file mtime $command]) / 60.0}]
        dict lappend times "$bench $corner" $minutes
    }
}
if {[dict size $times] == 0} {
    puts stderr "results: no timed runs under $spec"
    exit 1
}
puts ""
puts "Time of each bench in $run_name, from each run's start to the end of its log (to the nearest second), one ngspice thread per process. Every configuration runs at once on the 8 cores, so a run's minutes include its waits for a core, and the iip3 and model benches run their block benches side by side, so theirs are wall minutes of four or five processes."
puts ""
puts "| bench | corner | runs | minutes per run | minutes in all |"
puts "|---|---|---|---|---|"
set total 0.0
dict for {key values} $times {
    lassign $key bench corner
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set total [expr {$total + $sum}]
    puts [format "| %s | %s | %d | %.1f | %.1f |" $bench $corner [llength $values] [expr {$sum / [llength $values]}] $sum]
}
puts [format "| all | | | | %.0f |" $total]
