# Fourier projection over whole periods

namespace eval fourier {
    namespace export read_table project project_detrended project_tones window_of phase_diff worst_min worst_max db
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

# Check that [start, stop] is a whole number of periods inside the data
proc fourier::check_window {times values frequency start stop} {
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
}

# Amplitude and phase in degrees of a cos(wt) + b sin(wt) as A cos(wt + phase)
proc fourier::polar {a b} {
    return [list [expr {hypot($a, $b)}] [expr {atan2(-$b, $a) * 180.0 / acos(-1.0)}]]
}

# Project a signal on cos and sin at f over [start, stop]
#
# The window must hold a whole number of periods, so every other tone that is
# a multiple of 1/(stop - start) drops out exactly. Returns amplitude and phase
# in degrees of v = A cos(2 pi f t + phase).
proc fourier::project {times values frequency start stop} {
    check_window $times $values $frequency $start $stop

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
    return [polar [expr {2.0 * $in_phase / $span}] [expr {2.0 * $quadrature / $span}]]
}

# Project as above with a straight line fitted alongside the tone
#
# A slow drift (coupling capacitors still charging from the start state) is
# close to a ramp over one window, and a ramp is not orthogonal to the sine,
# so the tone is fitted by least squares on 1, t, cos and sin together.
proc fourier::project_detrended {times values frequency start stop} {
    check_window $times $values $frequency $start $stop
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set middle [expr {0.5 * ($start + $stop)}]
    set span [expr {$stop - $start}]
    lassign [window $times $values $start $stop] window_times window_values

    # Sum the normal equations with trapezoid weights
    set count [llength $window_times]
    for {set i 0} {$i < 4} {incr i} {
        for {set j 0} {$j < 5} {incr j} {
            set normal($i,$j) 0.0
        }
    }
    for {set k 0} {$k < $count} {incr k} {
        set t [lindex $window_times $k]
        set left [lindex $window_times [expr {max($k - 1, 0)}]]
        set right [lindex $window_times [expr {min($k + 1, $count - 1)}]]
        set weight [expr {0.5 * ($right - $left)}]
        set basis [list 1.0 [expr {($t - $middle) / $span}] [expr {cos($omega * $t)}] [expr {sin($omega * $t)}]]
        set v [lindex $window_values $k]
        for {set i 0} {$i < 4} {incr i} {
            set bi [lindex $basis $i]
            for {set j 0} {$j < 4} {incr j} {
                set normal($i,$j) [expr {$normal($i,$j) + $weight * $bi * [lindex $basis $j]}]
            }
            set normal($i,4) [expr {$normal($i,4) + $weight * $bi * $v}]
        }
    }

    # Solve by elimination with partial pivoting
    for {set column 0} {$column < 4} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < 4} {incr row} {
            if {abs($normal($row,$column)) > abs($normal($pivot,$column))} {
                set pivot $row
            }
        }
        if {abs($normal($pivot,$column)) < 1e-30} {
            error "fourier: the window holds too few samples for a fit"
        }
        for {set j 0} {$j < 5} {incr j} {
            set swap $normal($column,$j)
            set normal($column,$j) $normal($pivot,$j)
            set normal($pivot,$j) $swap
        }
        for {set row [expr {$column + 1}]} {$row < 4} {incr row} {
            set factor [expr {$normal($row,$column) / $normal($column,$column)}]
            for {set j $column} {$j < 5} {incr j} {
                set normal($row,$j) [expr {$normal($row,$j) - $factor * $normal($column,$j)}]
            }
        }
    }
    for {set row 3} {$row >= 0} {incr row -1} {
        set sum $normal($row,4)
        for {set j [expr {$row + 1}]} {$j < 4} {incr j} {
            set sum [expr {$sum - $normal($row,$j) * $fit($j)}]
        }
        set fit($row) [expr {$sum / $normal($row,$row)}]
    }
    return [polar $fit(2) $fit(3)]
}

