# bias layout

source [file join [file dirname [file normalize [info script]]] common.tcl]
puts "layout: drawing bias in $out"

cellname create bias
load bias

# Every net runs on a metal4 rail of one of three buses: the main bus between
# the pMOS and nMOS rows, a top bus over the pMOS row and a bottom bus under
# the nMOS row. Devices reach their rails on vertical metal2 or metal3 lines,
# each in a column of its own.
set main_nets {vss vbs vb iref ib_bbi ib_bbq en enb vbr pgate ib_lna ib_lo ib_div vdd}
set pitch 0.8
set rail_y [dict create]
set i 0
foreach net $main_nets {
    dict set rail_y main,$net [expr {$pitch * $i}]
    incr i
}
set bus_top [expr {$pitch * ([llength $main_nets] - 1) + 0.2}]
set pmos_y [expr {$bus_top + 2.0}]
set ntap_y [expr {$pmos_y + 6.0}]
dict set rail_y top,vdd $ntap_y
set nmos_top -3.0
set bottom_y [expr {$nmos_top - 7.2}]
dict set rail_y bottom,vss $bottom_y
dict set rail_y bottom,vbs [expr {$bottom_y - $pitch}]
dict set rail_y bottom,vb [expr {$bottom_y - 2 * $pitch}]
set taps [dict create]

# Devices: name, finger width, length, fingers, the nets of the even strips,
# the odd strips and the gate. The mirrors sit in one interdigitated row of
# each type, with a shorted dummy at both ends. pMOS take their gates at the
# bottom, so even strips rise to the top bus and the rest drops to the main
# bus; nMOS are the other way up, with even strips dropping to the bottom bus.
set mirror_pmos {
    Dp_0 4 4 2 vdd vdd vdd
    Mlna_0 4 4 2 vdd ib_lna pgate
    Mlo_0 4 4 2 vdd ib_lo pgate
    Mdiv_0 4 4 2 vdd ib_div pgate
    Mpref 4 4 2 vdd pgate pgate
    Mvb 4 4 2 vdd vbr pgate
    Mdiv_1 4 4 2 vdd ib_div pgate
    Mlo_1 4 4 2 vdd ib_lo pgate
    Mlna_1 4 4 2 vdd ib_lna pgate
    Dp_1 4 4 2 vdd vdd vdd
    Minv_p 1 0.13 1 vdd enb en
    Mpg_off 1 0.13 1 vdd pgate en
}
set mirror_nmos {
    Dn_0 1 4 2 vss vss vss
    Mbbi_0 1 4 2 vss ib_bbi iref
    Mbbq_0 1 4 2 vss ib_bbq iref
    Mbbi_1 1 4 2 vss ib_bbi iref
    Mbbq_1 1 4 2 vss ib_bbq iref
    Mref 1 4 2 vss iref iref
    Mfeed 1 4 2 vss pgate iref
    Mbbq_2 1 4 2 vss ib_bbq iref
    Mbbi_2 1 4 2 vss ib_bbi iref
    Mbbq_3 1 4 2 vss ib_bbq iref
    Mbbi_3 1 4 2 vss ib_bbi iref
    Dn_1 1 4 2 vss vss vss
    Minv_n 0.5 0.13 1 vss enb en
    Mng_off 0.5 0.13 1 vss iref enb
    Mvb_off 0.5 0.13 1 vss vbr enb
    Mvd 5 0.5 2 vbs vbr vbr
    Mvf 5 0.5 8 vb vdd vbr
}

# Place the pMOS row
set x 0.0
foreach {name w l fingers even odd gate} $mirror_pmos {
    set step [expr {$l + 0.38}]
    place_device $name sg13_lv_pmos $x $pmos_y [list w $w l $l nf $fingers guard 0 conn_gates 1 topc 0 botc 1 viagate 0]
    set middle [expr {$pmos_y + 0.37 + $w / 2.0}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + 0.46 + $step * $strip}]
        draw_via via2 $sx $middle
        if {$strip % 2 == 0} {
            line top $even m3 $sx $middle
        } else {
            line main $odd m3 $sx $middle
        }
    }
    set width [expr {0.92 + $step * $fingers}]
    set gx [expr {$fingers == 1 ? $x + $width / 2.0 : $x + 0.46}]
    paint_box m1 [expr {$gx - 0.15}] [expr {$pmos_y - 0.45}] [expr {$gx + 0.15}] [expr {$pmos_y + 0.15}]
    draw_via via1 $gx [expr {$pmos_y - 0.3}]
    if {$fingers == 1} {
        set jog [expr {$x - 0.3}]
        paint_box m2 [expr {$gx - 0.1}] [expr {$pmos_y - 0.65}] [expr {$gx + 0.1}] [expr {$pmos_y - 0.3}]
        paint_box m2 [expr {$jog - 0.1}] [expr {$pmos_y - 0.65}] [expr {$gx + 0.1}] [expr {$pmos_y - 0.35}]
        line main $gate m2 $jog [expr {$pmos_y - 0.35}]
    } else {
        line main $gate m2 $gx [expr {$pmos_y - 0.3}]
    }
    set x [expr {$x + $width + 1.6}]
}
set pmos_end $x

# Tap the pMOS well along the top bus. The diffusion runs well past the
# contacts, because Magic spaces its contact cuts along the strip's length.
paint_box nwell -1.5 [expr {$pmos_y - 0.3}] [expr {$pmos_end + 0.5}] [expr {$ntap_y + 0.6}]
foreach {layer half end} {nsd 0.18 0.3 nsc 0.08 0.0 m1 0.15 0.15} {
    paint_box $layer [expr {-0.8 - $end}] [expr {$ntap_y - $half}] [expr {$pmos_end - 0.2 + $end}] [expr {$ntap_y + $half}]
}
foreach x [list -0.8 [expr {$pmos_end - 0.2}]] {
    via_stack $x $ntap_y 1 4
    dict lappend taps top,vdd $x
}

