# Which netlist each cell of a run was simulated from
#
# signoff sim writes the cells of every run into cells.spice: a comment line
# with the cell's name before each .subckt, and for a cell simulated from an
# extraction a line "* NAME, extracted by the project" before that. The
# records outside CI name the netlists from this file, not from the
# configuration, so that they say what was simulated.

namespace eval netlists {}

# Return a dict of cell -> extracted or schematic, in the file's order
proc netlists::kinds {path} {
    if {![file exists $path]} {
        error "netlists: $path is missing"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    set extracted {}
    set kinds [dict create]
    set previous ""
    foreach line $lines {
        if {[regexp {^\* (\w+), extracted by the project$} $line -> name]} {
            lappend extracted $name
        } elseif {[regexp -nocase {^\.subckt\s+(\w+)} $line -> name]} {
            if {$previous ne "* $name"} {
                error "netlists: .subckt $name in $path has no name line before it"
            }
            dict set kinds $name [expr {$name in $extracted ? "extracted" : "schematic"}]
        }
        set previous $line
    }
    if {[dict size $kinds] == 0} {
        error "netlists: no cell found in $path"
    }
    foreach name $extracted {
        if {![dict exists $kinds $name]} {
            error "netlists: $name is marked extracted in $path but has no .subckt"
        }
    }
    return $kinds
}

# Join names as "a", "a and b", "a, b and c"
proc netlists::join_names {names} {
    if {[llength $names] < 2} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# One sentence part naming the netlists, for a record
proc netlists::describe {path} {
    set extracted {}
    set schematic {}
    dict for {name kind} [kinds $path] {
        lappend $kind $name
    }
    if {[llength $extracted] == 0} {
        return "every cell from its schematic ([join_names $schematic])"
    }
    if {[llength $schematic] == 0} {
        return "every cell from its extraction ([join_names $extracted])"
    }
    return "[join_names $extracted] from its extraction and [join_names $schematic] from their schematics"
}
