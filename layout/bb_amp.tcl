# bb_amp layout

source [file join [file dirname [file normalize [info script]]] common.tcl]
puts "layout: drawing bb_amp in $out"

cellname create bb_amp
load bb_amp

# Every net runs on a metal4 rail of one of three buses: the main bus between
# the pMOS and nMOS rows, a top bus over the pMOS row and a bottom bus under
# the nMOS row. Devices reach their rails on vertical metal2 or metal3 lines,
# each in a column of its own, so no two lines ever cross on one layer.
set main_nets {vss vb in_p in_n en enb d da a b bx ib g_p g_n out_p out_n vdd}
set pitch 0.8
set rail_y [dict create]
set i 0
foreach net $main_nets {
    dict set rail_y main,$net [expr {$pitch * $i}]
    incr i
}
set bus_top [expr {$pitch * ([llength $main_nets] - 1) + 0.2}]
set pmos_y [expr {$bus_top + 2.0}]
set ntap_y [expr {$pmos_y + 18.0}]
dict set rail_y top,vdd $ntap_y
dict set rail_y top,ib [expr {$ntap_y + $pitch}]
set nmos_top -3.0
set bottom_y [expr {$nmos_top - 18.2}]
dict set rail_y bottom,vss $bottom_y
dict set rail_y bottom,ib [expr {$bottom_y - $pitch}]
dict set rail_y bottom,vb [expr {$bottom_y - 2 * $pitch}]
set taps [dict create]

# Pair row: the two halves interdigitated around their replica. Sources take
# the outer strips of every unit, so the drains stay small.
set pair_units {
    Mp 4 Mn 4 Mp 4 Mn 4 Mp 4 Mn 4 Mp 4 Mn 4 Mp 4 Mn 4 Mp 4 Mn 4 Mp 4
    Mrep 4
    Mn 4 Mp 4 Mn 4 Mp 4 Mn 4 Mp 4 Mn 4 Mp 4 Mn 4 Mp 4 Mn 4 Mp 4 Mn 4
}
set pair_nets {Mp {out_p g_p} Mn {out_n g_n} Mrep {ib ib}}
set finger 0.93
set pair_columns {}
set x 0.0
set k 0
foreach {name fingers} $pair_units {
    place_device ${name}_$k sg13_lv_pmos $x $pmos_y [list w 10 l 0.55 nf $fingers guard 0 conn_gates 1 \
        topc 0 botc 1 viagate 100 viadrn -40 viasrc +40]
    lassign [dict get $pair_nets $name] drain gate
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set sx [expr {$x + 0.46 + $finger * $strip}]
        if {$strip % 2 == 0} {
            draw_via via2 $sx [expr {$pmos_y + 8.2}]
            line top vdd m3 $sx [expr {$pmos_y + 8.2}]
        } else {
            draw_via via2 $sx [expr {$pmos_y + 2.5}]
            line main $drain m3 $sx [expr {$pmos_y + 2.5}]
            lappend pair_columns $sx
        }
    }
    set gx [expr {$x + 0.46 + 2 * $finger}]
    paint_box m2 [expr {$x + 0.46}] [expr {$pmos_y - 0.07}] [expr {$x + 0.46 + $finger * $fingers}] [expr {$pmos_y + 0.2}]
    line main $gate m2 $gx [expr {$pmos_y + 0.2}]
    lappend pair_columns $gx
    set x [expr {$x + 0.46 + $finger * $fingers + 0.46 + 0.36}]
    incr k
}
set pair_end $x

# Small devices: name, width, length, the nets of the left strip, the right
# strip and the gate. pMOS take their gates at the bottom, so the left strip
# rises to the top bus and the rest drops to the main bus; nMOS are the
# other way up, with the left strip dropping to the bottom bus. The net ana
# joins Mpa1 and Mpa2 directly.
set small_pmos {
    Mpd 1 0.13 vdd ib en
    Mie_p 1 0.13 vdd enb en
    Mbp 2 0.13 vdd b d
    Mcp 1 0.13 vdd bx b
    Mpa1 2 0.13 vdd ana da
    Mpa2 2 0.13 ana a enb
    Mtpp 16 0.13 ib g_p bx
    Mtnp 16 0.13 ib g_n bx
}
set small_nmos {
    Mie_n 0.5 0.13 vss enb en
    Mrst 0.5 0.13 vss d enb
    Mrsta 0.5 0.13 vss da enb
    Mna1 1 0.13 vss a da
    Mna2 1 0.13 vss a enb
    Mbn 0.5 0.13 vss b d
    Mcn 0.5 0.13 vss bx b
    Msk 1 1 vss ib a
    Msv 1 1 vss vb a
    Mtpn 16 0.13 ib g_p b
    Mtnn 16 0.13 ib g_n b
    Mbsp 4 0.13 vb in_p b
    Mbsn 4 0.13 vb in_n b
}

