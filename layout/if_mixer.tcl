# if_mixer layout

source [file join [file dirname [file normalize [info script]]] common.tcl]
puts "layout: drawing if_mixer in $out"

cellname create if_mixer
load if_mixer

# Place the switches as eight units in one row, mirrored about the centre
set units {M1_0 M2_0 M3_0 M4_0 M4_1 M3_1 M2_1 M1_1}
set pitch 2.6
set row_x [expr {-[llength $units] * $pitch / 2.0 + 0.64}]
set switch {w 2 l 0.13 nf 2 guard 0 conn_gates 1 topc 1 botc 0 viagate 100 viadrn -40 viasrc +40}

# Give each switch its source, drain and gate nets. The outer columns of a
# unit carry the baseband side and the middle column the coupling side.
set switch_nets {
    M1 {x_p bb_p lo_p}
    M2 {x_p bb_n lo_n}
    M3 {x_n bb_n lo_p}
    M4 {x_n bb_p lo_n}
}

# Draw the rails (layer, centre, half width, left end, right end)
set rails [dict create \
    x_p [list m3 -2.0 0.25 -11.0 11.0] \
    x_n [list m3 -3.0 0.25 -11.0 11.0] \
    bb_p [list m4 4.0 0.25 -15.0 11.0] \
    bb_n [list m4 5.0 0.25 -11.0 15.0] \
    lo_p [list m4 6.0 0.25 -11.0 11.0] \
    lo_n [list m4 7.0 0.25 -11.0 11.0] \
    vb [list m3 8.0 0.25 -25.0 25.0]]
draw_rails

# Place the switch units and tap them: sources down, drains and gates up
set i 0
foreach name $units {
    set x [expr {$row_x + $pitch * $i}]
    incr i
    place_device $name sg13_lv_nmos $x 0 $switch
    lassign [dict get $switch_nets [lindex [split $name _] 0]] source drain gate

    set column [expr {$x + 0.66}]
    paint_box m2 [expr {$column - 0.1}] [rail $source] [expr {$column + 0.1}] 1.16
    draw_via via2 $column [rail $source]

    foreach column [list [expr {$x + 0.15}] [expr {$x + 1.17}]] {
        draw_via via2 $column 1.6
        paint_box m3 [expr {$column - 0.15}] 1.45 [expr {$column + 0.15}] [rail $drain]
        draw_via via3 $column [rail $drain]
    }

    set column [expr {$x + 0.66}]
    paint_box m2 [expr {$column - 0.355}] 2.255 [expr {$column + 0.355}] [rail $gate]
    via_stack $column [rail $gate] 2 4
}
puts "layout: placed [llength $units] switch units"

# Tie the substrate around the row
tie_ring -11.5 -0.92 11.5 3.1

# Place the coupling capacitors side by side below the rails, and drop each
# rail on metal4 to its bottom plate in the plate's margin
set cap_size 10.2
set cap_y [expr {-4.8 - $cap_size}]
foreach {name x net} [list Cc_p [expr {-0.6 - $cap_size}] x_p Cc_n 0.6 x_n] {
    place_device $name cap_cmim $x $cap_y {w 9 l 9}
    set inner [expr {$net eq "x_p" ? $x + $cap_size - 0.3 : $x + 0.3}]
    draw_via via3 $inner [rail $net] 0.4
    paint_box m4 [expr {$inner - 0.2}] -5.3 [expr {$inner + 0.2}] [rail $net]
    draw_via via4 $inner -5.1 0.4
}

# Draw each bias resistor as 8 segments of 240 um in series, folded with
# metal2 jumpers, from its baseband rail at the inner end to vb at the
# outer. Fewer, longer segments keep the extraction's inner nodes few: at
# 24 segments of 80 um the receiver's transient ran three times slower.
set segments 8
set segment_l 240.0
set segment_pitch 1.5
set bias_y 9.0
set top_pad [expr {$bias_y + $segment_l + 0.86 - 0.19}]
set bottom_pad [expr {$bias_y + 0.19}]
foreach {prefix side net} {Rbb_p -1 bb_p Rbb_n 1 bb_n} {
    for {set k 0} {$k < $segments} {incr k} {
        set x [expr {$side * (14.0 + $segment_pitch * $k) - 0.25}]
        place_device ${prefix}_$k rppd $x $bias_y [list w 0.5 l $segment_l guard 0 bar 0]
        if {$k > 0} {
            set pad [expr {$k % 2 ? $top_pad : $bottom_pad}]
            set left [expr {min($x, $x - $side * $segment_pitch) + 0.07}]
            paint_box m2 $left [expr {$pad - 0.185}] [expr {$left + $segment_pitch + 0.36}] [expr {$pad + 0.185}]
        }
    }
    set inner [expr {$side * 14.0}]
    paint_box m2 [expr {$inner - 0.18}] [rail $net] [expr {$inner + 0.18}] $bottom_pad
    via_stack $inner [rail $net] 2 4
    set outer [expr {$side * (14.0 + $segment_pitch * ($segments - 1))}]
    paint_box m2 [expr {$outer - 0.18}] [rail vb] [expr {$outer + 0.18}] $bottom_pad
    draw_via via2 $outer [rail vb] 0.4
}

# Label the ports in the schematic's order
foreach {name layer x y} [list \
    vss m1 0.0 -0.92 \
    if_p m6 [expr {-0.6 - $cap_size / 2}] [expr {$cap_y + $cap_size / 2}] \
    if_n m6 [expr {0.6 + $cap_size / 2}] [expr {$cap_y + $cap_size / 2}] \
    lo_p m4 -10.5 [rail lo_p] \
    lo_n m4 10.5 [rail lo_n] \
    vb m3 0.0 [rail vb] \
    bb_p m4 -10.5 [rail bb_p] \
    bb_n m4 10.5 [rail bb_n] \
] {
    pin $name $layer $x $y
}

write_cell if_mixer