# Join the top bus to the main bus beyond the pMOS row
set x [expr {$pmos_end + 1.0}]
line main vdd m3 $x $ntap_y
draw_via via3 $x $ntap_y
dict lappend taps top,vdd $x

# Place the nMOS row, tops aligned under the main bus
set nmos_start [expr {$x + 4.0}]
set x $nmos_start
foreach {name w l fingers even odd gate} $mirror_nmos {
    set step [expr {$l + 0.38}]
    set width [expr {0.3 + $step * $fingers}]
    set y [expr {$nmos_top - $w - 0.55}]
    place_device $name sg13_lv_nmos $x $y [list w $w l $l nf $fingers guard 0 conn_gates 1 topc 1 botc 0 viagate 0]
    set middle [expr {$y + 0.31}]
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + 0.15 + $step * $strip}]
        paint_box m2 [expr {$sx - 0.15}] [expr {$y + 0.01}] [expr {$sx + 0.15}] [expr {$y + 0.51}]
        draw_via via2 $sx $middle
        if {$strip % 2 == 0} {
            line bottom $even m3 $sx $middle
        } else {
            line main $odd m3 $sx $middle
        }
    }
    set gx [expr {$x + $width / 2.0}]
    set jog [expr {$x - 0.5}]
    paint_box m1 [expr {$gx - 0.15}] [expr {$nmos_top - 0.2}] [expr {$gx + 0.15}] [expr {$nmos_top + 0.45}]
    draw_via via1 $gx [expr {$nmos_top + 0.3}]
    paint_box m2 [expr {$gx - 0.1}] [expr {$nmos_top + 0.3}] [expr {$gx + 0.1}] [expr {$nmos_top + 0.65}]
    paint_box m2 [expr {$jog - 0.1}] [expr {$nmos_top + 0.35}] [expr {$gx + 0.1}] [expr {$nmos_top + 0.65}]
    line main $gate m2 $jog [expr {$nmos_top + 0.65}]
    set x [expr {$x + $width + 1.6}]
}
set nmos_end $x

# Tie the substrate around the nMOS row, on the bottom bus's vss rail
set ring_left [expr {$nmos_start - 1.5}]
tie_ring $ring_left $bottom_y $nmos_end [expr {$nmos_top + 1.2}]
foreach x [list $ring_left $nmos_end] {
    via_stack $x $bottom_y 1 4
    dict lappend taps bottom,vss $x
}

# Join the bottom bus to the main bus beyond the nMOS row
set x [expr {$nmos_end + 1.0}]
foreach net {vss vbs vb} {
    line main $net m3 $x [dict get $rail_y bottom,$net]
    draw_via via3 $x [dict get $rail_y bottom,$net]
    dict lappend taps bottom,$net $x
    set x [expr {$x + 1.0}]
}

# Resistors under the main bus beyond the joins, upper ends to their rails
# and lower ends down to a substrate ring
set res_top -3.0
set x [expr {$x + 2.0}]
set res_left [expr {$x - 1.0}]
set res_bottom $res_top
foreach {name length net} {Rvb 48 vbs Rvf 12 vb} {
    set y [expr {$res_top - $length - 0.86}]
    place_device $name rppd $x $y [list w 0.5 l $length guard 0 bar 0]
    foreach head [list [expr {$y + 0.19}] [expr {$y + $length + 0.67}]] {
        paint_box m2 [expr {$x + 0.07}] [expr {$head - 0.25}] [expr {$x + 0.43}] [expr {$head + 0.25}]
    }
    draw_via via2 [expr {$x + 0.25}] [expr {$y + $length + 0.67}]
    line main $net m3 [expr {$x + 0.25}] [expr {$y + $length + 0.67}]
    lappend vss_drops [expr {$x + 0.25}] [expr {$y + 0.3}]
    set res_bottom [expr {min($res_bottom, $y - 1.2)}]
    set x [expr {$x + 2.0}]
}
tie_ring $res_left $res_bottom $x [expr {$res_top + 1.4}]
foreach {dx dy} $vss_drops {
    paint_box m1 [expr {$dx - 0.2}] $res_bottom [expr {$dx + 0.2}] $dy
}
via_stack $x [expr {$res_top + 1.4}] 1 3
line main vss m3 $x [expr {$res_top + 1.4}]

# Capacitors in a row over the pMOS row. Bottom plates drop on metal5 and
# top plates on TopMetal1 to their rails.
set caps {
    Cvb 36.5 vb vss
    Cng 25.8 iref vss
    Cpg 25.8 pgate vdd
}
set cap_y [expr {$ntap_y + 3.0}]
set x 0.0
foreach {name size top bottom} $caps {
    place_device $name cap_cmim $x $cap_y [list w $size l $size lmax 60 wmax 60]
    line main $bottom m5 [expr {$x + 4.0}] [expr {$cap_y + 0.5}]
    line main $top m6 [expr {$x + $size / 2.0 + 0.6}] [expr {$cap_y + 2.0}]
    set x [expr {$x + $size + 3.2}]
}

# Draw the rails over their taps
dict for {key xs} $taps {
    set xs [lsort -real $xs]
    set y [dict get $rail_y $key]
    paint_box m4 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$y + 0.2}]
}

# Label the ports in the schematic's order
foreach name {vdd vss en iref ib_lna ib_lo ib_div ib_bbi ib_bbq vb} {
    set xs [lsort -real [dict get $taps main,$name]]
    pin $name m4 [lindex $xs 0] [dict get $rail_y main,$name]
}

write_cell bias
