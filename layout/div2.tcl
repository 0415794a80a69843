# div2 layout

source [file join [file dirname [file normalize [info script]]] common.tcl]
puts "layout: drawing div2 in $out"

cellname create div2
load div2

# List the transistors: type, total width, length, fingers, drain, gate, source
set devices {
    MEn n 0.5 0.13 1 enb en vss
    MEp p 1 0.13 1 enb en vdd
    M1 n 4 1 1 ib ib vts
    M3 n 1 0.13 1 ib enb vss
    M24 n 16 0.13 4 vts en vss
    M19 p 1 0.13 1 vct enb vdd
    M18 n 0.5 0.13 1 vcm enb vss
    M2 n 0.5 0.2 1 vcm vcm vx
    M4 n 48 1 12 ta ib vts
    M5 n 8 0.2 4 ap gp ta
    M6 n 8 0.2 4 da gn ta
    M7 p 8 0.15 4 da da vdd
    M8 p 8 0.15 4 ap da vdd
    M9 n 48 1 12 tb ib vts
    M10 n 8 0.2 4 an gn tb
    M11 n 8 0.2 4 db gp tb
    M12 p 8 0.15 4 db db vdd
    M13 p 8 0.15 4 an db vdd
    M20 p 0.5 0.13 1 da en vdd
    M21 p 0.5 0.13 1 db en vdd
    M22 p 0.5 0.13 1 ap en vdd
    M23 p 0.5 0.13 1 an vdd vdd
    M14 n 0.3 0.5 1 ap an vss
    M15 p 0.6 0.5 1 ap an vdd
    M16 n 0.3 0.5 1 an ap vss
    M17 p 0.6 0.5 1 an ap vdd
    MA1n n 2 0.13 2 ckx ap vss
    MA1p p 8 0.13 4 ckx ap vdd
    MA2n n 4 0.13 2 ck ckx vss
    MA2p p 8 0.13 2 ck ckx vdd
    MB1n n 2 0.13 2 ckbx an vss
    MB1p p 8 0.13 4 ckbx an vdd
    MB2n n 4 0.13 2 ckb ckbx vss
    MB2p p 8 0.13 2 ckb ckbx vdd
    MC1n n 4 0.13 1 ckbx ckx vss
    MC1p p 8 0.13 1 ckbx ckx vdd
    MC2n n 4 0.13 1 ckx ckbx vss
    MC2p p 8 0.13 1 ckx ckbx vdd
    MIpa p 9 0.18 2 MI_x sb vdd
    MIpc p 9 0.18 2 mb ckb MI_x
    MInc n 4.5 0.13 2 mb ck MI_y
    MIna n 4.5 0.13 2 MI_y sb vss
    MJn n 3 0.13 2 m mb vss
    MJp p 6 0.18 2 m mb vdd
    MKpa p 3 0.18 2 MK_x m vdd
    MKpc p 3 0.18 2 mb ck MK_x
    MKnc n 1.5 0.13 1 mb ckb MK_y
    MKna n 1.5 0.13 1 MK_y m vss
    MSpa p 9 0.18 2 MS_x m vdd
    MSpc p 9 0.18 2 sb ck MS_x
    MSnc n 4.5 0.13 2 sb ckb MS_y
    MSna n 4.5 0.13 2 MS_y m vss
    MTn n 3 0.13 2 s sb vss
    MTp p 6 0.18 2 s sb vdd
    MUpa p 3 0.18 2 MU_x s vdd
    MUpc p 3 0.18 2 sb ckb MU_x
    MUnc n 1.5 0.13 1 sb ck MU_y
    MUna n 1.5 0.13 1 MU_y s vss
    MVpa p 9 0.18 2 MV_x mb vdd
    MVpc p 9 0.18 2 dmb ck MV_x
    MVnc n 4.5 0.13 2 dmb ckb MV_y
    MVna n 4.5 0.13 2 MV_y mb vss
    MWpa p 9 0.18 2 MW_x s vdd
    MWpc p 9 0.18 2 ds ckb MW_x
    MWnc n 4.5 0.13 2 ds ck MW_y
    MWna n 4.5 0.13 2 MW_y s vss
    MP1n n 4 0.13 2 ipx m vsx
    MP1p p 6 0.18 2 ipx m vdd
    MP1f p 0.5 0.13 1 ipx en vdd
    MP2n n 6 0.13 4 i_p ipx vss
    MP2p p 12 0.18 4 i_p ipx vdd
    MN1n n 4 0.13 2 inx mb vsx
    MN1p p 6 0.18 2 inx mb vdd
    MN1f p 0.5 0.13 1 inx en vdd
    MN2n n 6 0.13 4 i_n inx vss
    MN2p p 12 0.18 4 i_n inx vdd
    MQ1n n 4 0.13 2 qpx s vsx
    MQ1p p 6 0.18 2 qpx s vdd
    MQ1f p 0.5 0.13 1 qpx en vdd
    MQ2n n 6 0.13 4 q_p qpx vss
    MQ2p p 12 0.18 4 q_p qpx vdd
    MR1n n 4 0.13 2 qnx sb vsx
    MR1p p 6 0.18 2 qnx sb vdd
    MR1f p 0.5 0.13 1 qnx en vdd
    MR2n n 6 0.13 4 q_n qnx vss
    MR2p p 12 0.18 4 q_n qnx vdd
    MXF n 24 0.13 8 vsx en vss
    MXI1n n 1 0.13 1 inx ipx vsx
    MXI1p p 2 0.13 1 inx ipx vdd
    MXI2n n 1 0.13 1 ipx inx vsx
    MXI2p p 2 0.13 1 ipx inx vdd
    MXQ1n n 1 0.13 1 qnx qpx vsx
    MXQ1p p 2 0.13 1 qnx qpx vdd
    MXQ2n n 1 0.13 1 qpx qnx vsx
    MXQ2p p 2 0.13 1 qpx qnx vdd
}

