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

# Nets of one device line: the fields between its name and its model, or
# the two terminals of a plain capacitor or resistor
proc merge::nets_of {fields} {
    set head [string tolower [string index [lindex $fields 0] 0]]
    if {$head in {c r}} {
        return [lrange $fields 1 2]
    }
    set last [expr {[llength $fields] - 1}]
    for {set i 1} {$i < [llength $fields]} {incr i} {
        if {[string first = [lindex $fields $i]] >= 0} {
            set last [expr {$i - 1}]
            break
        }
    }
    return [lrange $fields 1 [expr {$last - 1}]]
}

# Fold series rppd chains into one resistor each
#
# A long rppd is drawn as segments joined head to head, and each joint is
# a net of its own, coupled to its neighbours by wiring capacitance that
# slows the transient several times over. A joint that only its two
# segments and capacitors touch is folded: the segments become one
# resistor of their summed length, which keeps the body's resistance and
# the substrate capacitance that the model scales with length, and drops
# the joint's head resistance (35e-6/w, 0.3% of a 32-segment 1.6 Mohm
# chain). A capacitor on a joint moves to the chain's end nearer that
# joint, one left with both plates on one net is dropped, and capacitors
# between the same two nets are summed. A resistor body, which Magic
# leaves as a net that only capacitors reach, goes where its joint goes.
proc merge::fold_chains {text} {
    set output {}
    set body {}
    set ports {}
    foreach line [logical_lines $text] {
        set fields [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $fields 0]]
        if {$head eq ".subckt"} {
            set ports [lrange $fields 2 end]
            lappend output $line
            set body {}
        } elseif {$head eq ".ends"} {
            lappend output {*}[fold_body $body $ports] $line
            set body {}
        } elseif {$head eq "" || [string index $head 0] in {* .}} {
            lappend output $line
        } else {
            lappend body $fields
        }
    }
    return [join $output "\n"]
}

