#!/usr/bin/env tclsh
# Tests of the Fourier projection and the baseband figures

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches baseband.tcl]
set cases [file join $here cases]

set pi [expr {acos(-1.0)}]

# Build an uneven time grid, as a variable-step transient gives
proc uneven_grid {start stop count} {
    set times {}
    set t $start
    set step [expr {($stop - $start) / $count}]
    set k 0
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t + $step * (0.4 + 1.2 * (($k * 7919) % 97) / 97.0)}]
        incr k
    }
    lappend times $stop
    return $times
}

# Build a tone with interferers at the LO, IF and RF products
proc tone {times amplitude phase_deg frequency} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach t $times {
        lappend values [expr {$amplitude * cos(2*$pi*$frequency*$t + $phase_deg*$pi/180.0)
            + 0.3 * cos(2*$pi*800e6*$t + 0.4)
            + 0.2 * cos(2*$pi*1.6e9*$t)
            + 0.1 * sin(2*$pi*808e6*$t)
            + 0.05}]
    }
    return $values
}

puts "test_fourier: projection of known tones"
set times [uneven_grid 0 250e-9 20000]

harness::check "amplitude and phase within 1 percent" {
    lassign [fourier::project $times [tone $times 0.37 35.0 8e6] 8e6 0 125e-9] amplitude phase
    harness::near $amplitude 0.37 0.01 amplitude
    harness::close_to $phase 35.0 0.5 phase
}

harness::check "a doubled amplitude reads double" {
    lassign [fourier::project $times [tone $times 0.74 35.0 8e6] 8e6 0 125e-9] amplitude phase
    harness::near $amplitude 0.74 0.01 amplitude
}

harness::check "a sine reads -90 degrees and its negative +90" {
    set sine {}
    set negative {}
    foreach t $times {
        lappend sine [expr {sin(2*$pi*8e6*$t)}]
        lappend negative [expr {-sin(2*$pi*8e6*$t)}]
    }
    lassign [fourier::project $times $sine 8e6 0 125e-9] amplitude phase
    harness::close_to $phase -90.0 0.5 "phase of sine"
    lassign [fourier::project $times $negative 8e6 0 125e-9] amplitude phase
    harness::close_to $phase 90.0 0.5 "phase of negated sine"
}

harness::check "a window offset from zero keeps the phase" {
    lassign [fourier::project $times [tone $times 0.2 -60.0 8e6] 8e6 20e-9 145e-9] amplitude phase
    harness::near $amplitude 0.2 0.01 amplitude
    harness::close_to $phase -60.0 0.5 phase
}

harness::check "a window of a broken number of periods fails" {
    harness::raises "*whole number of periods*" {
        fourier::project $times [tone $times 0.2 0 8e6] 8e6 0 100e-9
    }
}

harness::check "a window outside the data fails" {
    harness::raises "*outside the data*" {
        fourier::project $times [tone $times 0.2 0 8e6] 8e6 200e-9 325e-9
    }
}

puts "test_fourier: projection with a drift fitted alongside"

# Build a tone riding on a drifting level, as a settling output gives
proc drifting {times amplitude phase_deg slope} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach t $times {
        lappend values [expr {$amplitude * cos(2*$pi*8e6*$t + $phase_deg*$pi/180.0)
            + 0.1 * cos(2*$pi*800e6*$t) - 0.0017 + $slope * $t}]
    }
    return $values
}

harness::check "a drift of 1 mV per 100 ns leaves the tone within 0.1 percent" {
    set values [drifting $times 1.2e-3 40.0 1e4]
    lassign [fourier::project_detrended $times $values 8e6 20e-9 145e-9] amplitude phase
    harness::near $amplitude 1.2e-3 0.001 amplitude
    harness::close_to $phase 40.0 0.1 phase
    lassign [fourier::project $times $values 8e6 20e-9 145e-9] plain
    if {abs($plain - 1.2e-3) < 0.05 * 1.2e-3} {
        error "the plain projection reads $plain, so the case does not test the drift"
    }
}

harness::check "a doubled tone on the same drift reads double" {
    lassign [fourier::project_detrended $times [drifting $times 2.4e-3 40.0 1e4] 8e6 20e-9 145e-9] amplitude
    harness::near $amplitude 2.4e-3 0.001 amplitude
}

