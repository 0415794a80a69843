#!/usr/bin/env tclsh
# Tests of the noise figure estimate

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches noise.tcl]
set cases [file join $here cases]

set ports {rport_*}
set front {n.xrx.xlm.xm1.*}
set lna [noise::read_report [file join $cases noise_lna.txt]]
set if_report [noise::read_report [file join $cases noise_if.txt]]
set bb_hi [noise::read_report [file join $cases noise_bb_hi.txt]]
set bb_lo [noise::read_report [file join $cases noise_bb_lo.txt]]

puts "test_noise: arithmetic on synthetic reports"
harness::check "three terms of a known receiver" {
    set result [noise::estimate $lna $if_report [list $bb_hi] 10.0 {20.0} 100.0 290.0 $ports $front]
    harness::near [dict get $result f_lna] 1.5 0.002 f_lna
    harness::near [dict get $result term_if] 0.5 0.002 term_if
    harness::near [dict get $result term_bb] 0.2 0.002 term_bb
    harness::close_to [dict get $result nf_db] [expr {10*log10(2.2)}] 0.01 nf_db
}
harness::check "a device's own parts are not counted twice" {
    set totals [noise::device_totals $lna]
    if {[dict exists $totals n.xrx.xlm.xm1.nsg13_lv_nmos_idid]} {
        error "a part was taken as a device"
    }
}
harness::check "a halved IF gain quadruples the IF term" {
    set result [noise::estimate $lna $if_report [list $bb_hi] 5.0 {20.0} 100.0 290.0 $ports $front]
    harness::near [dict get $result term_if] 2.0 0.002 term_if
}
harness::check "the worse baseband output is taken in both orders" {
    set result [noise::estimate $lna $if_report [list $bb_hi $bb_lo] 10.0 {20.0 20.0} 100.0 290.0 $ports $front]
    harness::near [dict get $result term_bb] 0.2 0.002 "I worse"
    set result [noise::estimate $lna $if_report [list $bb_lo $bb_hi] 10.0 {20.0 20.0} 100.0 290.0 $ports $front]
    harness::near [dict get $result term_bb] 0.2 0.002 "Q worse"
}
harness::check "the source density follows T0, not the circuit" {
    set result [noise::estimate $lna $if_report [list $bb_hi] 10.0 {20.0} 100.0 358.15 $ports $front]
    harness::near [dict get $result term_if] [expr {0.5 * 290.0 / 358.15}] 0.002 term_if
}

harness::check "a divider not at rest gives a failing figure" {
    harness::close_to [noise::gated 4.2 1] 4.2 0 "at rest"
    harness::close_to [noise::gated 4.2 0] 99.0 0 "not at rest"
}

puts "test_noise: broken inputs"
harness::check "a missing report fails" {
    harness::raises "*no report*" {noise::read_report [file join $cases absent.txt]}
}
harness::check "a garbled report fails" {
    harness::raises "*not 'name = number'*" {noise::read_report [file join $cases noise_garbled.txt]}
}
harness::check "totals that miss the spectrum fail" {
    harness::raises "*against a spectrum*" {noise::device_totals [noise::read_report [file join $cases noise_bad_sum.txt]]}
}
harness::check "no port resistor fails" {
    harness::raises "*no port resistor*" {
        noise::estimate $lna $if_report [list $bb_hi] 10.0 {20.0} 100.0 290.0 {rsource_*} $front
    }
}
harness::check "a front-end pattern that matches no device fails" {
    harness::raises "*front-end pattern 'n.xrx.xlm.xm9.*'*" {
        noise::estimate $lna $if_report [list $bb_hi] 10.0 {20.0} 100.0 290.0 $ports [list $front n.xrx.xlm.xm9.*]
    }
}
harness::check "a zero or missing gain fails" {
    harness::raises "*positive*" {noise::estimate $lna $if_report [list $bb_hi] 0.0 {20.0} 100.0 290.0 $ports $front}
    harness::raises "*needs its gain*" {noise::estimate $lna $if_report [list $bb_hi] 10.0 {} 100.0 290.0 $ports $front}
}

puts "test_noise: ngspice resistor network at two temperatures"
if {[auto_execok ngspice] eq ""} {
    harness::check "ngspice is installed" {error "ngspice not found"}
} else {
    foreach celsius {85 -20} {
        harness::check "divider at $celsius C reads its known F" {
            set folder [file join [pwd] build tests nf_divider_$celsius]
            file delete -force $folder
            file mkdir $folder
            set deck [file join $folder deck.sp]
            set channel [open [file join $cases nf_divider.sp] r]
            set text [read $channel]
            close $channel
            set channel [open $deck w]
            puts $channel [string map [list ".options sparse" ".options sparse\n.temp $celsius"] $text]
            close $channel
            set previous [pwd]
            cd $folder
            set failed [catch {exec ngspice -b deck.sp > run.log 2>@1} message]
            cd $previous
            if {$failed} {
                error "ngspice failed: $message"
            }
            set totals [noise::device_totals [noise::read_report [file join $folder nf_divider.txt]]]
            lassign [noise::group_power $totals {rport}] port_power count
            lassign [noise::group_power $totals {rport rload rbias rterm}] all_power count
            set kelvin [expr {$celsius + 273.15}]
            harness::near [expr {$all_power / $port_power}] [expr {1.0 + (50.0/50.0 + 50.0/50e3) * $kelvin / 290.0}] 0.005 F
        }
    }
}

puts "test_noise: front-end devices chosen by their nets"
set front_nets {rf_p rf_n g_p g_n s_p s_n t_p t_n t_c ib rep_d r_rep}
set side_nets {lo_gp lo_gn lo_p lo_n if_p if_n}
harness::check "schematic: front devices in, quad, LO bias and IF capacitor out" {
    set found [lsort [noise::front_instances [file join $cases front_schematic.spice] lna_mixer $front_nets $side_nets]]
    if {$found ne [lsort {xc1 xr1 xm1 xm8 xc4 xr9}]} {
        error "found $found"
    }
}
harness::check "extracted: renamed devices chosen the same way, wire capacitors left out" {
    set found [lsort [noise::front_instances [file join $cases front_extracted.spice] lna_mixer $front_nets $side_nets]]
    if {$found ne {x0 x2}} {
        error "found $found"
    }
}
harness::check "a netlist without the cell fails" {
    harness::raises "*no subcircuit lna_mixer*" {
        noise::front_instances [file join $cases front_no_lna.spice] lna_mixer $front_nets $side_nets
    }
}
harness::check "a missing netlist fails" {
    harness::raises "*no netlist*" {
        noise::front_instances [file join $cases absent.spice] lna_mixer $front_nets $side_nets
    }
}
harness::check "an instance without terminals fails" {
    harness::raises "*without terminals*" {
        noise::front_instances [file join $cases front_garbled.spice] lna_mixer $front_nets $side_nets
    }
}

exit [harness::summary test_noise]
