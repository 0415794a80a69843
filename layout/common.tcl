# Layout procedures shared by the cell scripts

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out

# Paint a rectangle in microns
proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Draw one via centred at x y, with square metal pads of the given size
set via_layers {
    via1 {m1 m2 0.2} via2 {m2 m3 0.2} via3 {m3 m4 0.2} via4 {m4 m5 0.2}
    via5 {m5 m6 0.62}
}
proc draw_via {type x y {pad 0.3}} {
    lassign [dict get $::via_layers $type] below above size
    if {$type eq "via5"} {
        set pads [list $below 0.82 $above 1.64]
    } else {
        set pads [list $below $pad $above $pad]
    }
    foreach {layer width} [concat $pads [list $type $size]] {
        set h [expr {$width / 2.0}]
        paint_box $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
}

# Stack vias from one metal up to another, with pads large enough to stand alone
proc via_stack {x y from to} {
    set types {via1 via2 via3 via4 via5}
    for {set level $from} {$level < $to} {incr level} {
        draw_via [lindex $types [expr {$level - 1}]] $x $y 0.4
    }
}

# Place a kit device with its lower-left corner at x y
proc place_device {name device x y params {turn 0}} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$params
    select cell $name
    if {$turn} {rotate 90}
    move to ${x}um ${y}um
    select clear
}

# Label a port on a patch of metal in the top cell
proc pin {name layer x y} {
    paint_box $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}

# Tie the substrate along a rectangle
proc tie_ring {x1 y1 x2 y2} {
    foreach {layer half} {psd 0.18 psc 0.08 m1 0.15} {
        paint_box $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        paint_box $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        paint_box $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        paint_box $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
}

# Write the cell's GDS, then add the EXTBlock layer that Magic leaves off rppd
proc write_cell {name} {
    gds write ${name}_magic.gds
    puts [exec $::env(PYTHON_EXE) [file join $::root layout extblock.py] ${name}_magic.gds $name.gds]
    puts "layout: wrote [file join $::out $name.gds]"
    quit -noprompt
}

# Run a vertical line from y to a bus rail and drop the via onto the rail.
# The calling script keeps the rails' heights in rail_y and the taps in taps,
# both keyed by bus,net.
proc line {bus net layer x y} {
    set rail [dict get $::rail_y $bus,$net]
    set half [expr {$layer eq "m2" ? 0.1 : $layer eq "m3" ? 0.15 : $layer eq "m5" ? 0.5 : 0.82}]
    paint_box $layer [expr {$x - $half}] [expr {min($y, $rail)}] [expr {$x + $half}] [expr {max($y, $rail)}]
    switch $layer {
        m2 {via_stack $x $rail 2 4}
        m3 {draw_via via3 $x $rail}
        m5 {draw_via via4 $x $rail}
        m6 {via_stack $x $rail 4 6}
    }
    dict lappend ::taps $bus,$net $x
}

# One field of a rail in the calling script's rails, keyed by net
proc rail {net {field 1}} {
    return [lindex [dict get $::rails $net] $field]
}

# Paint every rail of rails given as layer, centre, half width, left and right
proc draw_rails {} {
    dict for {net spec} $::rails {
        lassign $spec layer y half left right
        paint_box $layer $left [expr {$y - $half}] $right [expr {$y + $half}]
    }
}