harness::check "a drift of either sign gives the same tone" {
    lassign [fourier::project_detrended $times [drifting $times 1.2e-3 -120.0 -1e4] 8e6 0 125e-9] amplitude phase
    harness::near $amplitude 1.2e-3 0.001 amplitude
    harness::close_to $phase -120.0 0.1 phase
}

harness::check "a sine reads -90 degrees and its negative +90 with the fit" {
    set sine {}
    set negative {}
    foreach t $times {
        lappend sine [expr {sin(2*$pi*8e6*$t)}]
        lappend negative [expr {-sin(2*$pi*8e6*$t)}]
    }
    lassign [fourier::project_detrended $times $sine 8e6 0 125e-9] amplitude phase
    harness::close_to $phase -90.0 0.1 "phase of sine"
    lassign [fourier::project_detrended $times $negative 8e6 0 125e-9] amplitude phase
    harness::close_to $phase 90.0 0.1 "phase of negated sine"
}

harness::check "the fit refuses a broken window and one outside the data" {
    harness::raises "*whole number of periods*" {
        fourier::project_detrended $times [drifting $times 1e-3 0 0] 8e6 0 100e-9
    }
    harness::raises "*outside the data*" {
        fourier::project_detrended $times [drifting $times 1e-3 0 0] 8e6 200e-9 325e-9
    }
}

harness::check "the fit refuses a window with too few samples" {
    harness::raises "*too few samples*" {
        fourier::project_detrended {0 125e-9} {0.0 0.0} 8e6 0 125e-9
    }
}

puts "test_fourier: worst-of picks"
harness::check "worst_min in both orders" {
    harness::close_to [fourier::worst_min {24.5 26.0}] 24.5 0 "first lower"
    harness::close_to [fourier::worst_min {26.0 24.5}] 24.5 0 "second lower"
}
harness::check "worst_max in both orders" {
    harness::close_to [fourier::worst_max {1.5 2.5}] 2.5 0 "second higher"
    harness::close_to [fourier::worst_max {2.5 1.5}] 2.5 0 "first higher"
}
harness::check "worst of nothing or of text fails" {
    harness::raises "*nothing*" {fourier::worst_min {}}
    harness::raises "*not a number*" {fourier::worst_min {1.0 abc}}
}
harness::check "phase difference wraps" {
    harness::close_to [fourier::phase_diff 170 -100] -90 1e-9 "170 - (-100)"
    harness::close_to [fourier::phase_diff -100 170] 90 1e-9 "-100 - 170"
}

puts "test_fourier: baseband figures of a synthetic receiver"

# Build a two-window record with known gains, image leak and I/Q error
proc receiver_table {times amp_i amp_q spacing image_i image_q} {
    set pi [expr {acos(-1.0)}]
    set out_i {}
    set out_q {}
    foreach t $times {
        set w [expr {2*$pi*8e6*$t}]
        if {$t < 280e-9} {
            lappend out_i [expr {$amp_i * cos($w + 0.3) + 0.01 * cos(2*$pi*1.6e9*$t)}]
            lappend out_q [expr {$amp_q * cos($w + 0.3 - $spacing*$pi/180.0)}]
        } else {
            lappend out_i [expr {$image_i * cos($w + 1.0) + 0.01 * cos(2*$pi*800e6*$t)}]
            lappend out_q [expr {$image_q * cos($w - 0.7)}]
        }
    }
    return [dict create time $times out_i $out_i out_q $out_q]
}
set windows [baseband::read_windows [file join $cases windows.win]]
set long_times [uneven_grid 0 415e-9 40000]

harness::check "conversion gain of a 24 dB receiver" {
    set table [receiver_table $long_times 0.022426 0.0224 90.0 0.0005 0.0004]
    set figures [baseband::analyse $table $windows]
    harness::close_to [dict get $figures cg_db] 23.99 0.05 cg_db
    harness::close_to [dict get $figures phase_err_deg] 0.0 0.05 phase_err_deg
}

harness::check "I/Q phase and gain errors, Q leading and lagging" {
    set figures [baseband::analyse [receiver_table $long_times 0.02 0.018 93.0 0.0005 0.0004] $windows]
    harness::close_to [dict get $figures phase_err_deg] 3.0 0.05 "phase error, Q lagging"
    harness::close_to [dict get $figures gain_err_db] 0.9151 0.01 "gain error, I larger"
    set figures [baseband::analyse [receiver_table $long_times 0.018 0.02 -87.0 0.0005 0.0004] $windows]
    harness::close_to [dict get $figures phase_err_deg] 3.0 0.05 "phase error, Q leading"
    harness::close_to [dict get $figures gain_err_db] 0.9151 0.01 "gain error, Q larger"
}

