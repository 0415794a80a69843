# Fourier projection over whole periods

namespace eval fourier {
    namespace export read_table project window_of phase_diff worst_min worst_max db
}

# Read an ngspice wrdata table written with wr_singlescale and wr_vecnames
proc fourier::read_table {path} {
    if {![file exists $path]} {
        error "fourier: no data file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] "\n"]
    if {[llength $lines] < 3} {
        error "fourier: $path holds no samples"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {
        error "fourier: $path has no time column in its header"
    }
    set width [llength $names]
    foreach name $names {
        set column($name) {}
    }

    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    set row 1
    set previous -inf
    foreach line [lrange $lines 1 end] {
        incr row
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            error "fourier: $path line $row has [llength $fields] fields, expected $width"
        }
        foreach name $names value $fields {
            if {![regexp $number $value]} {
                error "fourier: $path line $row has a non-numeric field '$value'"
            }
            lappend column($name) [expr {double($value)}]
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            error "fourier: $path line $row goes back in time"
        }
        set previous $time
    }

    set table [dict create]
    foreach name $names {
        dict set table $name $column($name)
    }
    return $table
}

# Read a "key value..." file that a deck writes, with its required keys
proc fourier::read_keys {path required} {
    if {![file exists $path]} {
        error "fourier: no window file $path"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel

    set keys [dict create]
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        set values [lrange $fields 1 end]
        foreach value $values {
            if {![string is double -strict $value]} {
                error "fourier: '$line' in $path is not a key and numbers"
            }
        }
        dict set keys [lindex $fields 0] $values
    }
    foreach key $required {
        if {![dict exists $keys $key]} {
            error "fourier: $path has no '$key' line"
        }
    }
    return $keys
}

# Return one named column, failing loudly when it is absent
proc fourier::column {table name} {
    if {![dict exists $table $name]} {
        error "fourier: no column '$name' (have [dict keys $table])"
    }
    return [dict get $table $name]
}

# Linear interpolation of a sampled signal at time t
proc fourier::sample_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Samples inside [start, stop], with interpolated end points
proc fourier::window {times values start stop} {
    set window_times [list $start]
    set window_values [list [sample_at $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend window_times $t
            lappend window_values $v
        }
    }
    lappend window_times $stop
    lappend window_values [sample_at $times $values $stop]
    return [list $window_times $window_values]
}

# Integral of a sampled signal by the trapezoid rule
proc fourier::trapezoid {times values} {
    set sum 0.0
    set t_prev [lindex $times 0]
    set v_prev [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        set sum [expr {$sum + 0.5 * ($t - $t_prev) * ($v + $v_prev)}]
        set t_prev $t
        set v_prev $v
    }
    return $sum
}

# Project a signal on cos and sin at f over [start, stop]
#
# The window must hold a whole number of periods, so every other tone that is
# a multiple of 1/(stop - start) drops out exactly. Returns amplitude and phase
# in degrees of v = A cos(2 pi f t + phase).
proc fourier::project {times values frequency start stop} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "fourier: time and value lists differ or are too short"
    }
    if {$stop <= $start} {
        error "fourier: empty window $start to $stop"
    }
    set cycles [expr {$frequency * ($stop - $start)}]
    if {abs($cycles - round($cycles)) > 1e-6 * max(1.0, $cycles) || round($cycles) < 1} {
        error "fourier: window of [expr {$stop - $start}] s is not a whole number of periods at $frequency Hz"
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    set slack [expr {1e-9 * ($stop - $start)}]
    if {$start < $first - $slack || $stop > $last + $slack} {
        error "fourier: window $start to $stop lies outside the data ($first to $last)"
    }

    # Integrate the products by the trapezoid rule
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    lassign [window $times $values $start $stop] window_times window_values
    set cosine {}
    set sine {}
    foreach t $window_times v $window_values {
        lappend cosine [expr {$v * cos($omega * $t)}]
        lappend sine [expr {$v * sin($omega * $t)}]
    }
    set in_phase [trapezoid $window_times $cosine]
    set quadrature [trapezoid $window_times $sine]
    set span [expr {$stop - $start}]
    set a [expr {2.0 * $in_phase / $span}]
    set b [expr {2.0 * $quadrature / $span}]
    set amplitude [expr {hypot($a, $b)}]
    set phase [expr {atan2(-$b, $a) * 180.0 / acos(-1.0)}]
    return [list $amplitude $phase]
}

# Phase of a minus phase of b, wrapped to (-180, 180]
proc fourier::phase_diff {a b} {
    set d [expr {fmod($a - $b, 360.0)}]
    if {$d > 180.0} {
        set d [expr {$d - 360.0}]
    } elseif {$d <= -180.0} {
        set d [expr {$d + 360.0}]
    }
    return $d
}

# Worst of a list, where lower is worse
proc fourier::worst_min {values} {
    if {[llength $values] == 0} {
        error "fourier: nothing to pick a worst from"
    }
    set worst [lindex $values 0]
    foreach v $values {
        if {![string is double -strict $v]} {
            error "fourier: '$v' is not a number"
        }
        if {$v < $worst} {
            set worst $v
        }
    }
    return $worst
}

# Worst of a list, where higher is worse
proc fourier::worst_max {values} {
    set negated {}
    foreach v $values {
        if {![string is double -strict $v]} {
            error "fourier: '$v' is not a number"
        }
        lappend negated [expr {-$v}]
    }
    return [expr {-[worst_min $negated]}]
}

# Amplitude ratio in dB
proc fourier::db {ratio} {
    if {![string is double -strict $ratio] || $ratio <= 0} {
        error "fourier: cannot take dB of '$ratio'"
    }
    return [expr {20.0 * log10($ratio)}]
}
