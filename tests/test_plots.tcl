#!/usr/bin/env tclsh
# Tests of the datasheet plots

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. doc plots.tcl]
set cases [file join $here cases]

puts "test_plots: inputs of each plot"
harness::check "S11 table in GHz and dB" {
    set points [plots::read_s11 [file join $cases plots_s11_band.dat]]
    if {[llength $points] != 5} {
        error "[llength $points] points read"
    }
    harness::close_to [lindex $points 2 0] 2.44 1e-12 "third frequency"
    harness::close_to [lindex $points 2 1] -11.0 1e-12 "third S11"
}
harness::check "noise terms from the post output" {
    set figures [plots::read_nf_terms [file join $cases plots_nf_post.txt]]
    harness::close_to [dict get $figures nf_db] 4.67693 0 nf_db
    harness::close_to [dict get $figures nf_lna_db] 2.53329 0 nf_lna_db
    harness::close_to [dict get $figures term_if] 0.822166 0 term_if
    harness::close_to [dict get $figures term_bb] 0.321449 0 term_bb
}
harness::check "two-tone sweep and fit" {
    set sweep [plots::read_iip3_sweep [file join $cases iip3_sweep_example iip3_sweep.txt]]
    if {[llength $sweep] != 5 || [lindex $sweep 0] ne {-50 -20.0 -95.0}} {
        error "sweep read as '$sweep'"
    }
    set fit [plots::read_iip3_fit [file join $cases iip3_sweep_example iip3_fit.txt]]
    harness::close_to [dict get $fit iip3_dbm] -12.5 0 iip3_dbm
    harness::close_to [dict get $fit gain_db] 30.0 0 gain_db
}
harness::check "limits and corners of the rows" {
    set limits [plots::read_limits [file join $cases plots_limits.toml]]
    if {[dict get $limits corners] ne {tt ss_cold ss_hot ff_cold}} {
        error "corners are '[dict get $limits corners]'"
    }
    lassign [plots::row $limits s11 max] limit corners
    harness::close_to $limit -7 0 "s11 limit"
    if {$corners ne {tt ss_cold ss_hot ff_cold}} {
        error "s11 corners are '$corners'"
    }
    lassign [plots::row $limits iq_phase max] limit corners
    harness::close_to $limit 3 0 "iq_phase limit"
    if {$corners ne {ss_cold ss_hot}} {
        error "iq_phase corners are '$corners'"
    }
    harness::close_to [lindex [plots::row $limits iip3 min] 0] -20 0 "iip3 limit"
}
harness::check "netlists named for the caption" {
    set paths [glob [file join $cases iq_run_alike spec iq * cells.spice]]
    set text [plots::netlists $paths]
    if {$text ne "lna_mixer extracted, the other blocks schematic"} {
        error "netlists are '$text'"
    }
}
harness::check "a caption quote keeps an apostrophe" {
    if {[plots::quote "CI of Ann's branch"] ne "'CI of Ann''s branch'"} {
        error "quoted as [plots::quote "CI of Ann's branch"]"
    }
}

puts "test_plots: plot scripts from run folders"
harness::check "S11 script holds the table, the band, the limit and the caption" {
    set limits [dict create corners {tt} rows {s11 {max -7}}]
    set script [join [plots::s11 [file join $cases plots_run] $limits "CI of abc1234" s11.png] \n]
    foreach text {"2.44 -1.1000000000e+01" "rect from 2.40, graph 0 to 2.48" "limit -7 dB" "make plots, CI of abc1234" "Receiver, every block schematic"} {
        if {[string first $text $script] < 0} {
            error "the script lacks '$text'"
        }
    }
}
harness::check "I/Q script holds every sample of both corners" {
    set limits [dict create corners {tt ss_cold ss_hot} rows {iq_phase {max 3 corners {ss_cold ss_hot}} iq_gain {max 0.5}}]
    set script [join [plots::iq_phase [file join $cases plots_iq_run] $limits "CI of abc1234" iq_phase.png] \n]
    foreach text {"\$iq_ss_cold << EOD\n0.6 0.2\n0.8 0.6\nEOD" "\$iq_ss_hot << EOD\n3.2 0.1\n2.4 0.2\nEOD" "2 mismatch samples at each corner" "lna_mixer extracted, the other blocks schematic"} {
        if {[string first $text $script] < 0} {
            error "the script lacks '$text'"
        }
    }
}
harness::check "an I/Q run without a corner of the row fails" {
    set limits [dict create corners {tt} rows {iq_phase {max 3 corners {ss_cold ff_hot}} iq_gain {max 0.5}}]
    harness::raises "*holds no I/Q sample at ff_hot*" {
        plots::iq_phase [file join $cases plots_iq_run] $limits "CI of abc1234" iq_phase.png
    }
}

puts "test_plots: missing inputs"
harness::check "a missing S11 table fails" {
    harness::raises "*absent.dat is missing*" {plots::read_s11 [file join $cases absent.dat]}
}
harness::check "a missing post output fails" {
    harness::raises "*absent.txt is missing*" {plots::read_nf_terms [file join $cases absent.txt]}
}
harness::check "a missing fit fails" {
    harness::raises "*absent.txt is missing*" {plots::read_iip3_fit [file join $cases absent.txt]}
}
harness::check "a missing corner stops the plot before it is drawn" {
    set limits [dict create corners {tt ss_cold} rows {s11 {max -7}}]
    harness::raises "*spec/s11/ss_cold is missing*" {
        plots::s11 [file join $cases plots_run] $limits "test run" [file join $cases absent.png]
    }
    if {[file exists [file join $cases absent.png]]} {
        error "a plot was drawn"
    }
}
harness::check "a fit without its gain fails" {
    harness::raises "*gives no gain_db*" {plots::read_iip3_fit [file join $cases plots_iip3_fit_no_gain.txt]}
}
harness::check "a row without the bound fails" {
    set limits [plots::read_limits [file join $cases plots_limits.toml]]
    harness::raises "*give no min for s11*" {plots::row $limits s11 min}
}

puts "test_plots: garbled inputs"
harness::check "a garbled S11 line fails" {
    harness::raises "*line 4 cannot be read*" {plots::read_s11 [file join $cases plots_s11_garbled.dat]}
}
harness::check "an S11 table short of the band fails" {
    harness::raises "*does not cover 2.40 to 2.48 GHz*" {plots::read_s11 [file join $cases plots_s11_narrow.dat]}
}
harness::check "a table of another form fails" {
    harness::raises "*has the header*" {plots::read_s11 [file join $cases garbled.dat]}
    harness::raises "*has the header*" {plots::read_iip3_sweep [file join $cases plots_s11_band.dat]}
}
harness::check "a garbled noise term fails" {
    harness::raises "*gives term_if as '0.82.2166'*" {plots::read_nf_terms [file join $cases plots_nf_garbled.txt]}
}
harness::check "an estimate that its terms do not add up to fails" {
    harness::raises "*gives nf_db 99*" {plots::read_nf_terms [file join $cases plots_nf_gated.txt]}
}
harness::check "a short sweep row fails" {
    harness::raises "*line 3 cannot be read*" {plots::read_iip3_sweep [file join $cases plots_iip3_garbled.txt]}
}
harness::check "a garbled fit line fails" {
    harness::raises "*line 2 cannot be read*" {plots::read_iip3_fit [file join $cases plots_iip3_fit_garbled.txt]}
}

exit [harness::summary test_plots]
