#!/usr/bin/env tclsh
# Tests of the third-order intercept fit

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches fourier.tcl]
source [file join $here .. model ip3fit.tcl]
set cases [file join $here cases ip3]

set pi [expr {acos(-1.0)}]

# Two tones through y = gain (x + c x^3), then a delay, projected as a bench would
proc two_tone_records {levels_dbv iip3_v sign gain delay} {
    set pi [expr {acos(-1.0)}]
    set cubic [expr {$sign * 4.0 / (3.0 * $iip3_v * $iip3_v)}]
    set f1 16e6
    set f2 24e6
    set stop 125e-9
    set count 4000
    set records {}
    set phasors {}
    foreach level $levels_dbv {
        set amplitude [expr {10 ** ($level / 20.0)}]
        set times {}
        set values {}
        for {set k 0} {$k <= $count} {incr k} {
            set t [expr {$stop * $k / $count}]
            set shifted [expr {$t - $delay}]
            set x [expr {$amplitude * (cos(2*$pi*$f1*$shifted) + cos(2*$pi*$f2*$shifted))}]
            lappend times $t
            lappend values [expr {$gain * ($x + $cubic * $x ** 3)}]
        }
        set fund1 [fourier::project $times $values $f1 0 $stop]
        set fund2 [fourier::project $times $values $f2 0 $stop]
        set im3 [fourier::project $times $values [expr {2*$f1 - $f2}] 0 $stop]
        lappend records [list $level [fourier::db [lindex $fund1 0]] [fourier::db [lindex $im3 0]]]
        lappend phasors [list $fund1 $fund2 $im3]
    }
    return [list $records $phasors]
}

puts "test_ip3fit: known cubics"

harness::check "compressive cubic of -20 dBV intercept within 0.2 dB" {
    lassign [two_tone_records {-50 -45 -40} 0.1 -1 1.0 0] records
    set fit [ip3fit::intercept $records]
    harness::close_to [dict get $fit iip3_db] -20.0 0.2 iip3_db
    harness::close_to [dict get $fit gain_db] 0.0 0.2 gain_db
}

harness::check "gain and delay of the path leave the input intercept" {
    lassign [two_tone_records {-56 -51 -46} 0.05 -1 7.0 3.3e-9] records
    set fit [ip3fit::intercept $records]
    harness::close_to [dict get $fit iip3_db] [fourier::db 0.05] 0.2 iip3_db
    harness::close_to [dict get $fit gain_db] [fourier::db 7.0] 0.2 gain_db
}

harness::check "intercept from the hand-computed table" {
    set fit [ip3fit::intercept [ip3fit::read_sweep [file join $cases sweep_cubic.txt]]]
    harness::close_to [dict get $fit iip3_db] -20.0 0.2 iip3_db
}

harness::check "a factor of 2 in level moves the intercept past the tolerance" {
    lassign [two_tone_records {-50 -45 -40} 0.1 -1 1.0 0] records
    set scaled {}
    foreach record $records {
        lassign $record input fund im3
        lappend scaled [list [expr {$input + [fourier::db 2.0]}] $fund $im3]
    }
    set fit [ip3fit::intercept $scaled]
    if {abs([dict get $fit iip3_db] + 20.0) < 0.2} {
        error "a doubled input level gave [dict get $fit iip3_db] dB, inside the tolerance"
    }
}

harness::check "a doubled third-order product reads 3 dB lower" {
    lassign [two_tone_records {-50 -45 -40} 0.1 -1 1.0 0] records
    set doubled {}
    foreach record $records {
        lassign $record input fund im3
        lappend doubled [list $input $fund [expr {$im3 + [fourier::db 2.0]}]]
    }
    harness::close_to [dict get [ip3fit::intercept $doubled] iip3_db] -23.01 0.2 iip3_db
}

