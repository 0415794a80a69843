# lna_mixer layout

source [file join [file dirname [file normalize [info script]]] common.tcl]
puts "layout: drawing lna_mixer in $out"

cellname create lna_mixer
load lna_mixer

# Set the heights of the LNA row, the quad row and the top band
set lna_y 70.0
set quad_y [expr {$lna_y + 7.2}]
set top_y [expr {$quad_y + 12.5}]
set unit_width 9.48

# List the units from left to right by lower-left x
set lna_units {
    M1_0 -46.92 M2_0 -36.44 M2_1 -25.96 M1_1 -15.48
    M1_2 6.0 M2_2 16.48 M2_3 26.96 M1_3 37.44
}
set quad_units {D_0 M4_0 M5_0 M6_0 M7_0 M7_1 M6_1 M5_1 M4_1 D_1}
set quad_pitch 3.34

# Give sources metal2 only on the lower part of their strips and drains only
# on the upper part, which keeps drain-source coupling low. Keep the LNA
# fingers near the 2.7 um of the replica's one finger, because the mirror
# ratio moves by several percent with the finger width.
set lna {w 2.78 l 0.13 nf 18 guard 0 conn_gates 1 topc 0 botc 1 viagate 0 viadrn +40 viasrc -40}
set switch {w 3 l 0.13 nf 4 guard 0 conn_gates 1 topc 1 botc 0 viagate 100 viadrn +40 viasrc -40}
set resistor {w 0.5 guard 0 bar 0}

# Align the DC blocks with the tops of the trap capacitors, and put the
# replica resistor below them
set dc_block 27.2
set dc_cell [expr {$dc_block + 1.2}]
set dc_y [expr {50.9 - $dc_cell}]
set rsil_y [expr {$dc_y - 4.0}]

# List the other devices: name, generator, lower-left x y, turned, parameters
set devices [list \
    M3 sg13_lv_nmos -2.4 $lna_y 0 {w 3 l 0.13 nf 1 guard 0 topc 0 botc 1 viagate 100} \
    M8 sg13_lv_nmos 1.6 [expr {$lna_y + 1.0}] 0 {w 0.64 l 0.13 nf 1 guard 0 topc 1 botc 0 viagate 100} \
    C1 cap_cmim [expr {-32.1 - $dc_cell}] $dc_y 0 [list w $dc_block l $dc_block] \
    C2 cap_cmim 32.1 $dc_y 0 [list w $dc_block l $dc_block] \
    C4 cap_cmim -29.4 24.7 0 {w 25 l 25} \
    C5 cap_cmim 3.2 24.7 0 {w 25 l 25} \
    R9 rppd -0.25 46.0 0 [concat $resistor l 1.67] \
    R1 rppd -53.2 57.5 1 [concat $resistor l 38] \
    R2 rppd 14.34 57.5 1 [concat $resistor l 38] \
    R3_0 rsil -48.05 $rsil_y 1 [concat $resistor l 95.4] \
    R3_1 rsil -48.05 [expr {$rsil_y + 1.5}] 1 [concat $resistor l 95.4] \
    C3 cap_cmim -79.5 $top_y 0 {w 20 l 20} \
    C8 cap_cmim 58.3 $top_y 0 {w 20 l 20} \
    C6 cap_cmim -57.0 $top_y 0 {w 18.3 l 18.3} \
    C7 cap_cmim 37.5 $top_y 0 {w 18.3 l 18.3} \
    C9 cap_cmim -33.0 $top_y 0 {w 27.635 l 27.635} \
    C12 cap_cmim 4.165 $top_y 0 {w 27.635 l 27.635} \
    R4 rppd -35.5 $top_y 0 [concat $resistor l 19] \
    R5 rppd 35.0 $top_y 0 [concat $resistor l 19] \
    R6 rppd 58.0 [expr {$top_y + 31.0}] 1 [concat $resistor l 11.4] \
    R7 rppd -52.83 [expr {$top_y + 33.0}] 1 [concat $resistor l 104.8] \
    C13 cap_cmim -13.5 51.9 0 {w 5.7 l 5.7} \
    C14 cap_cmim 6.6 51.9 0 {w 5.7 l 5.7} \
    M9 sg13_lv_nmos -70.4 113.0 0 {w 1 l 0.13 nf 1 guard 0 topc 1 botc 0} \
    M10 sg13_lv_pmos 54.5 110.1 0 {w 6 l 0.13 nf 1 guard 1 topc 1 botc 1} \
    M11 sg13_lv_pmos 50.0 110.0 0 {w 1 l 0.13 nf 1 guard 1 topc 1 botc 1} \
    M12 sg13_lv_nmos 50.82 113.6 0 {w 1 l 0.13 nf 1 guard 0 topc 0 botc 1} \
]