# Project on several tones at once, with a slow drift fitted alongside
#
# Tones on the window's grid are orthogonal to each other and to a constant,
# but a ramp or a bow is not orthogonal to a sine, so one detrended tone at a
# time lets a strong tone leak into a weak one through the drift. Here the
# drift (a straight line and a parabola over the window) is solved against
# all of them through its Schur complement, and every tone is then
# corrected by its share of the drift. Returns {amplitude phase} per
# frequency, in the order given.
proc fourier::project_tones {times values frequencies start stop} {
    if {[llength $frequencies] < 1} {
        error "fourier: no frequencies to project on"
    }
    foreach frequency $frequencies {
        check_window $times $values $frequency $start $stop
    }
    if {[llength [lsort -unique -real $frequencies]] != [llength $frequencies]} {
        error "fourier: a frequency appears twice in '$frequencies'"
    }
    set middle [expr {0.5 * ($start + $stop)}]
    set span [expr {$stop - $start}]
    lassign [window $times $values $start $stop] window_times window_values
    set line {}
    set bow {}
    foreach t $window_times {
        set r [expr {($t - $middle) / $span}]
        lappend line $r
        lappend bow [expr {$r * $r}]
    }
    set drifts [list $line $bow]

    # Inner products of the signal and the drifts with each basis function
    set unit {}
    foreach t $window_times {
        lappend unit 1.0
    }
    set basis [list constant $unit]
    foreach frequency $frequencies {
        set omega [expr {2.0 * acos(-1.0) * $frequency}]
        set cosine {}
        set sine {}
        foreach t $window_times {
            lappend cosine [expr {cos($omega * $t)}]
            lappend sine [expr {sin($omega * $t)}]
        }
        lappend basis cos,$frequency $cosine sin,$frequency $sine
    }
    foreach {name vector} $basis {
        set products($name,b) [inner $window_times $vector $vector]
        set products($name,v) [inner $window_times $vector $window_values]
        foreach shape $drifts index {0 1} {
            set products($name,$index) [inner $window_times $vector $shape]
        }
    }

    # Solve the 2 by 2 system for the drift, then correct each tone
    foreach i {0 1} {
        set right($i) [inner $window_times [lindex $drifts $i] $window_values]
        foreach j {0 1} {
            set matrix($i,$j) [inner $window_times [lindex $drifts $i] [lindex $drifts $j]]
        }
    }
    foreach {name vector} $basis {
        foreach i {0 1} {
            set right($i) [expr {$right($i) - $products($name,$i) * $products($name,v) / $products($name,b)}]
            foreach j {0 1} {
                set matrix($i,$j) [expr {$matrix($i,$j) - $products($name,$i) * $products($name,$j) / $products($name,b)}]
            }
        }
    }
    set determinant [expr {$matrix(0,0) * $matrix(1,1) - $matrix(0,1) * $matrix(1,0)}]
    if {abs($determinant) <= 1e-15 * $span * $span} {
        error "fourier: the drift cannot be told from the tones in this window"
    }
    set drift(0) [expr {($right(0) * $matrix(1,1) - $right(1) * $matrix(0,1)) / $determinant}]
    set drift(1) [expr {($matrix(0,0) * $right(1) - $matrix(1,0) * $right(0)) / $determinant}]
    set result {}
    foreach frequency $frequencies {
        set coefficients {}
        foreach kind {cos sin} {
            set name $kind,$frequency
            lappend coefficients [expr {($products($name,v) - $drift(0) * $products($name,0)
                - $drift(1) * $products($name,1)) / $products($name,b)}]
        }
        lappend result [polar {*}$coefficients]
    }
    return $result
}

# Trapezoid inner product of two sampled functions
proc fourier::inner {times a b} {
    set product {}
    foreach x $a y $b {
        lappend product [expr {$x * $y}]
    }
    return [trapezoid $times $product]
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