harness::check "image rejection takes the worse side in both orders" {
    set figures [baseband::analyse [receiver_table $long_times 0.02 0.02 90.0 0.0008 0.0004] $windows]
    harness::close_to [dict get $figures irr_db] 27.959 0.05 "I worse"
    set figures [baseband::analyse [receiver_table $long_times 0.02 0.02 90.0 0.0004 0.0008] $windows]
    harness::close_to [dict get $figures irr_db] 27.959 0.05 "Q worse"
}

harness::check "image gain of a run with the image tone alone" {
    set image_windows [dict create image {290e-9 415e-9} v_avail 1.414e-3 f_bb 8e6]
    set table [receiver_table $long_times 0.0 0.0 90.0 1.414e-3 0.707e-3]
    set figures [baseband::image_gains $table $image_windows]
    harness::close_to [dict get $figures image_i_db] 0.0 0.02 "I at the available voltage"
    harness::close_to [dict get $figures image_q_db] -6.02 0.02 "Q at half of it"
    harness::raises "*no 'image'*" {baseband::image_gains $table [dict remove $image_windows image]}
}

puts "test_fourier: missing and garbled inputs"
harness::check "a missing data file fails" {
    harness::raises "*no data file*" {fourier::read_table [file join $cases absent.dat]}
}
harness::check "a non-numeric field fails" {
    harness::raises "*non-numeric*" {fourier::read_table [file join $cases garbled.dat]}
}
harness::check "a short row fails" {
    harness::raises "*fields*" {fourier::read_table [file join $cases short_row.dat]}
}
harness::check "a table without a header fails" {
    harness::raises "*no time column*" {fourier::read_table [file join $cases no_header.dat]}
}
harness::check "a missing output column fails" {
    set table [dict create time {0 5e-7} out_i {0 0}]
    harness::raises "*no column 'out_q'*" {baseband::analyse $table $windows}
}
harness::check "a window file without the available voltage fails" {
    harness::raises "*v_avail*" {baseband::read_windows [file join $cases windows_no_vavail.win]}
}
harness::check "a garbled window file fails" {
    harness::raises "*not a key and numbers*" {baseband::read_windows [file join $cases windows_garbled.win]}
}

puts "test_fourier: several tones with a bowed drift"

# Strong tone, a weak product 60 dB down, a ramp and an offset
proc tones_with_ramp {times} {
    set pi [expr {acos(-1.0)}]
    set values {}
    foreach t $times {
        lappend values [expr {cos(2*$pi*8e6*$t) + 1e-3 * cos(2*$pi*16e6*$t + 30.0*$pi/180.0)
            + 0.5 * sin(2*$pi*24e6*$t) + 0.2 + 0.05 * $t / 125e-9 + 0.03 * ($t / 125e-9) ** 2}]
    }
    return $values
}

harness::check "weak product beside a strong tone and a ramp within 1 percent" {
    set times [uneven_grid 0 125e-9 8000]
    lassign [fourier::project_tones $times [tones_with_ramp $times] {16e6 8e6 24e6} 0 125e-9] weak strong third
    harness::near [lindex $weak 0] 1e-3 0.01 "weak amplitude"
    harness::close_to [lindex $weak 1] 30.0 1.0 "weak phase"
    harness::near [lindex $strong 0] 1.0 0.001 "strong amplitude"
    harness::near [lindex $third 0] 0.5 0.001 "third amplitude"
    harness::close_to [lindex $third 1] -90.0 0.1 "third phase"
}

harness::check "a tone twice in the list fails" {
    set times [uneven_grid 0 125e-9 2000]
    harness::raises "*appears twice*" {
        fourier::project_tones $times [tones_with_ramp $times] {8e6 16e6 8e6} 0 125e-9
    }
}

harness::check "a tone off the window's grid fails" {
    set times [uneven_grid 0 125e-9 2000]
    harness::raises "*whole number of periods*" {
        fourier::project_tones $times [tones_with_ramp $times] {8e6 12e6} 0 125e-9
    }
}

exit [harness::summary test_fourier]