# List the input damping with the nets that each end or plate reaches. It is
# drawn from this table alone, as long as the gate rails reach the
# capacitors' top plates.
set damping [list \
    R8 rppd -4.43 60.5 1 [concat $resistor l 8] {g_p g_n} \
    C10 cap_cmim -60.84 [expr {$lna_y - 0.5}] 0 {w 9.5 l 9.5} {g_p x_n} \
    C11 cap_cmim 50.14 [expr {$lna_y - 0.5}] 0 {w 9.5 l 9.5} {g_n x_p} \
]

# Place the LNA pair, the switch quad and the rest
foreach {name x} $lna_units {
    place_device $name sg13_lv_nmos $x $lna_y $lna
}
set i 0
foreach name $quad_units {
    place_device $name sg13_lv_nmos [expr {-16.2 + $quad_pitch * $i}] $quad_y $switch
    incr i
}
foreach {name device x y turn params} $devices {
    place_device $name $device $x $y $params $turn
}
foreach {name device x y turn params nets} $damping {
    place_device $name $device $x $y $params $turn
}
set count [expr {[llength $lna_units] / 2 + [llength $quad_units] + [llength $devices] / 6 + [llength $damping] / 7}]
puts "layout: placed $count devices"

# Draw the rails (layer, centre, half width, extent). The gate rails sit
# nearest the LNA, apart from each other and from the sources, because the
# input match is most sensitive to capacitance on the gates.
set rails [dict create \
    g_p [list m4 [expr {$lna_y - 1.6}] 0.25 56.2] \
    g_n [list m4 [expr {$lna_y - 3.3}] 0.25 56.2] \
    s_p [list m4 [expr {$lna_y - 5.55}] 0.75 47.5] \
    s_n [list m4 [expr {$lna_y - 7.8}] 0.75 47.5] \
    x_p [list m3 [expr {$lna_y + 4.3}] 0.5 50.5] \
    x_n [list m3 [expr {$lna_y + 5.9}] 0.5 50.5] \
    if_p [list m4 [expr {$quad_y + 4.8}] 0.5 20.5] \
    if_n [list m4 [expr {$quad_y + 6.3}] 0.5 20.5] \
    lo_gp [list m4 [expr {$quad_y + 7.8}] 0.5 48.5] \
    lo_gn [list m4 [expr {$quad_y + 9.3}] 0.5 48.5]]
dict for {net spec} $rails {
    lassign $spec layer y half extent
    paint_box $layer -$extent [expr {$y - $half}] $extent [expr {$y + $half}]
}

# Tie the substrate around the transistors
tie_ring -48.0 [expr {$lna_y - 0.92}] 48.0 [expr {$quad_y + 4.1}]

