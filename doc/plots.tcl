#!/usr/bin/env tclsh
# Datasheet plots

source [file join [file dirname [file normalize [info script]]] .. benches iq_sweep.tcl]

namespace eval plots {
    variable project [file normalize [file join [file dirname [info script]] ..]]
    variable band {2.40 2.48}
    variable names {s11 nf_terms iq_phase iip3}
    variable terminal {set terminal pngcairo noenhanced size 640,400 font "DejaVu Sans,9"}
}

# Read a text file whole, failing with its path when it is not there
proc plots::read_lines {path what} {
    if {![file isfile $path]} {
        error "plots: $path is missing ($what)"
    }
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}

# Read the corners and the rows of a limits file
#
# Returns a dict with corners (every corner's name, in order) and rows (row
# name to a dict of min, max and corners, as far as the row gives them).
proc plots::read_limits {path} {
    set corners {}
    set rows [dict create]
    set section ""
    set name ""
    set number 0
    foreach line [read_lines $path "the locked limits"] {
        incr number
        set line [string trim [regsub {\s*#.*$} $line {}]]
        if {$line eq ""} {
            continue
        }
        if {[string match {\[*} $line]} {
            set section $line
            set name ""
            continue
        }
        if {$section ni {{[[corner]]} {[[spec]]}} || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {$key eq "name"} {
            if {![regexp {^"(\w+)"$} $value -> name]} {
                error "plots: $path line $number names a $section as $value"
            }
            if {$section eq {[[corner]]}} {
                lappend corners $name
            } else {
                dict set rows $name [dict create]
            }
            continue
        }
        if {$section ne {[[spec]]} || $name eq ""} {
            continue
        }
        switch -- $key {
            min - max {
                if {![string is double -strict $value]} {
                    error "plots: $path line $number gives $key of $name as '$value'"
                }
                dict set rows $name $key $value
            }
            corners {
                if {![regexp {^\[(.*)\]$} $value -> list]} {
                    error "plots: $path line $number gives the corners of $name as '$value'"
                }
                set names {}
                foreach item [split $list ,] {
                    lappend names [string trim $item " \""]
                }
                dict set rows $name corners $names
            }
        }
    }
    if {[llength $corners] == 0} {
        error "plots: $path has no corner"
    }
    return [dict create corners $corners rows $rows]
}

# Bound and corners of one row
proc plots::row {limits name bound} {
    if {![dict exists $limits rows $name $bound]} {
        error "plots: the limits give no $bound for $name"
    }
    set corners [dict get $limits corners]
    if {[dict exists $limits rows $name corners]} {
        set corners [dict get $limits rows $name corners]
    }
    return [list [dict get $limits rows $name $bound] $corners]
}

# Read S11 in dB against frequency in GHz from the s11 bench's wrdata table
proc plots::read_s11 {path} {
    variable band
    set lines [read_lines $path "S11 over 2 to 3 GHz, written by benches/s11.sp"]
    if {[join [regexp -all -inline {\S+} [lindex $lines 0]]] ne "frequency s11_db"} {
        error "plots: $path has the header '[string trim [lindex $lines 0]]', expected 'frequency s11_db'"
    }
    set points {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        lassign $fields frequency s11
        if {[llength $fields] != 2 || ![string is double -strict $frequency] || ![string is double -strict $s11]} {
            error "plots: $path line $number cannot be read: '$line'"
        }
        set ghz [expr {$frequency / 1e9}]
        if {[llength $points] > 0 && $ghz <= [lindex $points end 0]} {
            error "plots: $path line $number does not rise in frequency"
        }
        lappend points [list $ghz $s11]
    }
    lassign $band low high
    if {[llength $points] < 2 || [lindex $points 0 0] > $low || [lindex $points end 0] < $high} {
        error "plots: $path does not cover $low to $high GHz"
    }
    return $points
}

# Read the noise estimate and its terms from the nf bench's post output
proc plots::read_nf_terms {path} {
    set names {nf_db nf_lna_db term_if term_bb}
    set figures [dict create]
    set number 0
    foreach line [read_lines $path "output of benches/post.tcl nf"] {
        incr number
        if {![regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> name value] || $name ni $names} {
            continue
        }
        if {![string is double -strict $value]} {
            error "plots: $path line $number gives $name as '$value'"
        }
        if {[dict exists $figures $name]} {
            error "plots: $path gives $name twice"
        }
        dict set figures $name $value
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "plots: $path gives no $name"
        }
    }

    # Check that the terms add up to the estimate, which they do not when the
    # divider was not at rest and nf_db was replaced by a failing figure
    set factor [expr {pow(10.0, [dict get $figures nf_lna_db] / 10.0) + [dict get $figures term_if] + [dict get $figures term_bb]}]
    if {$factor <= 0 || abs(10.0 * log10($factor) - [dict get $figures nf_db]) > 0.01} {
        error "plots: $path gives nf_db [dict get $figures nf_db], which its terms do not add up to"
    }
    return $figures
}

# Read a two-tone sweep: rows of input, fundamental and IM3 power in dBm
proc plots::read_iip3_sweep {path} {
    set lines [read_lines $path "two-tone sweep of the iip3 bench"]
    if {[join [regexp -all -inline {\S+} [lindex $lines 0]]] ne "# pin_dbm p_fund_dbm p_im3_dbm"} {
        error "plots: $path has the header '[string trim [lindex $lines 0]]', expected '# pin_dbm p_fund_dbm p_im3_dbm'"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 3} {
            error "plots: $path line $number cannot be read: '$line'"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                error "plots: $path line $number cannot be read: '$line'"
            }
        }
        if {[llength $rows] > 0 && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "plots: $path line $number does not rise in input power"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "plots: $path holds [llength $rows] input levels, at least 2 are needed"
    }
    return $rows
}

# Read the fitted intercept and gain of a two-tone sweep
proc plots::read_iip3_fit {path} {
    set fit [dict create]
    set number 0
    foreach line [read_lines $path "fit of the iip3 bench"] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "plots: $path line $number cannot be read: '$line'"
        }
        if {[dict exists $fit $name]} {
            error "plots: $path gives $name twice"
        }
        dict set fit $name $value
    }
    foreach name {iip3_dbm gain_db} {
        if {![dict exists $fit $name]} {
            error "plots: $path gives no $name"
        }
    }
    return $fit
}

# Folder of one run of a bench
proc plots::run_folder {folder bench corner} {
    set path [file join $folder spec $bench $corner]
    if {![file isdirectory $path]} {
        error "plots: $path is missing (the $bench bench at $corner)"
    }
    return $path
}

# Name the netlists of a bench's runs for a caption, the same in every run
proc plots::netlists {paths} {
    if {[llength $paths] == 0} {
        error "plots: no cells.spice to name the netlists from"
    }
    set text ""
    foreach path $paths {
        set extracted {}
        set schematic {}
        dict for {name kind} [netlists::kinds $path] {
            lappend $kind $name
        }
        if {[llength $extracted] == 0} {
            set here "every block schematic"
        } elseif {[llength $schematic] == 0} {
            set here "every block extracted"
        } else {
            set here "[netlists::join_names $extracted] extracted, the other blocks schematic"
        }
        if {$text ne "" && $here ne $text} {
            error "plots: $path was simulated from other netlists than [lindex $paths 0]"
        }
        set text $here
    }
    return $text
}

# Quote a text for gnuplot, which takes a single-quoted string literally
proc plots::quote {text} {
    return "'[string map {' ''} $text]'"
}

# Lines of a gnuplot data block
proc plots::block {name rows} {
    set lines [list "\$$name << EOD"]
    foreach row $rows {
        lappend lines [join $row " "]
    }
    lappend lines EOD
    return $lines
}

# Opening lines of every plot: terminal, output and the two caption lines
proc plots::opening {output run source} {
    variable terminal
    return [list $terminal "set output [quote $output]" \
        "set label 100 [quote "make plots, $run"] at screen 0.01, screen 0.05 font ',7' textcolor rgb 'gray40'" \
        "set label 101 [quote $source] at screen 0.01, screen 0.018 font ',7' textcolor rgb 'gray40'" \
        "set bmargin 5" "set grid lc rgb 'gray85'"]
}

# Draw one PNG with gnuplot, and leave no file behind when it fails
proc plots::draw {output lines} {
    file delete $output
    set status [catch {exec gnuplot << "[join $lines \n]\n" 2>@1} message]
    if {$status || $message ne "" || ![file exists $output] || [file size $output] == 0} {
        file delete $output
        error "plots: gnuplot failed on $output: $message"
    }
    puts "plots: wrote $output"
}

# Script of S11 against frequency at every corner, with the limit and the band
proc plots::s11 {folder limits run output} {
    variable band
    lassign [row $limits s11 max] limit corners
    set lines {}
    set plots {}
    set cells {}
    foreach corner $corners {
        set path [run_folder $folder s11 $corner]
        lappend cells [file join $path cells.spice]
        lappend lines {*}[block s11_$corner [read_s11 [file join $path s11_band.dat]]]
        lappend plots "\$s11_$corner using 1:2 with lines lw 2 title [quote $corner]"
    }
    lassign $band low high
    set source "Receiver, [netlists $cells]"
    lappend lines {*}[opening $output $run $source] \
        "set title 'Input reflection, 100 ohm differential, LO idle'" \
        "set xlabel 'frequency (GHz)'" "set ylabel 'S11 (dB)'" "set xrange \[2:3\]" \
        "set key bottom right" \
        "set object 1 rect from $low, graph 0 to $high, graph 1 fillcolor rgb '#dde6f2' fillstyle solid noborder behind" \
        "set label 1 [quote "$low to $high GHz"] at [expr {($low + $high) / 2.0}], graph 0.95 center" \
        "set arrow 1 from graph 0, first $limit to graph 1, first $limit nohead lw 1.5 dt 2 lc rgb 'red'" \
        "set label 2 [quote "limit $limit dB"] at graph 0.02, first $limit offset 0,0.7 textcolor rgb 'red'" \
        "plot [join $plots {, }]"
    return $lines
}

# Script of the noise estimate at every corner as stacked noise-factor terms
proc plots::nf_terms {folder limits run output} {
    lassign [row $limits nf max] limit corners
    set rows {}
    set cells {}
    foreach corner $corners {
        set path [run_folder $folder nf $corner]
        lappend cells [file join $path cells.spice]
        set figures [read_nf_terms [file join $path post.log]]
        lappend rows [list $corner [expr {pow(10.0, [dict get $figures nf_lna_db] / 10.0)}] \
            [dict get $figures term_if] [dict get $figures term_bb] [dict get $figures nf_db]]
    }
    set factor_limit [expr {pow(10.0, $limit / 10.0)}]
    set source "Receiver, [netlists $cells]. An estimate from .noise with the quad at balance"
    set lines [block nf $rows]
    lappend lines {*}[opening $output $run $source] \
        "set title 'Noise figure estimate at each corner, F = F_lna + term_if + term_bb'" \
        "set ylabel 'noise factor F'" "set y2label 'noise figure (dB)'" \
        "set yrange \[0:[expr {max($factor_limit, 1.0) * 1.25}]\]" "set link y2" \
        "set y2tics ('0' 1, '3' 1.995, '4' 2.512, '5' 3.162, '6' 3.981, '7' 5.012, '8' 6.310)" \
        "set ytics nomirror" "set grid noxtics" \
        "set style data histograms" "set style histogram rowstacked" \
        "set style fill solid 0.85 border rgb 'gray30'" "set boxwidth 0.55" \
        "set key top left" \
        "set arrow 1 from graph 0, first $factor_limit to graph 1, first $factor_limit nohead lw 1.5 dt 2 lc rgb 'red'" \
        "set label 1 [quote "limit $limit dB"] at graph 0.98, first $factor_limit right offset 0,0.7 textcolor rgb 'red'" \
        "plot \$nf using 2:xtic(1) title 'F_lna (from nf_lna_db)', '' using 3 title 'term_if', '' using 4 title 'term_bb', '' using 0:(\$2+\$3+\$4):(sprintf('%.2f dB', \$5)) with labels offset 0,0.8 notitle"
    return $lines
}

# Script of phase error against gain mismatch of every mismatch sample
proc plots::iq_phase {folder limits run output} {
    lassign [row $limits iq_phase max] phase_limit corners
    lassign [row $limits iq_gain max] gain_limit
    set samples [iq_sweep::read_values [file join $folder spec values.csv]]
    set lines {}
    set plots {}
    set cells {}
    set count ""
    foreach corner $corners {
        if {![dict exists $samples $corner]} {
            error "plots: [file join $folder spec values.csv] holds no I/Q sample at $corner"
        }
        set entries [dict get $samples $corner]
        if {$count ne "" && [dict size $entries] != $count} {
            error "plots: $corner has [dict size $entries] I/Q samples, the other corners $count"
        }
        set count [dict size $entries]
        set rows {}
        foreach sample [lsort -integer [dict keys $entries]] {
            lappend cells [file join [run_folder $folder iq ${corner}_sample_$sample] cells.spice]
            lappend rows [list [dict get $entries $sample phase] [dict get $entries $sample gain]]
        }
        lappend lines {*}[block iq_$corner $rows]
        lappend plots "\$iq_$corner using 1:2 with points pt 7 ps 0.9 title [quote $corner]"
    }
    set source "Receiver, [netlists $cells]"
    lappend lines {*}[opening $output $run $source] \
        "set label 3 [quote "I/Q balance at 8 MHz, $count mismatch samples at each corner"] at screen 0.5, screen 0.96 center" \
        "set xlabel 'phase error (deg)'" "set ylabel 'gain mismatch (dB)'" \
        "set xrange \[0:[expr {$phase_limit * 1.2}]\]" "set yrange \[0:[expr {$gain_limit * 1.2}]\]" \
        "set tmargin 4" "set key at screen 0.5, screen 0.93 center top horizontal" \
        "set arrow 1 from first $phase_limit, graph 0 to first $phase_limit, graph 1 nohead lw 1.5 dt 2 lc rgb 'red'" \
        "set arrow 2 from graph 0, first $gain_limit to graph 1, first $gain_limit nohead lw 1.5 dt 2 lc rgb 'red'" \
        "set label 1 [quote "limit $phase_limit deg"] at first $phase_limit, graph 0.5 rotate by 90 center offset -1.5,0 textcolor rgb 'red'" \
        "set label 2 [quote "limit $gain_limit dB"] at graph 0.5, first $gain_limit center offset 0,0.7 textcolor rgb 'red'" \
        "plot [join $plots {, }]"
    return $lines
}

# Script of the receiver model's two-tone output with the fitted lines
proc plots::iip3 {folder limits run output} {
    lassign [row $limits iip3 min] limit corners
    set lines {}
    set plots {}
    set colours {'#1f5fa8' '#c0392b' '#2e8b57' '#8e44ad'}
    set low ""
    set high $limit
    set bottom ""
    set top ""
    foreach corner $corners colour [lrange $colours 0 [expr {[llength $corners] - 1}]] {
        set path [run_folder $folder iip3 $corner]
        set sweep [read_iip3_sweep [file join $path iip3_sweep.txt]]
        set fit [read_iip3_fit [file join $path iip3_fit.txt]]
        set iip3 [dict get $fit iip3_dbm]
        set gain [dict get $fit gain_db]
        set start [lindex $sweep 0 0]
        set low [expr {$low eq "" ? $start : min($low, $start)}]
        set high [expr {max($high, $iip3, [lindex $sweep end 0])}]
        foreach level $sweep {
            set least [expr {min([lindex $level 1], [lindex $level 2])}]
            set bottom [expr {$bottom eq "" ? $least : min($bottom, $least)}]
        }
        set top [expr {$top eq "" ? $iip3 + $gain : max($top, $iip3 + $gain)}]
        lappend lines {*}[block sweep_$corner $sweep] \
            {*}[block fit_$corner [list [list $start [expr {$start + $gain}] [expr {3 * $start - 2 * $iip3 + $gain}]] \
                [list $iip3 [expr {$iip3 + $gain}] [expr {$iip3 + $gain}]]]]
        lappend plots \
            "\$sweep_$corner using 1:2 with points pt 7 lc rgb $colour title [quote "$corner fundamental"]" \
            "\$sweep_$corner using 1:3 with points pt 5 lc rgb $colour title [quote [format "%s IM3, IIP3 %.1f dBm" $corner $iip3]]" \
            "\$fit_$corner using 1:2 with lines dt 2 lc rgb $colour notitle" \
            "\$fit_$corner using 1:3 with lines dt 2 lc rgb $colour notitle" \
            "\$fit_$corner every ::1::1 using 1:2 with points pt 6 ps 1.8 lc rgb $colour notitle"
    }
    set source "Receiver model. Dashed, the fitted lines of slope 1 and 3, circled, their intercept"
    lappend lines {*}[opening $output $run $source] \
        "set title 'Two-tone test of the receiver model'" \
        "set xlabel 'input power per tone (dBm)'" "set ylabel 'output power (dBm)'" \
        "set xrange \[[expr {floor($low / 5.0) * 5}]:[expr {ceil(($high + 2) / 5.0) * 5}]\]" \
        "set yrange \[[expr {floor(($bottom - 5) / 10.0) * 10}]:[expr {ceil(($top + 10) / 10.0) * 10}]\]" \
        "set key top left opaque" \
        "set arrow 1 from first $limit, graph 0 to first $limit, graph 1 nohead lw 1.5 dt 2 lc rgb 'red'" \
        "set label 1 [quote "limit $limit dBm"] at first $limit, graph 0.4 offset 0.5,0 textcolor rgb 'red'" \
        "plot [join $plots {, }]"
    return $lines
}

proc plots::main {arguments} {
    variable names
    variable project
    if {[llength $arguments] < 3} {
        error "usage: tclsh doc/plots.tcl RUN_FOLDER RUN_NAME OUTPUT_FOLDER \[PLOT ...\] (plots: $names)"
    }
    set arguments [lassign $arguments folder run output]
    set chosen [expr {[llength $arguments] ? $arguments : $names}]
    foreach name $chosen {
        if {$name ni $names} {
            error "plots: unknown plot '$name' ($names)"
        }
    }
    if {[string trim $run] eq ""} {
        error "plots: the run has no name"
    }
    if {![file isdirectory $folder]} {
        error "plots: run folder $folder is missing"
    }
    if {[auto_execok gnuplot] eq ""} {
        error "plots: gnuplot is not installed (apt-get install gnuplot-nox)"
    }

    set limits [read_limits [file join $project signoff ferit.limits.toml]]
    # Read every input before the first plot is drawn, so that a run with a
    # missing or broken input leaves the older plots as they were
    set scripts [dict create]
    foreach name $chosen {
        puts "plots: reading the inputs of $name from $folder"
        dict set scripts $name [$name $folder $limits $run [file join $output $name.png]]
    }

    file mkdir $output
    dict for {name lines} $scripts {
        draw [file join $output $name.png] $lines
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