# Fold the chains of one subcircuit's device lines
proc merge::fold_body {body ports} {
    # Count every net's uses by anything but a capacitor
    set uses [dict create]
    set segments [dict create]
    foreach fields $body {
        set name [lindex $fields 0]
        set nets [nets_of $fields]
        set model [string tolower [lindex $fields [expr {[llength $nets] + 1}]]]
        if {[string tolower [string index $name 0]] eq "c"} {
            continue
        }
        if {[tie $fields]} {
            continue
        }
        foreach net $nets {
            dict incr uses $net
        }
        if {$model ne "rppd"} {
            continue
        }
        set parameters [dict create]
        foreach field [lrange $fields 5 end] {
            if {![regexp {^([^=]+)=(.+)$} $field -> key value]} {
                error "merge: $name has a parameter without a value: '$field'"
            }
            dict set parameters [string tolower $key] $value
        }
        foreach needed {w l} {
            if {![dict exists $parameters $needed]} {
                error "merge: $name has no $needed"
            }
        }
        dict set segments $name [dict create ends [lrange $nets 0 1] bulk [lindex $nets 2] \
            parameters $parameters]
    }

    # A joint joins exactly two like segments and touches nothing else
    set joints [dict create]
    dict for {name segment} $segments {
        set kind [list [dict get $segment bulk] [value [dict get $segment parameters w]] \
            [dict remove [dict get $segment parameters] w l]]
        foreach net [dict get $segment ends] {
            dict lappend joints $net [list $name $kind]
        }
    }
    dict for {net members} $joints {
        if {$net in $ports || [llength $members] != 2 || [dict get $uses $net] != 2
                || [lindex $members 0 1] ne [lindex $members 1 1]
                || [lindex $members 0 0] eq [lindex $members 1 0]
                || ![plain [lindex $members 0 1]]} {
            dict unset joints $net
        }
    }

    # Walk each chain from an end that is not a joint
    set moved [dict create]
    set folded [dict create]
    set replaced [dict create]
    dict for {name segment} $segments {
        if {[dict exists $folded $name]} {
            continue
        }
        set start ""
        foreach net [dict get $segment ends] {
            if {![dict exists $joints $net]} {
                set start $net
            }
        }
        if {$start eq ""} {
            continue
        }
        set chain {}
        set inner {}
        set net $start
        set current $name
        while 1 {
            lappend chain $current
            dict set folded $current 1
            set ends [dict get $segments $current ends]
            set net [expr {[lindex $ends 0] eq $net ? [lindex $ends 1] : [lindex $ends 0]}]
            if {![dict exists $joints $net]} {
                break
            }
            lappend inner $net
            foreach member [dict get $joints $net] {
                if {[lindex $member 0] ne $current} {
                    set current [lindex $member 0]
                    break
                }
            }
        }
        if {[llength $chain] == 1} {
            continue
        }

        # One resistor of the summed length, joints to the nearer end
        set total 0.0
        set lengths {}
        foreach member $chain {
            set total [expr {$total + [value [dict get $segments $member parameters l]]}]
            lappend lengths $total
        }
        foreach joint $inner length [lrange $lengths 0 end-1] {
            dict set moved $joint [expr {$length <= $total / 2 ? $start : $net}]
        }
        set first [lindex $chain 0]
        set parameters [dict get $segments $first parameters]
        dict set parameters l [format %.6gu [expr {$total * 1e6}]]
        set line [list $first $start $net [dict get $segments $first bulk] rppd]
        dict for {key value} $parameters {
            lappend line "$key=$value"
        }
        dict set replaced $first [join $line " "]
        foreach member [lrange $chain 1 end] {
            dict set replaced $member ""
        }
    }

    # Take each resistor body, a net that only capacitors reach, to the end
    # of the chain whose joint it couples to most
    set coupling [dict create]
    foreach fields $body {
        if {[string tolower [string index [lindex $fields 0] 0]] ne "c"} {
            continue
        }
        lassign $fields name a b farads
        foreach {net other} [list $a $b $b $a] {
            if {![dict exists $uses $net] && $net ni $ports && [dict exists $moved $other]} {
                set best [expr {[dict exists $coupling $net] ? [lindex [dict get $coupling $net] 1] : -1}]
                if {[value $farads] > $best} {
                    dict set coupling $net [list $other [value $farads]]
                }
            }
        }
    }
    dict for {net best} $coupling {
        dict set moved $net [dict get $moved [lindex $best 0]]
    }

    # Write the devices, then the capacitors summed by their two nets
    set lines {}
    set capacitors [dict create]
    set order {}
    foreach fields $body {
        set name [lindex $fields 0]
        if {[dict exists $replaced $name]} {
            if {[dict get $replaced $name] ne ""} {
                lappend lines [dict get $replaced $name]
            }
            continue
        }
        if {[tie $fields] && [dict exists $moved [lindex $fields 1]]} {
            continue
        }
        if {[string tolower [string index $name 0]] ne "c"} {
            lappend lines [join $fields " "]
            continue
        }
        lassign $fields name a b farads
        foreach end {a b} {
            if {[dict exists $moved [set $end]]} {
                set $end [dict get $moved [set $end]]
            }
        }
        if {$a eq $b} {
            continue
        }
        set key [lsort [list $a $b]]
        if {![dict exists $capacitors $key]} {
            lappend order $key
            dict set capacitors $key [list $name 0.0]
        }
        lassign [dict get $capacitors $key] first sum
        dict set capacitors $key [list $first [expr {$sum + [value $farads]}]]
    }
    foreach key $order {
        lassign [dict get $capacitors $key] name sum
        lappend lines [format "%s %s %s %.6g" $name {*}$key $sum]
    }
    return $lines
}

# The 1e15 ohm that ties a floating net to ground
proc merge::tie {fields} {
    return [expr {[string tolower [string index [lindex $fields 0] 0]] eq "r" && [llength $fields] >= 4
        && [string is double -strict [lindex $fields 3]] && [lindex $fields 3] >= 1e12}]
}

# A segment that can be folded: no bends inside it and a single device
proc merge::plain {kind} {
    set others [lindex $kind 2]
    foreach {key limit} {b 0 m 1} {
        if {[dict exists $others $key] && [value [dict get $others $key]] != $limit} {
            return 0
        }
    }
    return 1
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
    if {[catch {merge::fold_chains [merge::merge_text $text]} merged]} {
        puts stderr $merged
        exit 1
    }
    set channel [open $target w]
    puts $channel "* Generated by layout/merge_fingers.tcl from $source: parallel MOS fingers merged, series rppd segments folded"
    puts $channel $merged
    close $channel
    puts "merge: wrote $target"
}