# Tap the LNA units. Sources join on a metal3 bar and drop to their rail
# between the gate stubs, gates drop on metal2 from below the gate bar, and
# drains rise on metal2. Drains meet their rail 0.3 um below its centre and
# the quad sources 0.3 um above it, so that the two sets of vias never crowd
# each other.
foreach {name ux} $lna_units {
    if {[string match M1_* $name]} {
        lassign {x_p s_p g_p} drain source gate
    } else {
        lassign {x_n s_n g_n} drain source gate
    }
    paint_box m3 $ux [expr {$lna_y + 0.55}] [expr {$ux + $unit_width}] [expr {$lna_y + 0.95}]
    for {set k 0} {$k <= 18} {incr k} {
        set x [expr {$ux + 0.15 + 0.51 * $k}]
        if {$k % 2 == 0} {
            draw_via via2 $x [expr {$lna_y + 0.75}]
        } else {
            set y [expr {[rail $drain] - 0.3}]
            paint_box m2 [expr {$x - 0.1}] [expr {$lna_y + 2.8}] [expr {$x + 0.1}] $y
            draw_via via2 $x $y
        }
    }
    foreach k {4 14} {
        set x [expr {$ux + 0.15 + 0.51 * $k}]
        paint_box m3 [expr {$x - 0.6}] [expr {[rail $source] - 0.2}] [expr {$x + 0.6}] [expr {$lna_y + 0.95}]
        foreach offset {-0.44 0.0 0.44} {
            draw_via via3 [expr {$x + $offset}] [rail $source]
        }
    }
    foreach j {1 6 11 16} {
        set x [expr {$ux + 0.405 + 0.51 * $j}]
        paint_box m1 [expr {$x - 0.1}] [expr {$lna_y - 0.3}] [expr {$x + 0.1}] [expr {$lna_y + 0.15}]
        draw_via via1 $x [expr {$lna_y - 0.3}]
        paint_box m2 [expr {$x - 0.1}] [rail $gate] [expr {$x + 0.1}] [expr {$lna_y - 0.3}]
        via_stack $x [rail $gate] 2 4
    }
}

# Tap the quad: sources down to the LNA drains, drains and gates up
set quad_nets {M4 {x_p if_p lo_gp} M5 {x_p if_n lo_gn} M6 {x_n if_n lo_gp} M7 {x_n if_p lo_gn}}
set i 0
foreach name $quad_units {
    set qx [expr {-16.2 + $quad_pitch * $i}]
    incr i
    if {[string match D_* $name]} {
        paint_box m1 $qx [expr {$quad_y + 0.18}] [expr {$qx + 2.34}] [expr {$quad_y + 3.55}]
        if {$qx < 0} {
            paint_box m1 -48.0 [expr {$quad_y + 1.5}] $qx [expr {$quad_y + 2.1}]
        } else {
            paint_box m1 [expr {$qx + 2.34}] [expr {$quad_y + 1.5}] 48.0 [expr {$quad_y + 2.1}]
        }
        continue
    }
    lassign [dict get $quad_nets [lindex [split $name _] 0]] source drain gate
    for {set k 0} {$k <= 4} {incr k} {
        set x [expr {$qx + 0.15 + 0.51 * $k}]
        if {$k % 2 == 0} {
            set y [expr {[rail $source] + 0.3}]
            paint_box m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$quad_y + 0.6}]
            draw_via via2 $x $y
        } else {
            draw_via via2 $x [expr {$quad_y + 2.7}]
            paint_box m3 [expr {$x - 0.15}] [expr {$quad_y + 2.55}] [expr {$x + 0.15}] [rail $drain]
            draw_via via3 $x [rail $drain]
        }
    }
    set x [expr {$qx + 1.17}]
    paint_box m2 [expr {$x - 0.355}] [expr {$quad_y + 3.4}] [expr {$x + 0.355}] [rail $gate]
    via_stack $x [rail $gate] 2 4
}

# Join the replica to its switch, and bring out ib, r_rep and vq
paint_box m2 -1.84 [expr {$lna_y + 1.35}] 1.85 [expr {$lna_y + 1.65}]
draw_via via2 -2.25 [expr {$lna_y + 1.0}]
paint_box m3 -2.4 [expr {$rsil_y - 1.85}] -2.1 [expr {$lna_y + 1.15}]
paint_box m2 -2.095 57.6 -1.895 [expr {$lna_y + 0.15}]
paint_box m2 2.16 57.6 2.36 [expr {$lna_y + 1.5}]
paint_box m2 1.905 [expr {$lna_y + 2.0}] 2.105 [expr {$lna_y + 2.9}]
via_stack 2.005 [expr {$lna_y + 2.75}] 2 4
paint_box m4 1.805 [expr {$lna_y + 2.45}] 60.22 [expr {$lna_y + 3.05}]