harness::check "integer levels give exact slopes" {
    set fit [ip3fit::intercept {{-47 -17.0 -81.0} {-43 -13.0 -69.0} {-39 -9.0 -57.0} {-35 -5.0 -45.0}}]
    harness::close_to [dict get $fit fund_slope] 1.0 1e-9 fund_slope
    harness::close_to [dict get $fit im3_slope] 3.0 1e-9 im3_slope
    harness::close_to [dict get $fit iip3_db] -15.0 1e-9 iip3_db
}

puts "test_ip3fit: sign of the cubic"

harness::check "compressive cubic reads -1 behind a delay" {
    lassign [two_tone_records {-45} 0.1 -1 3.0 2.1e-9] records phasors
    lassign [lindex $phasors 0] fund1 fund2 im3
    if {[ip3fit::sign_of_cubic $fund1 $fund2 $im3] != -1} {
        error "compressive cubic read as expansive"
    }
}

harness::check "expansive cubic reads +1 behind a delay" {
    lassign [two_tone_records {-45} 0.1 1 3.0 2.1e-9] records phasors
    lassign [lindex $phasors 0] fund1 fund2 im3
    if {[ip3fit::sign_of_cubic $fund1 $fund2 $im3] != 1} {
        error "expansive cubic read as compressive"
    }
}

harness::check "an inverting path keeps the sign" {
    lassign [two_tone_records {-45} 0.1 -1 -3.0 0] records phasors
    lassign [lindex $phasors 0] fund1 fund2 im3
    if {[ip3fit::sign_of_cubic $fund1 $fund2 $im3] != -1} {
        error "inverting compressive path read as expansive"
    }
}

harness::check "a third-order product off the real axis fails" {
    harness::raises "*sign unclear*" {
        ip3fit::sign_of_cubic {1.0 10.0} {1.0 30.0} {0.01 80.0}
    }
}

puts "test_ip3fit: worst side"

harness::check "worst of two sides, lower first" {
    set worst [ip3fit::worst [dict create iip3_db -21.0] [dict create iip3_db -18.0]]
    harness::close_to [dict get $worst iip3_db] -21.0 1e-9 iip3_db
    if {[dict get $worst side] ne "lower"} {
        error "side [dict get $worst side]"
    }
}

harness::check "worst of two sides, upper first" {
    set worst [ip3fit::worst [dict create iip3_db -18.0] [dict create iip3_db -21.0]]
    harness::close_to [dict get $worst iip3_db] -21.0 1e-9 iip3_db
    if {[dict get $worst side] ne "upper"} {
        error "side [dict get $worst side]"
    }
}

puts "test_ip3fit: bad input"

harness::check "two levels fail" {
    harness::raises "*at least 3*" {
        ip3fit::intercept {{-50 -50 -110} {-45 -45 -95}}
    }
}

harness::check "a third-order product with slope -3 fails" {
    harness::raises "*third-order slope*" {
        ip3fit::intercept {{-50 -50 -80} {-45 -45 -95} {-40 -40 -110}}
    }
}

harness::check "a compressed fundamental fails" {
    harness::raises "*fundamental slope*" {
        ip3fit::intercept {{-30 -30 -50} {-25 -27 -35} {-20 -24 -20}}
    }
}

harness::check "a repeated level fails" {
    harness::raises "*appears twice*" {
        ip3fit::intercept {{-50 -50 -110} {-50 -50 -110} {-40 -40 -80}}
    }
}

harness::check "a non-finite value fails" {
    harness::raises "*finite*" {
        ip3fit::intercept {{-50 -50 -110} {-45 -45 -Inf} {-40 -40 -80}}
    }
}

harness::check "a missing sweep file fails" {
    harness::raises "*no sweep file*" {
        ip3fit::read_sweep [file join $cases no_such_sweep.txt]
    }
}

harness::check "a garbled sweep line fails" {
    harness::raises "*non-numeric*" {
        ip3fit::read_sweep [file join $cases sweep_garbled.txt]
    }
}

harness::check "a short sweep line fails" {
    harness::raises "*2 fields*" {
        ip3fit::read_sweep [file join $cases sweep_short_row.txt]
    }
}

exit [harness::summary test_ip3fit]
