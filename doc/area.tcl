# Device footprints of a cell netlist, for area estimates

namespace eval area {}

# Read a netlist, failing when it is absent
proc area::slurp {path} {
    if {![file exists $path]} {
        error "area: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# Footprint of a cell's devices in um2, from its netlist
#
# A MOS takes its width times its length plus a contacted diffusion per
# finger, a resistor its body and two heads, a MIM capacitor its plate.
proc area::footprint {netlist} {
    set total 0.0
    foreach line [split [area::slurp $netlist] "\n"] {
        if {![regexp -nocase {^x\S+\s} $line]} {
            continue
        }
        set params {}
        foreach {-> key value} [regexp -all -inline {(\w+)=([0-9.eE+-]+[a-zA-Z]*)} $line] {
            dict set params [string tolower $key] [area::scaled $value]
        }
        set multiplier [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {[regexp {sg13_lv_[np]mos} $line]} {
            set area [expr {[dict get $params w] * ([dict get $params l] + 0.5e-6)}]
        } elseif {[regexp {\m(rppd|rsil)\M} $line]} {
            set area [expr {[dict get $params w] * ([dict get $params l] + 2e-6)}]
        } elseif {[regexp {\mcap_cmim\M} $line]} {
            set area [expr {[dict get $params w] * [dict get $params l]}]
        } else {
            continue
        }
        set total [expr {$total + $multiplier * $area * 1e12}]
    }
    if {$total <= 0} {
        error "area: no devices found in $netlist"
    }
    return $total
}

# A SPICE number with its scale suffix
proc area::scaled {text} {
    if {![regexp {^([0-9.eE+-]+)([a-zA-Z]*)$} $text -> number suffix]} {
        error "area: '$text' is not a number"
    }
    set scales {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    set suffix [string tolower $suffix]
    if {![dict exists $scales $suffix]} {
        error "area: unknown scale '$suffix' in '$text'"
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

