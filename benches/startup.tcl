# Start-up and wake figures of the receiver

source [file join [file dirname [info script]] fourier.tcl]

namespace eval startup {
    # Printed in place of the settling time when a condition fails
    variable failing_ns 1000000.0

    # Settled values are means over this span before the LO starts
    variable settle_span 10e-6

    # Bands around the settled values, and the share of a band that a
    # settled signal may still move over the span
    variable current_band 0.05
    variable output_band 0.010
    variable still_share 0.1

    variable outputs {out_ip out_in out_qp out_qn}
    variable divider {i_p i_n q_p q_n}
}

# Mean of a signal over [start, stop] by the trapezoid rule
proc startup::mean {times values start stop} {
    lassign [fourier::window $times $values $start $stop] window_times window_values
    return [expr {[fourier::trapezoid $window_times $window_values] / ($stop - $start)}]
}

# Peak-to-peak excursion of a signal over [start, stop]
proc startup::excursion {times values start stop} {
    lassign [fourier::window $times $values $start $stop] window_times window_values
    set low inf
    set high -inf
    foreach value $window_values {
        set low [expr {min($low, $value)}]
        set high [expr {max($high, $value)}]
    }
    return [expr {$high - $low}]
}

# Last time in [start, stop] at which a signal lies outside final +- band
proc startup::last_outside {times values final band start stop} {
    set last $start
    foreach t $times value $values {
        if {$t < $start} {
            continue
        }
        if {$t > $stop} {
            break
        }
        if {abs($value - $final) > $band} {
            set last $t
        }
    }
    return $last
}

# Settling after an event, divider rest state and quadrature after the LO
#
# windows holds start (the end of the supply ramp, or en rising), lo_start,
# vdd and f_lo, and may hold steady_before: then the supply current must
# also be still over the span before start (a steady power-down). Each
# settled value is the mean over the span before the LO starts. The settling
# time runs from start to the last sample at which the supply current lies
# outside 5% or a baseband output outside 10 mV of its settled value. It is
# replaced by failing_ns when any signal still moves by more than a tenth of
# its band over the span, when the divider does not rest at a rail, or when
# it does not give quadrature within 20 ns of the LO starting.
proc startup::analyse {table windows} {
    variable failing_ns
    variable settle_span
    variable current_band
    variable output_band
    variable still_share
    variable outputs
    variable divider

    foreach key {start lo_start vdd f_lo} {
        if {![dict exists $windows $key]} {
            error "startup: window file has no '$key' line"
        }
        set $key [lindex [dict get $windows $key] 0]
    }
    set times [fourier::column $table time]
    set current [fourier::column $table idd]
    set span_start [expr {$lo_start - $settle_span}]
    if {$span_start < $start} {
        error "startup: the LO starts less than [expr {$settle_span * 1e6}] us after the event"
    }
    set figures [dict create]

    # Settled values and the stillness of the span
    set final [mean $times $current $span_start $lo_start]
    set band [expr {$current_band * abs($final)}]
    dict set figures idle_ma [expr {1e3 * $final}]
    set moved [expr {[excursion $times $current $span_start $lo_start] / $band}]
    set last [last_outside $times $current $final $band $start $lo_start]
    dict set figures current_settle_ns [expr {1e9 * ($last - $start)}]
    set output_last $start
    set output_sum 0.0
    foreach name $outputs {
        set values [fourier::column $table $name]
        set level [mean $times $values $span_start $lo_start]
        set output_sum [expr {$output_sum + $level}]
        set moved [expr {max($moved, [excursion $times $values $span_start $lo_start] / $output_band)}]
        set output_last [expr {max($output_last, [last_outside $times $values $level $output_band $start $lo_start])}]
    }
    dict set figures output_v [expr {$output_sum / [llength $outputs]}]
    dict set figures output_settle_ns [expr {1e9 * ($output_last - $start)}]
    set last [expr {max($last, $output_last)}]

    # Steady power-down before the event
    if {[dict exists $windows steady_before]} {
        set before [expr {$start - $settle_span}]
        if {$before < [lindex $times 0]} {
            error "startup: the record starts less than [expr {$settle_span * 1e6}] us before the event"
        }
        set pd_current [mean $times $current $before $start]
        dict set figures pd_ua [expr {1e6 * $pd_current}]
        set moved [expr {max($moved, [excursion $times $current $before $start] / $band)}]
    }
    dict set figures moved_share $moved
    set still [expr {$moved <= $still_share}]
    dict set figures still_ok $still
    set settle_ns [expr {1e9 * ($last - $start)}]

    # Divider at the rails before the LO starts
    set rest_ok 1
    set worst_rest 0.0
    set divider_values [dict create]
    foreach name $divider {
        set values [fourier::column $table $name]
        dict set divider_values $name $values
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
    set t_end [lindex $times end]
    set f_div [expr {$f_lo / 2.0}]
    set period [expr {1.0 / $f_div}]
    set check_start [expr {$lo_start + 20e-9}]
    set cycles [expr {int(floor(($t_end - $check_start) / $period + 1e-9))}]
    if {$cycles < 4} {
        error "startup: only $cycles divider periods after the 20 ns allowance"
    }
    set check_stop [expr {$check_start + $cycles * $period}]
    set toggle_ok 1
    dict for {name values} $divider_values {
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
    foreach ip [dict get $divider_values i_p] in [dict get $divider_values i_n] \
            qp [dict get $divider_values q_p] qn [dict get $divider_values q_n] {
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

    if {$still && $rest_ok && $quadrature_ok} {
        dict set figures settle_ns $settle_ns
    } else {
        dict set figures settle_ns $failing_ns
    }
    return $figures
}