set x [expr {$pair_end + 3.0}]
foreach {name w l left right gate} $small_pmos {
    place_device $name sg13_lv_pmos $x $pmos_y [list w $w l $l nf 1 guard 0 topc 0 botc 1]
    set width [expr {0.86 + $l + 0.44}]
    set middle [expr {$pmos_y + 0.37 + $w / 2.0}]
    set ends($name) [list [expr {$x + 0.46}] [expr {$x + $width - 0.46}] $middle]
    if {$left ne "ana"} {
        draw_via via2 [expr {$x + 0.46}] $middle
        line top $left m3 [expr {$x + 0.46}] $middle
    }
    if {$right ne "ana"} {
        draw_via via2 [expr {$x + $width - 0.46}] $middle
        line main $right m3 [expr {$x + $width - 0.46}] $middle
    }
    set gx [expr {$x + $width / 2.0}]
    set jog [expr {$x - 0.3}]
    paint_box m2 [expr {$gx - 0.1}] [expr {$pmos_y - 0.65}] [expr {$gx + 0.1}] [expr {$pmos_y + 0.2}]
    paint_box m2 [expr {$jog - 0.1}] [expr {$pmos_y - 0.65}] [expr {$gx + 0.1}] [expr {$pmos_y - 0.35}]
    line main $gate m2 $jog [expr {$pmos_y - 0.35}]
    set x [expr {$x + $width + 1.6}]
}
set pmos_end $x
lassign $ends(Mpa1) left_strip ana_left ana_y
lassign $ends(Mpa2) ana_right
paint_box m2 [expr {$ana_left - 0.1}] [expr {$ana_y - 0.15}] [expr {$ana_right + 0.1}] [expr {$ana_y + 0.15}]

# Tap the pMOS well along the top bus. The diffusion runs well past the
# contacts, because Magic spaces its contact cuts along the strip's length.
set well_left -1.5
paint_box nwell $well_left [expr {$pmos_y - 0.3}] [expr {$pmos_end + 0.5}] [expr {$ntap_y + 0.6}]
foreach {layer half end} {nsd 0.18 0.3 nsc 0.08 0.0 m1 0.15 0.15} {
    paint_box $layer [expr {-0.8 - $end}] [expr {$ntap_y - $half}] [expr {$pmos_end - 0.2 + $end}] [expr {$ntap_y + $half}]
}
foreach x [list -0.8 [expr {$pmos_end - 0.2}]] {
    via_stack $x $ntap_y 1 4
    dict lappend taps top,vdd $x
}

# Join the top bus to the main bus beyond the pMOS row
set x [expr {$pmos_end + 1.0}]
foreach net {vdd ib} {
    line main $net m3 $x [dict get $rail_y top,$net]
    draw_via via3 $x [dict get $rail_y top,$net]
    dict lappend taps top,$net $x
    set x [expr {$x + 1.0}]
}