# Connect the bias resistors to the gate rails and join them at ib
draw_via via2 -53.01 57.75 0.4
paint_box m3 -53.16 57.6 -52.86 [rail g_p]
draw_via via3 -53.01 [rail g_p]
draw_via via2 53.01 57.75 0.4
paint_box m3 52.86 57.6 53.16 [rail g_n]
draw_via via3 53.01 [rail g_n]
paint_box m2 -14.53 57.55 14.53 57.95

# Connect the damping group. A resistor end jogs to the channel beside the
# centre line and rises to its rail. A capacitor's bottom plate meets its
# rail in the plate's margin on the side facing the LNA, and its top plate
# drops on TopMetal1 to a via stack on the rail below it.
foreach {name device x y turn params nets} $damping {
    if {$device eq "cap_cmim"} {
        set size [expr {[dict get $params w] + 1.2}]
        lassign $nets top bottom
        set inner [expr {$x < 0 ? $x + $size - 0.3 : $x + 0.3}]
        set from [expr {[rail $bottom 0] eq "m3" ? 3 : 4}]
        via_stack $inner [rail $bottom] $from 5
        set centre [expr {$x + $size / 2.0}]
        paint_box m6 [expr {$centre - 0.82}] [expr {[rail $top] - 0.82}] [expr {$centre + 0.82}] [expr {$y + 1.0}]
        via_stack $centre [rail $top] [expr {[rail $top 0] eq "m3" ? 3 : 4}] 6
    } else {
        set length [expr {[dict get $params l] + 0.86}]
        foreach end {0 1} net $nets {
            set pad [expr {$end ? $x + $length - 0.19 : $x + 0.19}]
            set channel [expr {$end ? 3.0 : -3.0}]
            set pad_y [expr {$y + 0.25}]
            draw_via via2 $pad $pad_y 0.4
            paint_box m3 [expr {min($pad, $channel)}] [expr {$pad_y - 0.15}] [expr {max($pad, $channel)}] [expr {$pad_y + 0.15}]
            paint_box m3 [expr {$channel - 0.15}] [expr {$pad_y - 0.15}] [expr {$channel + 0.15}] [rail $net]
            draw_via via3 $channel [rail $net]
        }
    }
}

# Strap the DC blocks onto the gate rails
paint_box m5 -40.0 50.5 -38.0 [expr {[rail g_p] + 0.25}]
paint_box m5 38.0 50.5 40.0 [expr {[rail g_n] + 0.25}]
foreach x {-39.5 -38.5} {
    draw_via via4 $x [rail g_p]
    draw_via via4 [expr {-$x}] [rail g_n]
}

# Join the two rsil segments of the replica degeneration, and take vss and
# r_rep from their right ends to the centre
paint_box m2 -48.05 [expr {$rsil_y + 0.1}] -47.75 [expr {$rsil_y + 1.9}]
paint_box m2 47.75 [expr {$rsil_y - 1.15}] 48.05 [expr {$rsil_y + 0.4}]
paint_box m2 1.05 [expr {$rsil_y - 1.15}] 48.05 [expr {$rsil_y - 0.85}]
draw_via via2 1.2 [expr {$rsil_y - 1.0}]
paint_box m3 1.05 [expr {$rsil_y - 1.15}] 1.35 [expr {$lna_y - 0.92}]
via_stack 1.2 [expr {$lna_y - 0.92}] 1 3
paint_box m2 47.75 [expr {$rsil_y + 1.6}] 48.8 [expr {$rsil_y + 1.9}]
paint_box m2 48.5 [expr {$rsil_y - 1.85}] 48.8 [expr {$rsil_y + 1.9}]
paint_box m2 -2.4 [expr {$rsil_y - 1.85}] 48.8 [expr {$rsil_y - 1.55}]
draw_via via2 -2.25 [expr {$rsil_y - 1.7}]

# Bridge the common node of the trap capacitors and tie it to vss through R9
paint_box m5 -3.6 47.0 3.6 50.5
via_stack 0.0 48.34 2 5
draw_via via2 0.0 46.19 0.4
paint_box m3 -0.15 46.04 1.35 46.34

