# lo_buffer layout

source [file join [file dirname [file normalize [info script]]] common.tcl]
puts "layout: drawing lo_buffer in $out"

cellname create lo_buffer
load lo_buffer

# Set the rows: tail mirror, input pair, loads and the bias and enable row
set pair_y 9.0
set load_y 17.5
set top_y 28.0
set resistor {guard 0 bar 0}

# Draw the rails (layer, centre, half width, left end, right end)
set rails [dict create \
    tail [list m3 7.0 0.4 -36.0 36.0] \
    lo_n [list m4 13.0 0.25 -8.2 8.2] \
    lo_p [list m4 14.0 0.25 -8.2 8.2] \
    gp [list m4 15.0 0.25 -39.5 6.5] \
    gn [list m4 16.0 0.25 -6.5 39.5] \
    vcm [list m3 26.2 0.15 -33.96 20.15] \
    vtop [list m3 27.5 0.15 -2.48 13.63] \
    enb [list m3 36.0 0.15 -11.185 24.4]]
draw_rails

# Place the tail mirror with its diode in the middle. Sources join on a
# metal2 bar to the ring, drains rise to the tail rail, and the gate bars
# along the bottom are ib.
set tail_units {M4_0 -36.04 M4_1 2.3}
foreach {name x} $tail_units {
    place_device $name sg13_lv_nmos $x 0 {w 5 l 0.5 nf 38 guard 0 conn_gates 1 topc 0 botc 1 viagate 100 viadrn +40 viasrc -40}
    for {set k 1} {$k < 38} {incr k 2} {
        set column [expr {$x + 0.15 + 0.88 * $k}]
        draw_via via2 $column 4.5
        paint_box m3 [expr {$column - 0.15}] 4.35 [expr {$column + 0.15}] [rail tail]
    }
}
place_device M3 sg13_lv_nmos -0.59 0 {w 4 l 0.5 nf 1 guard 0 conn_gates 1 topc 0 botc 1 viagate 100 viadrn +40 viasrc -40}
paint_box m2 -37.5 0.9 -0.34 1.3
paint_box m2 2.3 0.9 37.5 1.3
paint_box m2 -36.04 0.005 36.04 0.285
draw_via via2 0.44 3.5
paint_box m3 0.29 -0.45 0.59 3.5
draw_via via2 0.44 -0.45
paint_box m2 0.34 -0.6 0.54 0.1

# Place the input pair in common centroid, with a source bar dropping to
# the tail rail, drains rising to the output rails and gates to their rails
set pair_units {M1_0 -7.2 M2_0 -3.35 M2_1 0.5 M1_1 4.35}
set pair_nets {M1 {lo_n gp} M2 {lo_p gn}}
paint_box m2 -7.2 [expr {$pair_y + 0.55}] 7.35 [expr {$pair_y + 0.95}]
foreach {name x} $pair_units {
    place_device $name sg13_lv_nmos $x $pair_y {w 2 l 0.13 nf 5 guard 0 conn_gates 1 topc 1 botc 0 viagate 100 viadrn +40 viasrc -40}
    lassign [dict get $pair_nets [lindex [split $name _] 0]] drain gate
    paint_box m2 [expr {$x + 0.05}] [rail tail] [expr {$x + 0.25}] [expr {$pair_y + 0.95}]
    draw_via via2 [expr {$x + 0.15}] [rail tail]
    foreach k {1 3 5} {
        set column [expr {$x + 0.15 + 0.51 * $k}]
        draw_via via2 $column [expr {$pair_y + 1.6}]
        paint_box m3 [expr {$column - 0.15}] [expr {$pair_y + 1.45}] [expr {$column + 0.15}] [rail $drain]
        draw_via via3 $column [rail $drain]
    }
    paint_box m2 [expr {$x + 0.15}] [expr {$pair_y + 2.255}] [expr {$x + 2.7}] [expr {$pair_y + 2.545}]
    set column [expr {$x + 1.425}]
    paint_box m2 [expr {$column - 0.355}] [expr {$pair_y + 2.255}] [expr {$column + 0.355}] [rail $gate]
    via_stack $column [rail $gate] 2 4
}

