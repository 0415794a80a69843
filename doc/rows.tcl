# Rows of the specification and the project, from the configuration files

# Read every [[spec]] row: name, unit, bound and whether it is a stretch row
proc read_rows {paths} {
    set rows {}
    foreach path $paths {
        set channel [open $path r]
        set in_spec 0
        foreach line [split [read $channel] "\n"] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set in_spec [expr {$line eq {[[spec]]}}]
                if {$in_spec} {
                    lappend rows [dict create stretch 0 bound {}]
                }
                continue
            }
            if {!$in_spec || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                continue
            }
            set value [string trim [regsub {\s+#.*$} $value {}] {"}]
            set row [lindex $rows end]
            switch -- $key {
                name - unit { dict set row $key $value }
                min { dict set row bound [list at_least $value] }
                max { dict set row bound [list at_most $value] }
                stretch { dict set row stretch [expr {$value eq "true"}] }
            }
            lset rows end $row
        }
        close $channel
    }
    return $rows
}


# Worst and best of a row's figures, {where value netlist} each, and whether
# the worst meets the row's bound
proc row_extremes {row values} {
    lassign [dict get $row bound] sense bound
    set sorted [lsort -real -index 1 $values]
    if {$sense eq "at_least"} {
        set worst [lindex $sorted 0]
        set best [lindex $sorted end]
        set met [expr {[lindex $worst 1] >= $bound}]
    } else {
        set worst [lindex $sorted end]
        set best [lindex $sorted 0]
        set met [expr {[lindex $worst 1] <= $bound}]
    }
    return [list $worst $best $met]
}

# Words that a row's figure needs beside it wherever it is printed, led by
# their separator, or nothing
proc row_note {name} {
    switch -- $name {
        cg - irr - iq_phase - iq_gain {
            return "; fails at ss_cold and ss_hot with the drawn div2, which gives no LO2 there"
        }
        startup {
            return "; after a 1 us ramp of vdd, en and the 10 uA reference together"
        }
        stab {
            return "; read over 0.5 to 3 GHz only"
        }
        default { return "" }
    }
}