# List the rows from the top. Each row is a pMOS line under its vdd rail and
# an nMOS line over its vss rail, in columns of CMOS pairs packed outward from
# the centre line, the Q half the mirror image of the I half. Between the two
# lines runs a channel of metal3 tracks, listed from the bottom. Nets that
# share a track never overlap, and a dash leaves a track empty to keep two
# nets apart.
set rows {
    tail {
        {- M4} {- M1} {MEp M3}
    } {
        {- M9} {- M24} {- MEn}
    } {
        {ta tb} vts ib en enb
    }
    converter {
        {M15 M6} {M22 M5} {M8 M14} {M7 M18} {M20 -} {M19 -}
    } {
        {M17 M10} {M23 M11} {M13 M16} {M12 M2} {M21 -}
    } {
        {ta tb} {da db} gp en gn vdd ap vct an enb vcm vx
    }
    clock {
        {MA1p MA1n} {MA2p MA2n} {MC2p MC2n}
    } {
        {MB1p MB1n} {MB2p MB2n} {MC1p MC1n}
    } {
        {ck ckb} - ckbx - ckx - {ap an}
    }
    latch {
        {MIpa MIna} {MIpc MInc} {MJp MJn} {MKpa MKna} {MKpc MKnc}
    } {
        {MSpa MSna} {MSpc MSnc} {MTp MTn} {MUpa MUna} {MUpc MUnc}
    } {
        {MI_x MS_x} {MI_y MS_y} {MK_x MU_x} {MK_y MU_y} m s mb sb ck ckb
    }
    first {
        {MWpa MWna} {MWpc MWnc} {MP1p MP1n} {MP1f -} {MN1p MN1n} {MN1f -}
    } {
        {MVpa MVna} {MVpc MVnc} {MQ1p MQ1n} {MQ1f -} {MR1p MR1n} {MR1f -}
    } {
        {MW_x MV_x} {MW_y MV_y} {ds dmb} {m sb} s mb {ipx qpx} {inx qnx} vsx en ck ckb
    }
    output {
        {MXI2p MXI2n} {MXI1p MXI1n} {MN2p MN2n} {MP2p MP2n} {- MXF}
    } {
        {MXQ2p MXQ2n} {MXQ1p MXQ1n} {MR2p MR2n} {MQ2p MQ2n}
    } {
        {i_p i_n q_p q_n} {ipx qpx} {inx qnx} vsx en
    }
}

# Run the nets that join rows down the centre on metal4, the I half's left
# of the line and the Q half's right of it, and the supplies and bias nets
# down the outer edges. Nets that never meet in a row share a column, and
# the static enables sit between ck and ckb.
set spine {{ta m} {ap ipx} mb inx ck en {enb vsx} ckb qnx sb {an qpx} {tb s}}
set left_edge {vct vcm gp vdd vss}
set right_edge {vx vcm gn vdd vss}

set track_pitch 0.8
set spine_pitch 0.9
set column_gap 1.0
set spine_half [expr {$spine_pitch * [llength $spine] / 2.0 + 0.7}]

