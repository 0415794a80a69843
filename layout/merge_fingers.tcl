#!/usr/bin/env tclsh
# Parallel fingers of an extracted netlist merged into one device each

namespace eval merge {
    variable mos_models {sg13_lv_nmos sg13_lv_pmos}
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Value of a SPICE number with its scale suffix
proc merge::value {text} {
    variable suffixes
    set text [string tolower $text]
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)([a-z]*)$} $text -> number suffix]} {
        error "merge: '$text' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    foreach {name scale} $suffixes {
        if {[string match "${name}*" $suffix]} {
            return [expr {$number * $scale}]
        }
    }
    error "merge: '$text' has an unknown scale"
}

# Join continuation lines of a netlist
proc merge::logical_lines {text} {
    set lines {}
    foreach line [split $text "\n"] {
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

# Merge the MOS fingers that share every terminal, model, width and length
#
# A finger drawn the other way round has drain and source exchanged, so
# its terminals and junctions are swapped to the group's orientation. The
# merged device carries m equal to the finger count and the mean junction
# areas and perimeters, which keeps every total. The kit scales each MOS
# mismatch draw by 1/sqrt(m w l), so the merged device keeps the spread of
# the whole gate area.
proc merge::merge_text {text} {
    variable mos_models
    set output {}
    set groups [dict create]
    set order {}
    set inside 0
    set subckts 0
    foreach line [logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set inside 1
            incr subckts
        } elseif {$head eq ".ends"} {
            foreach key $order {
                lappend output [merged_line [dict get $groups $key]]
            }
            set groups [dict create]
            set order {}
            set inside 0
        }
        set model [string tolower [lindex $fields 5]]
        if {!$inside || [string index $head 0] ne "x" || $model ni $mos_models} {
            lappend output $line
            continue
        }

        lassign [lrange $fields 0 4] name drain gate source bulk
        set parameters [dict create]
        foreach field [lrange $fields 6 end] {
            if {![regexp {^([^=]+)=(.+)$} $field -> key text]} {
                error "merge: $name has a parameter without a value: '$field'"
            }
            dict set parameters [string tolower $key] $text
        }
        foreach needed {w l ad as pd ps} {
            if {![dict exists $parameters $needed]} {
                error "merge: $name has no $needed"
            }
            value [dict get $parameters $needed]
        }
        if {[dict exists $parameters m] && [value [dict get $parameters m]] != 1} {
            error "merge: $name already has m=[dict get $parameters m]"
        }

        # Group by terminals in either orientation
        set ends [lsort [list $drain $source]]
        set other [dict remove $parameters ad as pd ps m]
        set key [list $ends $gate $bulk $model [lsort -stride 2 $other]]
        if {![dict exists $groups $key]} {
            lappend order $key
            dict set groups $key [dict create name $name drain $drain source $source gate $gate bulk $bulk model $model \
                other $other count 0 ad 0.0 as 0.0 pd 0.0 ps 0.0]
        }
        set group [dict get $groups $key]
        set flipped [expr {$drain ne [dict get $group drain]}]
        foreach {mine theirs} {ad as as ad pd ps ps pd} {
            set from [expr {$flipped ? $theirs : $mine}]
            dict set group $mine [expr {[dict get $group $mine] + [value [dict get $parameters $from]]}]
        }
        dict incr group count
        dict set groups $key $group
    }
    if {$subckts == 0} {
        error "merge: the netlist has no subcircuit"
    }
    if {$inside} {
        error "merge: the last subcircuit has no .ends"
    }
    return [join $output "\n"]
}

# One device line for a group of fingers
proc merge::merged_line {group} {
    set count [dict get $group count]
    set line [list [dict get $group name] [dict get $group drain] [dict get $group gate] \
        [dict get $group source] [dict get $group bulk] [dict get $group model]]
    dict for {key text} [dict get $group other] {
        lappend line "$key=$text"
    }
    foreach key {ad as pd ps} {
        lappend line [format "%s=%.6g" $key [expr {[dict get $group $key] / $count}]]
    }
    lappend line "m=$count"
    return [join $line " "]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh layout/merge_fingers.tcl EXTRACTED MERGED"
        exit 1
    }
    lassign $argv source target
    if {![file exists $source]} {
        puts stderr "merge: no extracted netlist $source"
        exit 1
    }
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[catch {merge::merge_text $text} merged]} {
        puts stderr $merged
        exit 1
    }
    set channel [open $target w]
    puts $channel "* Generated by layout/merge_fingers.tcl from $source: parallel MOS fingers merged"
    puts $channel $merged
    close $channel
    puts "merge: wrote $target"
}
