# Start-up figures of the receiver

source [file join [file dirname [info script]] fourier.tcl]

namespace eval startup {
    # Printed in place of settle_ns when a start-up condition fails
    variable failing_ns 1000000.0
}

# Mean of a signal over [start, stop] by the trapezoid rule
proc startup::mean {times values start stop} {
    lassign [fourier::window $times $values $start $stop] window_times window_values
    return [expr {[fourier::trapezoid $window_times $window_values] / ($stop - $start)}]
}

# Settling, rest state and quadrature after the LO starts
#
# windows holds ramp_end, lo_start, vdd and f_lo. The supply current settles
# when it stays within 5% of its mean over the last 100 ns before the LO
# starts. The divider must then rest within 10% of a rail, and from 20 ns
# after the LO starts every output must swing rail to rail in each period of
# f_lo/2, with I and Q 90 degrees apart within 5 degrees.
proc startup::analyse {table windows} {
    variable failing_ns
    foreach key {ramp_end lo_start vdd f_lo} {
        if {![dict exists $windows $key]} {
            error "startup: window file has no '$key' line"
        }
        set $key [lindex [dict get $windows $key] 0]
    }
    set times [fourier::column $table time]
    set current [fourier::column $table idd]
    set outputs {}
    foreach name {i_p i_n q_p q_n} {
        dict set outputs $name [fourier::column $table $name]
    }
    set t_end [lindex $times end]
    set figures [dict create]

    # Supply current settling
    set final [mean $times $current [expr {$lo_start - 100e-9}] $lo_start]
    dict set figures idle_ma [expr {1e3 * $final}]
    set band [expr {0.05 * abs($final)}]
    set last_out $ramp_end
    foreach t $times i $current {
        if {$t >= $ramp_end && $t <= $lo_start && abs($i - $final) > $band} {
            set last_out $t
        }
    }
    set settle_ns [expr {1e9 * ($last_out - $ramp_end)}]
    dict set figures current_settle_ns $settle_ns
    set settled [expr {$last_out < $lo_start - 100e-9}]

    # Divider at the rails before the LO starts
    set rest_ok 1
    set worst_rest 0.0
    dict for {name values} $outputs {
        set level [expr {[fourier::sample_at $times $values $lo_start] / $vdd}]
        set distance [expr {min(abs($level), abs(1.0 - $level))}]
        set worst_rest [expr {max($worst_rest, $distance)}]
        if {$level > 0.1 && $level < 0.9} {
            set rest_ok 0
        }
    }
    dict set figures rest_ok $rest_ok
    dict set figures rest_worst_frac $worst_rest

    # Rail-to-rail toggling at half the LO frequency
    set f_div [expr {$f_lo / 2.0}]
    set period [expr {1.0 / $f_div}]
    set check_start [expr {$lo_start + 20e-9}]
    set cycles [expr {int(floor(($t_end - $check_start) / $period + 1e-9))}]
    if {$cycles < 4} {
        error "startup: only $cycles divider periods after the 20 ns allowance"
    }
    set check_stop [expr {$check_start + $cycles * $period}]
    set toggle_ok 1
    dict for {name values} $outputs {
        for {set k 0} {$k < $cycles} {incr k} {
            set low [expr {$check_start + $k * $period}]
            set high [expr {$low + $period}]
            set minimum inf
            set maximum -inf
            foreach t $times v $values {
                if {$t >= $low && $t <= $high} {
                    set minimum [expr {min($minimum, $v)}]
                    set maximum [expr {max($maximum, $v)}]
                }
            }
            if {$minimum > 0.1 * $vdd || $maximum < 0.9 * $vdd} {
                set toggle_ok 0
            }
        }
    }

    # I/Q spacing of the divider fundamentals
    set i_diff {}
    set q_diff {}
    foreach ip [dict get $outputs i_p] in [dict get $outputs i_n] qp [dict get $outputs q_p] qn [dict get $outputs q_n] {
        lappend i_diff [expr {$ip - $in}]
        lappend q_diff [expr {$qp - $qn}]
    }
    lassign [fourier::project $times $i_diff $f_div $check_start $check_stop] amplitude_i phase_i
    lassign [fourier::project $times $q_diff $f_div $check_start $check_stop] amplitude_q phase_q
    set square [expr {4.0 / acos(-1.0) * $vdd}]
    if {$amplitude_i < 0.8 * $square || $amplitude_q < 0.8 * $square} {
        set toggle_ok 0
    }
    set spacing [fourier::phase_diff $phase_i $phase_q]
    dict set figures iq_spacing_deg $spacing
    set quadrature_ok [expr {$toggle_ok && abs(abs($spacing) - 90.0) <= 5.0}]
    dict set figures toggle_ok $toggle_ok
    dict set figures quadrature_ok $quadrature_ok

    if {$settled && $rest_ok && $quadrature_ok} {
        dict set figures settle_ns $settle_ns
    } else {
        dict set figures settle_ns $failing_ns
    }
    return $figures
}
