# Noise figure estimate from .noise reports

source [file join [file dirname [info script]] fourier.tcl]

namespace eval noise {
    variable boltzmann 1.380649e-23
}

# Read an ngspice "print all" of a one-point noise1 plot
proc noise::read_report {path} {
    if {![file exists $path]} {
        error "noise: no report $path"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set report [dict create]
    set row 0
    foreach line $lines {
        incr row
        if {[string trim $line] eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\S.*?)\s+=\s+(\S+)\s*$} $line -> name value] || ![regexp $number $value]} {
            error "noise: $path line $row is not 'name = number': $line"
        }
        dict set report $name [expr {double($value)}]
    }
    if {![dict exists $report onoise_spectrum]} {
        error "noise: $path has no onoise_spectrum"
    }
    return $report
}

# Per-device output noise densities, leaving out each device's own parts
proc noise::device_totals {report} {
    set names {}
    dict for {name value} $report {
        if {[string match onoise_* $name] && $name ne "onoise_spectrum"} {
            lappend names [string range $name 7 end]
        }
    }
    set totals [dict create]
    foreach name $names {
        set part_of_another 0
        foreach other $names {
            if {$other ne $name && ([string match "${other}_*" $name] || [string match "${other} *" $name])} {
                set part_of_another 1
                break
            }
        }
        if {!$part_of_another} {
            dict set totals $name [dict get $report onoise_$name]
        }
    }

    # The device totals must add up to the spectrum, or a part was misread
    set sum 0.0
    dict for {name density} $totals {
        set sum [expr {$sum + $density * $density}]
    }
    set spectrum [dict get $report onoise_spectrum]
    set expected [expr {$spectrum * $spectrum}]
    if {$expected <= 0 || abs($sum - $expected) > 0.01 * $expected} {
        error "noise: device totals give [format %.4g $sum] V^2/Hz against a spectrum of [format %.4g $expected]"
    }
    return $totals
}

# Noise power of the devices that match any of the patterns
proc noise::group_power {totals patterns {invert 0}} {
    set power 0.0
    set matched 0
    dict for {name density} $totals {
        set hit 0
        foreach pattern $patterns {
            if {[string match -nocase $pattern $name]} {
                set hit 1
                break
            }
        }
        if {$hit != $invert} {
            set power [expr {$power + $density * $density}]
            incr matched
        }
    }
    return [list $power $matched]
}

# Instances of a subcircuit that belong to the front end, by their nets
#
# A device is in the front end when one of its terminals is on a front net
# and none is on a side net, so the choice holds for the schematic and for an
# extracted netlist alike, whatever the devices are called. Only the kit
# devices that make noise are returned: MOS, resistors and MIM capacitors
# (whose series resistance is noisy).
proc noise::front_instances {path subckt front_nets side_nets} {
    if {![file exists $path]} {
        error "noise: no netlist $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # Join continuation lines and drop comments
    set lines {}
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set noisy {sg13_lv_nmos sg13_lv_pmos rppd rsil rhigh cap_cmim}
    set inside 0
    set found 0
    set instances {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set head [lindex $fields 0]
        if {$head eq ".subckt"} {
            set inside [expr {[lindex $fields 1] eq [string tolower $subckt]}]
            incr found $inside
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || [string index $head 0] ne "x"} {
            continue
        }

        # Terminals run up to the subcircuit name, which comes before the parameters
        set words {}
        foreach field [lrange $fields 1 end] {
            if {[string first "=" $field] >= 0} {
                break
            }
            lappend words $field
        }
        if {[llength $words] < 2} {
            error "noise: $path has an instance line without terminals: $line"
        }
        set model [lindex $words end]
        if {$model ni $noisy} {
            continue
        }
        set terminals [lrange $words 0 end-1]
        set on_front 0
        set on_side 0
        foreach net $terminals {
            if {$net in $front_nets} {
                set on_front 1
            }
            if {$net in $side_nets} {
                set on_side 1
            }
        }
        if {$on_front && !$on_side} {
            lappend instances $head
        }
    }
    if {$found == 0} {
        error "noise: $path has no subcircuit $subckt"
    }
    if {[llength $instances] == 0} {
        error "noise: no device of $subckt in $path is on the front-end nets"
    }
    return $instances
}

# Combine the three terms of the estimate
#
# F = F_lna + N_if / (4 k T0 Rs A_if^2) + N_bb / (4 k T0 Rs A_bb^2), where
# F_lna is the ratio of the front-end group to the port alone at the LNA
# output, and N_if and N_bb leave the front-end group out. One baseband
# report and gain per output; the worst output is taken.
proc noise::estimate {lna_report if_report bb_reports a_if a_bb_list rs t0 port_patterns front_patterns} {
    variable boltzmann
    if {[llength $bb_reports] == 0 || [llength $bb_reports] != [llength $a_bb_list]} {
        error "noise: each baseband report needs its gain"
    }
    foreach gain [concat [list $a_if] $a_bb_list] {
        if {![string is double -strict $gain] || $gain <= 0} {
            error "noise: gain '$gain' must be a positive number"
        }
    }
    set source_density [expr {4.0 * $boltzmann * $t0 * $rs}]
    set all_front [concat $port_patterns $front_patterns]

    set lna_totals [device_totals $lna_report]
    lassign [group_power $lna_totals $port_patterns] port_power port_count
    if {$port_count == 0 || $port_power <= 0} {
        error "noise: no port resistor matched '$port_patterns'"
    }
    foreach pattern $all_front {
        if {[lindex [group_power $lna_totals [list $pattern]] 1] == 0} {
            error "noise: no device matches the front-end pattern '$pattern'"
        }
    }
    lassign [group_power $lna_totals $all_front] front_power front_count
    set f_lna [expr {$front_power / $port_power}]

    lassign [group_power [device_totals $if_report] $all_front 1] n_if if_count
    set term_if [expr {$n_if / ($source_density * $a_if * $a_if)}]

    set terms_bb {}
    foreach report $bb_reports gain $a_bb_list {
        lassign [group_power [device_totals $report] $all_front 1] n_bb bb_count
        lappend terms_bb [expr {$n_bb / ($source_density * $gain * $gain)}]
    }
    set term_bb [fourier::worst_max $terms_bb]

    set total [expr {$f_lna + $term_if + $term_bb}]
    return [dict create f_lna $f_lna term_if $term_if term_bb $term_bb \
        nf_db [expr {10.0 * log10($total)}] nf_lna_db [expr {10.0 * log10($f_lna)}] \
        front_devices $front_count]
}

# Replace the estimate by a failing figure when the divider was not at rest
#
# With the divider at its trip point every IF switch is half on, and .noise
# would measure a metastable circuit.
proc noise::gated {nf_db rest_ok} {
    if {$rest_ok != 1} {
        return 99.0
    }
    return $nf_db
}