# Size a transistor from its type, finger width, length and fingers
proc finger_pitch {l} {
    return [expr {$l + 0.38}]
}
proc device_width {type l nf} {
    return [expr {$nf * [finger_pitch $l] + ($type eq "n" ? 0.30 : 0.92)}]
}
proc device_height {type wf} {
    return [expr {$wf + ($type eq "n" ? 0.55 : 0.68)}]
}

# Draw a via with rectangular pads, tall enough for the minimum metal area
proc tall_via {type x y} {
    lassign [dict get $::via_layers $type] below above
    foreach layer [list $below $above] {
        paint_box $layer [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    }
    paint_box $type [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Collect the terminals of each net: stubs by row, trunks and rail taps
set stubs [dict create]
proc add_stub {row net x kind y} {
    dict lappend ::stubs $row [list $net $x $kind $y]
}

set device_table [dict create]
foreach {name type w l nf drain gate source} $devices {
    dict set device_table $name [list $type $w $l $nf $drain $gate $source]
}

# Give each column the width of its wider device
set core_half 0.0
foreach {row left right tracks} $rows {
    foreach side {-1 1} columns [list $left $right] {
        set edge $spine_half
        foreach column $columns {
            set width 0.0
            foreach name $column {
                if {$name eq "-"} continue
                lassign [dict get $device_table $name] type w l nf
                set width [expr {max($width, [device_width $type $l $nf])}]
            }
            dict set placement $row $side $column $edge
            set edge [expr {$edge + $width + $column_gap}]
        }
        set core_half [expr {max($core_half, $edge - $column_gap)}]
    }
}

# Place the rows from the top down
set y_top 0.0
set row_y [dict create]
set rail_y [dict create vdd {} vss {}]
set count 0
foreach {row left right tracks} $rows {
    set height_p 0.0
    set height_n 0.0
    foreach column [concat $left $right] {
        lassign $column p n
        if {$p ne "-"} {
            lassign [dict get $device_table $p] type w l nf
            set height_p [expr {max($height_p, [device_height p [expr {double($w) / $nf}]])}]
        }
        if {$n ne "-"} {
            lassign [dict get $device_table $n] type w l nf
            set height_n [expr {max($height_n, [device_height n [expr {double($w) / $nf}]])}]
        }
    }
    set vdd_y [expr {$y_top - 0.35}]
    set p_top [expr {$y_top - 0.9}]
    set p_bottom [expr {$p_top - $height_p}]
    set first_track [expr {$p_bottom - 0.6 - $track_pitch * ([llength $tracks] - 1)}]
    set n_top [expr {$first_track - 0.6}]
    set n_bottom [expr {$n_top - $height_n}]
    set vss_y [expr {$n_bottom - 0.6}]
    dict set row_y $row [list $vdd_y $first_track $vss_y]
    dict lappend rail_y vdd $vdd_y
    dict lappend rail_y vss $vss_y

    # Draw the rails with their substrate and well ties
    set reach [expr {$core_half + 1.2 + 0.8 * [llength $left_edge]}]
    paint_box m1 -$reach [expr {$vdd_y - 0.25}] $reach [expr {$vdd_y + 0.25}]
    paint_box m1 -$reach [expr {$vss_y - 0.25}] $reach [expr {$vss_y + 0.25}]
    set tie [expr {$core_half + 0.3}]
    paint_box nwell [expr {-$tie - 0.4}] [expr {$p_bottom - 0.1}] [expr {$tie + 0.4}] [expr {$y_top + 0.1}]
    paint_box nsd -$tie [expr {$vdd_y - 0.18}] $tie [expr {$vdd_y + 0.18}]
    paint_box nsc -$tie [expr {$vdd_y - 0.08}] $tie [expr {$vdd_y + 0.08}]
    paint_box psd -$tie [expr {$vss_y - 0.18}] $tie [expr {$vss_y + 0.18}]
    paint_box psc -$tie [expr {$vss_y - 0.08}] $tie [expr {$vss_y + 0.08}]

    # Place each device at the inner side of its column and against the
    # channel, with its gate taken out on the outer side, so that signal
    # stubs stay short and only the supply straps grow with the row height.
    # Strips alternate source and drain, mirrored in the right half.
    foreach side {-1 1} columns [list $left $right] {
        foreach column $columns {
            set edge [dict get $placement $row $side $column]
            foreach name $column {
                if {$name eq "-"} continue
                lassign [dict get $device_table $name] type w l nf drain gate source
                set wf [expr {double($w) / $nf}]
                set dw [device_width $type $l $nf]
                set x0 [expr {$side > 0 ? $edge : -$edge - $dw}]
                if {$type eq "n"} {
                    set y0 [expr {$n_top - [device_height n $wf]}]
                    set params [list w $wf l $l nf $nf guard 0 conn_gates 1 topc 1 botc 0 viagate 0 viadrn 0 viasrc 0]
                    place_device $name sg13_lv_nmos $x0 $y0 $params
                    set first [expr {$x0 + 0.15}]
                    set bar [expr {$y0 + $wf + 0.40}]
                } else {
                    set y0 $p_bottom
                    set params [list w $wf l $l nf $nf guard 0 conn_gates 1 topc 0 botc 1 viagate 0 viadrn 0 viasrc 0]
                    place_device $name sg13_lv_pmos $x0 $y0 $params
                    set first [expr {$x0 + 0.46}]
                    set bar [expr {$y0 + 0.15}]
                }
                incr count
                set pitch [finger_pitch $l]
                for {set k 0} {$k <= $nf} {incr k} {
                    set xs [expr {$first + $k * $pitch}]
                    set order [expr {$side > 0 ? $nf - $k : $k}]
                    set net [expr {$order % 2 == 0 ? $source : $drain}]
                    if {$type eq "p" && $net eq "vdd"} {
                        paint_box m1 [expr {$xs - 0.13}] [expr {$y0 + $wf}] [expr {$xs + 0.13}] $vdd_y
                    } elseif {$type eq "n" && $net eq "vss"} {
                        paint_box m1 [expr {$xs - 0.13}] $vss_y [expr {$xs + 0.13}] [expr {$y0 + 0.4}]
                    } elseif {$type eq "p"} {
                        draw_via via1 $xs [expr {$y0 + 0.6}] 0.26
                        add_stub $row $net $xs p [expr {$y0 + 0.6}]
                    } else {
                        paint_box m1 [expr {$xs - 0.13}] $y0 [expr {$xs + 0.13}] [expr {$y0 + 0.4}]
                        draw_via via1 $xs [expr {$y0 + 0.2}] 0.26
                        tall_via via2 $xs [expr {$y0 + 0.2}]
                        tall_via via3 $xs [expr {$y0 + 0.2}]
                        add_stub $row $net $xs n [expr {$y0 + 0.2}]
                    }
                }
                set xg [expr {$side > 0 ? $x0 + $dw + 0.45 : $x0 - 0.45}]
                paint_box m1 [expr {min($xg, $x0 + $dw / 2)}] [expr {$bar - 0.1}] [expr {max($xg, $x0 + $dw / 2)}] [expr {$bar + 0.1}]
                draw_via via1 $xg $bar 0.3
                if {$type eq "n"} {
                    tall_via via2 $xg $bar
                    tall_via via3 $xg $bar
                }
                add_stub $row $gate $xg $type $bar
            }
        }
    }
    set y_top [expr {$vss_y - 1.6}]
}
puts "layout: placed $count transistors, core half width $core_half"

# Give each trunk its x
set trunks [dict create]
set i 0
foreach column $spine {
    foreach net $column {
        dict lappend trunks $net [expr {$spine_pitch * ($i - ([llength $spine] - 1) / 2.0)}]
    }
    incr i
}
foreach side {-1 1} names [list $left_edge $right_edge] {
    set i 0
    foreach net $names {
        dict lappend trunks $net [expr {$side * ($core_half + 1.2 + 0.8 * $i)}]
        incr i
    }
}

# Draw the tracks with their stubs: pMOS stubs come down on metal2, nMOS
# stubs go up on metal4, so the two never meet
set trunk_span [dict create]
foreach {row left right tracks} $rows {
    lassign [dict get $row_y $row] vdd_y first_track vss_y
    foreach stub [dict get $stubs $row] {
        if {[lindex $stub 0] ni [concat {*}$tracks]} {
            error "net [lindex $stub 0] has no track in row $row"
        }
    }
    set index 0
    foreach group $tracks {
        set y [expr {$first_track + $track_pitch * $index}]
        foreach net $group {
            if {$net eq "-"} continue
            set xs {}
            foreach stub [dict get $stubs $row] {
                lassign $stub name x kind y_from
                if {$name ne $net} continue
                lappend xs $x
                if {$kind eq "p"} {
                    paint_box m2 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y_from + 0.15}]
                    draw_via via2 $x $y 0.26
                } else {
                    paint_box m4 [expr {$x - 0.13}] $y_from [expr {$x + 0.13}] [expr {$y + 0.15}]
                    draw_via via3 $x $y 0.26
                }
            }
            if {[dict exists $trunks $net]} {
                foreach x [dict get $trunks $net] {
                    lappend xs $x
                    draw_via via3 $x $y 0.3
                    dict lappend trunk_span $net $y
                }
            }
            if {[llength $xs] == 0} {
                error "net $net has no terminal in row $row"
            }
            set xs [lsort -real $xs]
            paint_box m3 [expr {[lindex $xs 0] - 0.15}] [expr {$y - 0.15}] [expr {[lindex $xs end] + 0.15}] [expr {$y + 0.15}]
            dict set track_at $row $net [list $y [lindex $xs 0] [lindex $xs end]]
        }
        incr index
    }
}

# Tie every rail to its trunks
foreach net {vdd vss} {
    foreach y [dict get $rail_y $net] {
        foreach x [dict get $trunks $net] {
            via_stack $x $y 1 4
            dict lappend trunk_span $net $y
        }
    }
}

# Place the clock coupling capacitors above the top row, over the outer
# edges, and the bias resistors down the outer edges. A resistor end rises
# to metal5 and runs across to its trunk.
set resistor {w 0.5 guard 0 bar 0}
set cap_y [expr {[lindex [dict get $row_y [lindex $rows 0]] 0] + 1.5}]
set r3_x [expr {$core_half + 7.5}]
set r2_x [expr {$core_half + 6.0}]
set cap_x [expr {$r3_x + 0.6}]
place_device C1 cap_cmim [expr {-$cap_x}] $cap_y {w 12 l 12}
place_device C2 cap_cmim [expr {$cap_x - 13.2}] $cap_y {w 12 l 12}
set r3_top [expr {$cap_y + 0.3}]
set r3_bottom [expr {$r3_top - 97.48}]
set r2_top [expr {[lindex [dict get $row_y converter] 1] - 1.0}]
foreach {name x length top_net bottom_net} [list \
    R3 -$r3_x 97 gp vcm \
    R4 $r3_x 97 gn vcm \
    R2 -$r2_x 42 vct vcm \
    R5 $r2_x 21 vx vss \
] {
    set top [expr {[string match R\[34\] $name] ? $r3_top : $r2_top}]
    set bottom [expr {$top - $length - 0.48}]
    place_device $name rppd [expr {$x - 0.25}] [expr {$bottom - 0.19}] [concat $resistor l $length]
    foreach y [list $top $bottom] net [list $top_net $bottom_net] {
        via_stack $x $y 2 5
        if {$net in {gp gn}} {
            set trunk_x [dict get $trunks $net]
        } else {
            foreach trunk_x [dict get $trunks $net] {
                if {$trunk_x * $x > 0} break
            }
            paint_box m5 [expr {min($x, $trunk_x) - 0.2}] [expr {$y - 0.2}] [expr {max($x, $trunk_x) + 0.2}] [expr {$y + 0.2}]
        }
        draw_via via4 $trunk_x $y 0.4
        dict lappend trunk_span $net $y
    }
}

# Draw the trunks over their spans, those at the edges as wide as their via
# pads so that no notch forms between two pads
dict for {net xs} $trunks {
    set ys [lsort -real [dict get $trunk_span $net]]
    set half [expr {$net in [concat {*}$spine] ? 0.13 : 0.2}]
    foreach x $xs {
        paint_box m4 [expr {$x - $half}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + $half}] [expr {[lindex $ys end] + 0.2}]
    }
}

# Label the ports in the schematic's order
lassign [dict get $row_y [lindex $rows 0]] vdd_top
lassign [dict get $row_y output] - - vss_bottom
set en_x [dict get $trunks en]
set ib_track [dict get $track_at tail ib]
set pins [list \
    vdd m1 0.0 $vdd_top \
    vss m1 0.0 $vss_bottom \
    en m4 $en_x [lindex [dict get $track_at tail en] 0] \
    ib m3 [expr {([lindex $ib_track 1] + [lindex $ib_track 2]) / 2}] [lindex $ib_track 0] \
    clk_p m6 [expr {-$cap_x + 6.6}] [expr {$cap_y + 6.6}] \
    clk_n m6 [expr {$cap_x - 6.6}] [expr {$cap_y + 6.6}] \
]
foreach net {i_p i_n q_p q_n} {
    lassign [dict get $track_at output $net] y x1 x2
    lappend pins $net m3 [expr {($x1 + $x2) / 2}] $y
}
foreach {name layer x y} $pins {
    pin $name $layer $x $y
}

write_cell div2