# Run ib up the left edge to its decoupling capacitor, reached from below
# its bottom plate
set under_top [expr {$top_y - 1.2}]
draw_via via2 -14.53 57.75 0.4
paint_box m3 -14.68 51.35 -14.38 57.75
draw_via via3 -14.53 51.5
paint_box m4 -81.3 51.35 -14.38 51.65
paint_box m4 -81.3 51.35 -80.7 [expr {$under_top + 0.3}]
paint_box m4 -81.3 [expr {$under_top - 0.3}] -77.88 [expr {$under_top + 0.3}]
via_stack -77.88 $under_top 4 6
paint_box m6 -78.7 [expr {$under_top - 0.82}] -77.06 [expr {$top_y + 1.0}]

# Tie vss from R7 and the ring to the bottom plates of the decoupling
# capacitors, down both edges and across the top
set vss_y [expr {$top_y + 34.5}]
via_stack -52.64 [expr {$top_y + 33.25}] 2 5
paint_box m5 -79.5 [expr {$top_y + 33.05}] -52.44 [expr {$top_y + 33.45}]
paint_box m5 -79.5 [expr {$vss_y - 0.2}] 79.5 [expr {$vss_y + 0.2}]
foreach side {-1 1} {
    set outer [expr {$side * 79.0}]
    paint_box m5 [expr {$outer - 0.5}] 69.8 [expr {$outer + 0.5}] [expr {$vss_y + 0.2}]
    via_stack $outer 70.0 1 5
    paint_box m1 [expr {min($outer, $side * 48.0)}] 69.85 [expr {max($outer, $side * 48.0)}] 70.15
}

# Run vq from the replica's switch to its decoupling capacitor and the top band
set vq_y [expr {$top_y + 29.5}]
paint_box m4 59.62 [expr {$lna_y + 2.45}] 60.22 [expr {$under_top + 0.3}]
via_stack 59.92 $under_top 4 6
paint_box m6 59.1 [expr {$under_top - 0.82}] 60.74 [expr {$top_y + 1.0}]
paint_box m4 59.62 [expr {$under_top - 0.3}] 81.6 [expr {$under_top + 0.3}]
paint_box m4 81.0 [expr {$under_top - 0.3}] 81.6 [expr {$vq_y + 0.3}]
paint_box m4 -35.45 [expr {$vq_y - 0.3}] 81.6 [expr {$vq_y + 0.3}]
foreach {x y} [list -35.25 [expr {$top_y + 19.67}] 35.25 [expr {$top_y + 19.67}] \
        52.64 [expr {$top_y + 33.25}] 70.07 [expr {$top_y + 31.25}]] {
    via_stack $x $y 2 4
    paint_box m4 [expr {$x - 0.2}] [expr {min($y, $vq_y)}] [expr {$x + 0.2}] [expr {max($y, $vq_y)}]
}

# Connect the LO coupling capacitors and the quad bias resistors to the LO rails
paint_box m5 -48.0 [expr {[rail lo_gp] - 0.5}] -46.0 [expr {$top_y + 0.5}]
paint_box m5 46.0 [expr {[rail lo_gn] - 0.5}] 48.0 [expr {$top_y + 0.5}]
foreach x {46.5 47.5} {
    draw_via via4 -$x [rail lo_gp]
    draw_via via4 $x [rail lo_gn]
}
paint_box m2 -35.35 [rail lo_gp] -35.15 [expr {$top_y + 0.19}]
via_stack -35.25 [rail lo_gp] 2 4
paint_box m2 35.15 [rail lo_gn] 35.35 [expr {$top_y + 0.19}]
via_stack 35.25 [rail lo_gn] 2 4

# Connect the anti-parallel IF tank halves to the IF rails
paint_box m5 -20.0 [expr {[rail if_n] - 0.5}] -17.0 [expr {$top_y + 0.5}]
paint_box m5 17.0 [expr {[rail if_p] - 0.5}] 20.0 [expr {$top_y + 0.5}]
foreach x {18.0 19.0} {
    draw_via via4 -$x [rail if_n]
    draw_via via4 $x [rail if_p]
}
paint_box m6 -12.02 [expr {[rail if_p] - 0.82}] -10.38 [expr {$top_y + 1.0}]
via_stack -11.2 [rail if_p] 4 6
paint_box m6 10.38 [expr {[rail if_n] - 0.82}] 12.02 [expr {$top_y + 1.0}]
via_stack 11.2 [rail if_n] 4 6

