# Third-order intercept from two-tone levels

namespace eval ip3fit {
    namespace export intercept worst sign_of_cubic read_sweep
}

# Least-squares slope and offset of y against x
proc ip3fit::line {xs ys} {
    set count [expr {double([llength $xs])}]
    set mean_x 0.0
    set mean_y 0.0
    foreach x $xs y $ys {
        set mean_x [expr {$mean_x + $x / $count}]
        set mean_y [expr {$mean_y + $y / $count}]
    }
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
        set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$sxx <= 0} {
        error "ip3fit: the input levels are all equal"
    }
    set slope [expr {$sxy / $sxx}]
    return [list $slope [expr {$mean_y - $slope * $mean_x}]]
}

# Intercept of the fundamental and third-order lines
#
# Each record is {input_db fundamental_db im3_db} at one level, all in dB of
# the same reference (dBm at the port, or dBV). The lines are drawn with
# their ideal slopes of 1 and 3 through the mean of the records, and the
# fitted slopes must lie near 1 and 3, or the levels were not in the
# small-signal range (compression at the top, a numerical floor at the
# bottom).
proc ip3fit::intercept {records {fund_tolerance 0.15} {im3_tolerance 0.4}} {
    if {[llength $records] < 3} {
        error "ip3fit: [llength $records] levels, at least 3 are needed"
    }
    set inputs {}
    set funds {}
    set im3s {}
    foreach record $records {
        if {[llength $record] != 3} {
            error "ip3fit: record '$record' is not {input fundamental im3}"
        }
        foreach value $record {
            if {![string is double -strict $value] || $value in {Inf -Inf NaN}} {
                error "ip3fit: record '$record' has a value that is not a finite number"
            }
        }
        lassign $record input fund im3
        if {$input in $inputs} {
            error "ip3fit: input level $input appears twice"
        }
        lappend inputs $input
        lappend funds $fund
        lappend im3s $im3
    }

    lassign [line $inputs $funds] fund_slope
    lassign [line $inputs $im3s] im3_slope
    if {abs($fund_slope - 1) > $fund_tolerance} {
        error [format "ip3fit: fundamental slope %.3f, not 1 within %.2f" $fund_slope $fund_tolerance]
    }
    if {abs($im3_slope - 3) > $im3_tolerance} {
        error [format "ip3fit: third-order slope %.3f, not 3 within %.2f" $im3_slope $im3_tolerance]
    }

    set gain 0.0
    set offset 0.0
    set count [expr {double([llength $inputs])}]
    foreach input $inputs fund $funds im3 $im3s {
        set gain [expr {$gain + ($fund - $input) / $count}]
        set offset [expr {$offset + ($im3 - 3 * $input) / $count}]
    }
    return [dict create iip3_db [expr {($gain - $offset) / 2}] gain_db $gain \
        fund_slope $fund_slope im3_slope $im3_slope]
}

# Lower of the two sides' intercepts, with the side that set it
proc ip3fit::worst {lower upper} {
    set low [dict get $lower iip3_db]
    set high [dict get $upper iip3_db]
    if {$high < $low} {
        return [dict replace $upper side upper]
    }
    return [dict replace $lower side lower]
}

# Sign of a3/a1 of y = a1 x + a3 x^3 from the output phasors
#
# Phasors are {amplitude phase_deg} of A cos(wt + phase) at f1, f2 and
# 2 f1 - f2, with both input tones at the same phase. IM3 / (F1^2 conj F2)
# is real, positive for an expansive and negative for a compressive cubic,
# because any linear phase of the path cancels in 2 f1 - f2.
proc ip3fit::sign_of_cubic {fund1 fund2 im3} {
    foreach phasor [list $fund1 $fund2 $im3] {
        if {[llength $phasor] != 2 || ![string is double -strict [lindex $phasor 0]]
                || ![string is double -strict [lindex $phasor 1]]} {
            error "ip3fit: phasor '$phasor' is not {amplitude phase}"
        }
    }
    set angle [expr {[lindex $im3 1] - 2 * [lindex $fund1 1] + [lindex $fund2 1]}]
    set projection [expr {cos($angle * acos(-1.0) / 180.0)}]
    if {abs($projection) < 0.5} {
        error [format "ip3fit: third-order phase %.1f degrees from the real axis, sign unclear" \
            [expr {acos(abs($projection)) * 180.0 / acos(-1.0)}]]
    }
    return [expr {$projection > 0 ? 1 : -1}]
}

# Read a sweep table "# input_db fundamental_db im3_db" into records
proc ip3fit::read_sweep {path} {
    if {![file exists $path]} {
        error "ip3fit: no sweep file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set records {}
    set row 0
    foreach line $lines {
        incr row
        if {[string match "#*" [string trim $line]] || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "ip3fit: $path line $row has [llength $fields] fields, expected 3"
        }
        foreach value $fields {
            if {![string is double -strict $value]} {
                error "ip3fit: $path line $row has a non-numeric field '$value'"
            }
        }
        lappend records $fields
    }
    return $records
}