# Place the nMOS row, tops aligned under the main bus
set nmos_start [expr {$x + 3.0}]
set x $nmos_start
foreach {name w l left right gate} $small_nmos {
    set width [expr {0.68 + $l}]
    set height [expr {$w + 0.55}]
    set y [expr {$nmos_top - $height}]
    place_device $name sg13_lv_nmos $x $y [list w $w l $l nf 1 guard 0 topc 1 botc 0 viagate 0]
    set middle [expr {$y + 0.31}]
    foreach sx [list [expr {$x + 0.15}] [expr {$x + $width - 0.15}]] bus {bottom main} net [list $left $right] {
        paint_box m2 [expr {$sx - 0.15}] [expr {$y + 0.01}] [expr {$sx + 0.15}] [expr {$y + 0.51}]
        draw_via via2 $sx $middle
        line $bus $net m3 $sx $middle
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
foreach net {vss ib vb} {
    line main $net m3 $x [dict get $rail_y bottom,$net]
    draw_via via3 $x [dict get $rail_y bottom,$net]
    dict lappend taps bottom,$net $x
    set x [expr {$x + 1.0}]
}
set right_edge $x

# Resistors hang under the pair row, their free ends on top. Each end rises
# to the main bus in a column that the pair's lines leave free.
proc free {x} {
    foreach column $::pair_columns {
        if {abs($x - $column) < 0.72} {
            return 0
        }
    }
    return 1
}
set res_top -3.0

# Load resistors interleaved, each side as two halves of 1 um in parallel
set x 1.0
set n 0
foreach net {out_p out_n out_n out_p} {
    while {![free [expr {$x + 0.5}]]} {
        set x [expr {$x + 0.1}]
    }
    set y [expr {$res_top - 7.9 - 0.86}]
    place_device Rd_[string index $net end]_$n rppd $x $y {w 1 l 7.9 guard 0 bar 0}
    draw_via via2 [expr {$x + 0.5}] [expr {$y + 7.9 + 0.67}]
    line main $net m3 [expr {$x + 0.5}] [expr {$y + 7.9 + 0.67}]
    lappend vss_drops [expr {$x + 0.5}] [expr {$y + 0.3}]
    set x [expr {$x + 2.4}]
    incr n
}

# Long bias resistors as serpentines of 96 um segments in series, joined
# alternately at the bottom and the top so both free ends are on top
set serpentines {
    Rb_p 32 ib g_p
    Rb_n 32 ib g_n
    Rd 6 en d
    Rda 6 en da
}
set segment 96.0
set step 1.3
set y [expr {$res_top - $segment - 0.86}]
foreach {name count first last} $serpentines {
    set span [expr {$step * ($count - 1)}]
    while {![free [expr {$x + 0.25}]] || ![free [expr {$x + $span + 0.25}]]} {
        set x [expr {$x + 0.1}]
    }
    for {set n 0} {$n < $count} {incr n} {
        set sx [expr {$x + $step * $n}]
        place_device ${name}_$n rppd $sx $y [list w 0.5 l $segment guard 0 bar 0]
        foreach head [list [expr {$y + 0.19}] [expr {$y + $segment + 0.67}]] {
            paint_box m2 [expr {$sx + 0.07}] [expr {$head - 0.25}] [expr {$sx + 0.43}] [expr {$head + 0.25}]
        }
        if {$n < $count - 1} {
            set head [expr {$n % 2 == 0 ? $y + 0.19 : $y + $segment + 0.67}]
            paint_box m1 [expr {$sx + 0.02}] [expr {$head - 0.145}] [expr {$sx + $step + 0.48}] [expr {$head + 0.145}]
        }
    }
    set top [expr {$y + $segment + 0.67}]
    foreach sx [list $x [expr {$x + $span}]] net [list $first $last] {
        draw_via via2 [expr {$sx + 0.25}] $top
        line main $net m3 [expr {$sx + 0.25}] $top
    }
    set x [expr {$x + $span + 3.0}]
}

# Tie the substrate around the resistors, take the loads' lower ends down to
# it and join it to the main bus's vss rail
set res_right $x
set res_bottom [expr {$y - 1.2}]
tie_ring 0.0 $res_bottom $res_right [expr {$res_top + 1.4}]
foreach {x y} $vss_drops {
    paint_box m1 [expr {$x - 0.2}] $res_bottom [expr {$x + 0.2}] $y
}
via_stack 0.0 [expr {$res_top + 1.4}] 1 3
line main vss m3 0.0 [expr {$res_top + 1.4}]

# Capacitors in a row over the pMOS row: the coupling pairs side by side,
# then the wake timing and the replica decoupling. Bottom plates drop on
# metal5 and top plates on TopMetal1 to their rails.
set caps {
    Cin_p_0 54.8 in_p g_p
    Cin_n_0 54.8 in_n g_n
    Cin_n_1 54.8 in_n g_n
    Cin_p_1 54.8 in_p g_p
    Cd 51.6 d vss
    Cda 25.8 da vss
    Cdec 25.8 ib vdd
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
foreach name {vdd vss en ib vb in_p in_n out_p out_n} {
    set xs [lsort -real [dict get $taps main,$name]]
    pin $name m4 [lindex $xs 0] [dict get $rail_y main,$name]
}

write_cell bb_amp
