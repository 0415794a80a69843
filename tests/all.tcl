#!/usr/bin/env tclsh
# Run every measurement test

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach test [lsort [glob -directory $here test_*.tcl]] {
    set name [file rootname [file tail $test]]
    puts "tests: running $name"
    set status [catch {exec [info nameofexecutable] $test 2>@1} output]
    puts $output
    if {[regexp -line {^\S+: (\d+) passed, (\d+) failed$} $output -> good bad]} {
        incr passed $good
        incr failed $bad
        if {$status && $bad == 0} {
            lappend broken $name
        }
    } else {
        lappend broken $name
    }
}

foreach name $broken {
    puts "tests: $name ended without its closing line"
    incr failed
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