# Place the gate pull-downs beside the pair: drains to the gate rails,
# sources on a bar to the ring, gates rising to enb
foreach {name x gate ring} {M9 -12.0 gp -37.5 M10 9.66 gn 37.5} {
    place_device $name sg13_lv_nmos $x 8.5 {w 4 l 0.13 nf 4 guard 0 conn_gates 1 topc 1 botc 0 viagate 100 viadrn +40 viasrc -40}
    paint_box m2 [expr {min($x + 0.05, $ring)}] 9.1 [expr {max($x + 2.29, $ring)}] 9.5
    draw_via via1 $ring 9.3
    foreach k {1 3} {
        set column [expr {$x + 0.15 + 0.51 * $k}]
        draw_via via2 $column 11.7
        paint_box m3 [expr {$column - 0.15}] 11.55 [expr {$column + 0.15}] [rail $gate]
        draw_via via3 $column [rail $gate]
    }
    paint_box m2 [expr {$x + 0.15}] 12.755 [expr {$x + 2.19}] 13.045
    set column [expr {$x + 1.17}]
    paint_box m2 [expr {$column - 0.355}] 12.755 [expr {$column + 0.355}] [rail enb]
    draw_via via2 $column [rail enb]
}

# Tie the substrate around the mirror, the pair and the pull-downs
tie_ring -37.5 -0.92 37.5 14.0
draw_via via1 -37.5 1.1
draw_via via1 37.5 1.1

# Place the loads interleaved, halves in parallel, from the output rails
# to a vdd bar
set loads {R1_0 -8.0 -7.75 lo_n R2_0 -4.5 -4.0 lo_p R2_1 2.5 4.0 lo_p R1_1 6.0 7.75 lo_n}
foreach {name x drop net} $loads {
    place_device $name rppd $x $load_y [concat $resistor w 2 l 4.75]
    paint_box m2 [expr {$drop - 0.18}] [rail $net] [expr {$drop + 0.18}] [expr {$load_y + 0.375}]
    via_stack $drop [rail $net] 2 4
}
set vdd_y [expr {$load_y + 5.42}]
paint_box m2 -8.0 [expr {$vdd_y - 0.185}] 8.2 [expr {$vdd_y + 0.185}]

# Place the input coupling capacitors outside the ring, bottom plates on
# the gate rails
set cap_size 17.2
foreach {name x net edge} [list C1 [expr {-39.0 - $cap_size}] gp -39.3 C2 39.0 gn 39.3] {
    place_device $name cap_cmim $x 6.0 {w 16 l 16}
    draw_via via4 $edge [rail $net] 0.4
}

# Place the gate bias resistors from the gate rails up to vcm
foreach {name x net} {R3 -20.25 gp R4 19.75 gn} {
    place_device $name rppd $x 16.5 [concat $resistor w 0.5 l 9.5]
    set centre [expr {$x + 0.25}]
    paint_box m2 [expr {$centre - 0.18}] [rail $net] [expr {$centre + 0.18}] 16.69
    via_stack $centre [rail $net] 2 4
    draw_via via2 $centre 26.67 0.4
    paint_box m3 [expr {$centre - 0.2}] [rail vcm] [expr {$centre + 0.2}] 26.67
}

# Stack the common-mode divider as folded rows: R5 from vtop to vcm, then
# R6 in four segments from vcm to vss
set divider {R5 31.0 R6_0 30.75 R6_1 30.75 R6_2 30.75 R6_3 30.75}
set row 0
foreach {name length} $divider {
    place_device $name rppd -34.0 [expr {$top_y + 1.5 * $row}] [concat $resistor w 0.5 l $length] 1
    incr row
}
set left -33.81
set right -2.58
foreach {x first} [list $left 0 $right 1 $left 2 $right 3] {
    set y [expr {$top_y + 1.5 * $first + 0.065}]
    paint_box m2 [expr {$x - 0.18}] $y [expr {$x + 0.18}] [expr {$y + 1.87}]
}
draw_via via2 $left [expr {$top_y + 0.25}] 0.4
paint_box m3 [expr {$left - 0.15}] [rail vcm] [expr {$left + 0.15}] [expr {$top_y + 0.25}]

# Tie the divider's bottom to the ring
set vss_y [expr {$top_y + 6.25}]
draw_via via2 $left $vss_y 0.4
paint_box m3 -36.15 [expr {$vss_y - 0.15}] $left [expr {$vss_y + 0.15}]
paint_box m3 -36.15 14.0 -35.85 $vss_y
via_stack -36.0 14.0 1 3

# Run vtop from R5 to the divider switch
draw_via via2 -2.33 [expr {$top_y + 0.25}] 0.4
paint_box m3 -2.48 [rail vtop] -2.18 [expr {$top_y + 0.25}]
paint_box m3 13.33 [rail vtop] 13.63 29.8
draw_via via2 13.48 29.8