# Tie the source coil capacitors between the trap capacitors' top plates and
# the source rails
foreach {x top source} {-10.05 -1 s_p 10.05 1 s_n} {
    paint_box m6 [expr {$x - 0.82}] 49.9 [expr {$x + 0.82}] 53.0
    set strap [expr {$x + $top * 2.5}]
    paint_box m5 [expr {$strap - 0.5}] 58.0 [expr {$strap + 0.5}] [expr {[rail $source] + 0.4}]
    foreach offset {-0.25 0.25} {
        draw_via via4 [expr {$strap + $offset}] [rail $source]
    }
}

# Build the enable inverter and join the gates of both inputs
paint_box m2 51.125 112.27 51.325 113.75
draw_via via2 50.97 111.55
draw_via via2 50.97 114.47
paint_box m3 50.87 111.55 51.07 121.9
draw_via via2 50.97 121.9

# Extend the pMOS lower gate pads to the minimum metal2 area
paint_box m2 51.125 110.2 51.325 110.975
paint_box m2 55.625 110.3 55.825 111.075

# Take the inverter's and the pMOS switches' sources and wells to vdd
paint_box m1 51.61 111.4 51.91 111.7
paint_box m1 56.11 113.9 56.41 114.4
paint_box m1 52.0 110.85 54.95 111.25

# Tie the inverter's nMOS source and a substrate tap to the vss line above
paint_box m2 51.48 114.37 53.6 114.57
paint_box psd 53.42 113.7 53.78 115.2
paint_box psc 53.52 113.8 53.68 115.1
paint_box m1 53.45 113.75 53.75 115.15
via_stack 53.6 114.47 1 3
paint_box m3 53.5 114.47 53.7 124.2
via_stack 53.6 124.2 3 5

# Run en_b across the top to the quad divider switch and the ib pull-down
paint_box m2 -70.095 121.75 55.825 122.05
paint_box m2 55.625 117.37 55.825 122.05
paint_box m2 -70.095 114.3 -69.895 122.05

# Feed R6 from the divider switch
draw_via via2 55.47 116.5
paint_box m3 55.37 116.5 55.57 121.05
paint_box m3 55.37 120.85 58.29 121.05
draw_via via2 58.19 120.95 0.4

# Pull ib down from the top plate of its decoupling capacitor, and take the
# pull-down's source to the vss line above it
paint_box m6 -71.07 109.5 -69.43 112.72
via_stack -70.25 111.9 2 6
paint_box m2 -70.35 111.9 -70.15 113.6
draw_via via2 -69.745 113.6
paint_box m3 -69.845 112.9 -69.645 122.95
paint_box m3 -69.845 112.9 -68.7 113.1
paint_box psd -69.08 112.3 -68.72 113.8
paint_box psc -68.98 112.4 -68.82 113.7
paint_box m1 -69.05 112.35 -68.75 113.75
via_stack -68.9 113.0 1 3
via_stack -69.745 122.95 3 5

# Label the ports in the schematic's order
foreach {name layer x y} [list \
    vdd m1 53.5 111.05 \
    vss m1 -20.0 [expr {$lna_y - 0.92}] \
    en m2 51.225 113.0 \
    ib m2 -0.6 57.75 \
    rf_p m6 [expr {-32.1 - $dc_cell / 2}] [expr {$dc_y + $dc_cell / 2}] \
    rf_n m6 [expr {32.1 + $dc_cell / 2}] [expr {$dc_y + $dc_cell / 2}] \
    s_p m4 -46.0 [rail s_p] \
    s_n m4 46.0 [rail s_n] \
    t_p m6 -16.3 37.8 \
    t_n m6 16.3 37.8 \
    lo_p m6 -47.25 [expr {$top_y + 9.75}] \
    lo_n m6 47.25 [expr {$top_y + 9.75}] \
    if_p m4 -20.0 [rail if_p] \
    if_n m4 20.0 [rail if_n] \
] {
    pin $name $layer $x $y
}

write_cell lna_mixer
