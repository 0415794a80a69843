#!/usr/bin/env tclsh
# I/Q balance over many mismatch samples

package require csv
source [file join [file dirname [file normalize [info script]]] netlists.tcl]

namespace eval iq_sweep {
    variable figures {iq_phase phase iq_gain gain}
}

# Read the maximum of each I/Q row from the limits file
proc iq_sweep::read_limits {path} {
    if {![file exists $path]} {
        error "iq_sweep: no limits file $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set limits [dict create]
    set name ""
    foreach line $lines {
        set line [string trim [regsub {#.*$} $line {}]]
        if {$line eq {[[spec]]}} {
            set name ""
        } elseif {[regexp {^name\s*=\s*"(\w+)"$} $line -> value]} {
            set name $value
        } elseif {$name in {iq_phase iq_gain} && [regexp {^max\s*=\s*(\S+)$} $line -> value]} {
            if {![string is double -strict $value]} {
                error "iq_sweep: max of $name in $path is '$value'"
            }
            dict set limits $name $value
        }
    }
    foreach name {iq_phase iq_gain} {
        if {![dict exists $limits $name]} {
            error "iq_sweep: $path gives no max for $name"
        }
    }
    return $limits
}

# Read the phase error and gain mismatch of every sample from values.csv
#
# Returns a dict from corner to sample number to a dict of phase and gain.
proc iq_sweep::read_values {path} {
    variable figures
    if {![file exists $path]} {
        error "iq_sweep: no values table $path"
    }
    set channel [open $path r]
    set header [csv::split [gets $channel]]
    if {$header ne {row where value unit netlist}} {
        close $channel
        error "iq_sweep: $path has the header '$header'"
    }

    set samples [dict create]
    set number 1
    while {[gets $channel line] >= 0} {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            close $channel
            error "iq_sweep: $path line $number has [llength $fields] fields"
        }
        lassign $fields row where value
        if {![dict exists $figures $row]} {
            continue
        }
        if {![regexp {^(\S+) sample (\d+)$} $where -> corner sample]} {
            close $channel
            error "iq_sweep: $path line $number is not from a mismatch sample: '$where'"
        }
        if {![string is double -strict $value] || $value < 0} {
            close $channel
            error "iq_sweep: $path line $number gives $row as '$value'"
        }
        set key [dict get $figures $row]
        if {[dict exists $samples $corner $sample $key]} {
            close $channel
            error "iq_sweep: $path gives $row twice for $corner sample $sample"
        }
        dict set samples $corner $sample $key $value
    }
    close $channel

    if {[dict size $samples] == 0} {
        error "iq_sweep: $path holds no I/Q figures"
    }
    dict for {corner entries} $samples {
        dict for {sample entry} $entries {
            foreach key {phase gain} {
                if {![dict exists $entry $key]} {
                    error "iq_sweep: $corner sample $sample has no $key figure"
                }
            }
        }
    }
    return $samples
}

# Root mean square and worst of labelled magnitudes
#
# items is a list of {label value}. The worst is the largest value, and the
# first one seen wins a tie.
proc iq_sweep::statistics {items} {
    if {[llength $items] == 0} {
        error "iq_sweep: no values"
    }
    set sum 0.0
    set worst -1.0
    set worst_label ""
    foreach item $items {
        lassign $item label value
        set sum [expr {$sum + $value * $value}]
        if {$value > $worst} {
            set worst $value
            set worst_label $label
        }
    }
    return [dict create rms [expr {sqrt($sum / [llength $items])}] \
        worst $worst at $worst_label count [llength $items]]
}

# Statistics per corner and over every sample, and the samples that miss
proc iq_sweep::summarise {samples limits expected} {
    set summary [dict create]
    set all {phase {} gain {}}
    set misses {}
    foreach corner [lsort [dict keys $samples]] {
        set entries [dict get $samples $corner]
        if {[dict size $entries] != $expected} {
            error "iq_sweep: $corner has [dict size $entries] samples, $expected expected"
        }
        set lists {phase {} gain {}}
        foreach sample [lsort -integer [dict keys $entries]] {
            set entry [dict get $entries $sample]
            set label "$corner sample $sample"
            foreach key {phase gain} {
                dict lappend lists $key [list $label [dict get $entry $key]]
                dict lappend all $key [list $label [dict get $entry $key]]
            }
            if {[dict get $entry phase] > [dict get $limits iq_phase] || [dict get $entry gain] > [dict get $limits iq_gain]} {
                lappend misses [list $corner $sample [dict get $entry phase] [dict get $entry gain]]
            }
        }
        foreach key {phase gain} {
            dict set summary $corner $key [statistics [dict get $lists $key]]
        }
    }
    foreach key {phase gain} {
        dict set summary all $key [statistics [dict get $all $key]]
    }
    return [dict create corners $summary misses $misses]
}

# Write the record as a Markdown page
proc iq_sweep::report {result limits expected commit date netlists} {
    set corners [dict get $result corners]
    set phase_limit [dict get $limits iq_phase]
    set gain_limit [dict get $limits iq_gain]
    set lines {}
    lappend lines "# I/Q balance in $expected mismatch samples"
    lappend lines ""
    lappend lines "The iq bench was run with $expected fixed-seed mismatch samples at each slow corner on commit $commit, on $date, with $netlists. Every device of the receiver carries its mismatch, as in the iq_phase and iq_gain rows, whose limits are $phase_limit degrees and $gain_limit dB. Samples 1 to 20 of each corner are the samples of those rows. You can repeat the run with `make iq100`."
    lappend lines ""
    lappend lines "| corner | samples | phase error rms (deg) | worst (deg) | at | gain mismatch rms (dB) | worst (dB) | at |"
    lappend lines "|---|---|---|---|---|---|---|---|"
    foreach corner [concat [lsearch -all -inline -not [dict keys $corners] all] all] {
        set phase [dict get $corners $corner phase]
        set gain [dict get $corners $corner gain]
        set name [expr {$corner eq "all" ? "both" : $corner}]
        lappend lines [format "| %s | %d | %.3f | %.3f | %s | %.4f | %.4f | %s |" $name \
            [dict get $phase count] [dict get $phase rms] [dict get $phase worst] [dict get $phase at] \
            [dict get $gain rms] [dict get $gain worst] [dict get $gain at]]
    }
    lappend lines ""
    set misses [dict get $result misses]
    if {[llength $misses] == 0} {
        lappend lines "No sample misses $phase_limit degrees or $gain_limit dB."
    } else {
        lappend lines "[llength $misses] samples miss $phase_limit degrees or $gain_limit dB:"
        lappend lines ""
        lappend lines "| corner | sample | phase error (deg) | gain mismatch (dB) |"
        lappend lines "|---|---|---|---|"
        foreach miss $misses {
            lappend lines [format "| %s | %d | %.3f | %.4f |" {*}$miss]
        }
    }
    return "[join $lines \n]\n"
}

# Name the netlists of the run's samples, which must all be alike
proc iq_sweep::run_netlists {folder} {
    set paths [lsort [glob -nocomplain [file join $folder spec iq * cells.spice]]]
    if {[llength $paths] == 0} {
        error "iq_sweep: no cells.spice under [file join $folder spec iq]"
    }
    set text [netlists::describe [lindex $paths 0]]
    foreach path [lrange $paths 1 end] {
        if {[netlists::describe $path] ne $text} {
            error "iq_sweep: $path was simulated from other netlists than [lindex $paths 0]"
        }
    }
    return $text
}

# Name the commit, with a note when the tree differs from it
proc iq_sweep::commit {} {
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc iq_sweep::main {arguments} {
    if {[llength $arguments] != 3} {
        error "usage: tclsh benches/iq_sweep.tcl RUN_FOLDER SAMPLES OUTPUT"
    }
    lassign $arguments folder expected output
    if {![string is integer -strict $expected] || $expected < 1} {
        error "iq_sweep: sample count '$expected' is not a positive integer"
    }

    puts "iq_sweep: reading [file join $folder spec values.csv]"
    set limits [read_limits signoff/ferit.limits.toml]
    set samples [read_values [file join $folder spec values.csv]]
    set result [summarise $samples $limits $expected]
    set netlists [run_netlists $folder]

    # Name the commit before the page is opened, since a page inside the
    # tree would otherwise count as an uncommitted change of its own
    set commit [commit]
    set date [clock format [clock seconds] -format %Y-%m-%d]
    set channel [open $output w]
    puts -nonewline $channel [report $result $limits $expected $commit $date $netlists]
    close $channel
    puts "iq_sweep: wrote $output"

    dict for {corner figures} [dict get $result corners] {
        puts [format "iq_sweep: %s phase rms %.3f deg, worst %.3f deg (%s), gain worst %.4f dB (%s)" $corner \
            [dict get $figures phase rms] [dict get $figures phase worst] [dict get $figures phase at] \
            [dict get $figures gain worst] [dict get $figures gain at]]
    }
    set count [llength [dict get $result misses]]
    if {$count > 0} {
        puts "iq_sweep: $count samples miss a limit"
        return 1
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {iq_sweep::main $argv} status]} {
        puts stderr $status
        exit 1
    }
    exit $status
}