# Place the divider switch and the enable inverter's pMOS, sources and
# guard rings on vdd. Both gate contacts are drawn, because pSD must
# enclose the gate ends.
foreach {name x w corner} {M7 12.0 2 31.57 M5 16.0 0.6 30.17} {
    place_device $name sg13_lv_pmos $x $top_y [list w $w l 0.13 nf 1 guard 1 topc 1 botc 1 viagate 100]
    paint_box m1 [expr {$x + 0.5}] [expr {$top_y + 1.2}] [expr {$x + 0.9}] [expr {$top_y + 1.5}]
    via_stack [expr {$x + 0.53}] $corner 1 4
    paint_box m4 [expr {$x + 0.33}] $corner [expr {$x + 0.73}] 33.2
    paint_box m2 [expr {$x + 1.125}] [expr {$top_y + 0.2}] [expr {$x + 1.325}] [expr {$top_y + 0.975}]
}
paint_box m2 13.125 31.125 13.325 [rail enb]
draw_via via2 13.225 [rail enb]
via_stack 8.0 $vdd_y 2 4
paint_box m4 7.8 $vdd_y 8.2 33.2
paint_box m4 7.8 32.8 16.73 33.2

# Place the inverter's nMOS and the ib pull-down over a substrate tap. Both
# get their own gate contacts above the device, because the generator's
# crowd the drain and source contacts below 1 um.
foreach {name x w} {M6 20.0 0.3 M8 23.79 0.5} {
    place_device $name sg13_lv_nmos $x 28.5 [list w $w l 0.13 nf 1 guard 0 topc 0 botc 0]
    set top [expr {28.5 + 0.18 + $w}]
    paint_box poly [expr {$x + 0.255}] [expr {$top + 0.12}] [expr {$x + 0.555}] [expr {$top + 0.72}]
    paint_box pc [expr {$x + 0.255}] [expr {$top + 0.42}] [expr {$x + 0.555}] [expr {$top + 0.72}]
    draw_via via1 [expr {$x + 0.405}] [expr {$top + 0.57}]
}
tie_ring 19.5 27.6 26.0 27.6
paint_box m1 20.0 27.6 20.3 28.8
paint_box m1 20.51 28.3 20.81 28.935
paint_box m2 20.05 28.2 20.25 28.975
paint_box m1 23.79 27.6 24.09 28.8
paint_box m2 23.84 28.3 24.04 29.15
via_stack 26.0 27.6 1 3
paint_box m3 25.85 14.0 26.15 27.6
via_stack 26.0 14.0 1 3

# Join en at both inverter gates, and take enb from both drains to the
# pull-down's gate
paint_box m2 16.5 29.185 17.07 29.515
paint_box m2 17.38 29.185 17.95 29.515
paint_box m2 17.125 29.725 17.325 30.6
paint_box m2 20.305 29.55 20.505 30.6
paint_box m2 17.125 30.4 20.505 30.6
draw_via via2 17.48 29.35
paint_box m3 17.33 29.35 17.63 [rail enb]
paint_box m2 20.56 28.0 20.76 28.7
draw_via via2 20.66 28.1
paint_box m3 20.51 28.1 20.81 [rail enb]
paint_box m2 24.095 29.75 24.295 [rail enb]
draw_via via2 24.195 [rail enb]

# Take ib from the mirror's gate bar up to the pull-down on metal5
paint_box m2 24.35 28.0 24.55 28.72
via_stack 24.45 28.0 2 5
paint_box m2 24.35 -0.6 24.55 0.1
via_stack 24.45 -0.45 2 5
paint_box m5 24.25 -0.45 24.65 28.0

# Label the ports in the schematic's order
foreach {name layer x y} [list \
    vdd m2 0.0 $vdd_y \
    vss m1 0.0 -0.92 \
    en m2 18.8 30.5 \
    ib m2 -1.5 0.15 \
    lo_in_p m6 [expr {-39.0 - $cap_size / 2}] [expr {6.0 + $cap_size / 2}] \
    lo_in_n m6 [expr {39.0 + $cap_size / 2}] [expr {6.0 + $cap_size / 2}] \
    lo_p m4 8.0 [rail lo_p] \
    lo_n m4 8.0 [rail lo_n] \
] {
    pin $name $layer $x $y
}

write_cell lo_buffer
