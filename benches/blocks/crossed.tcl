#!/usr/bin/env tclsh
# Block benches at crossed corners

namespace eval crossed {
    variable config benches/blocks/crossed.toml
    variable page doc/crossed_corners.md
    variable locked {tt ss_cold ss_hot ff_cold}
    variable crossed {ff_hot_low ss_cold_high ss_passive_bcs ff_passive_wcs}
    variable benches {
        lna_mixer_gain lna_mixer_s11 lo_buffer_tran div2_start div2_iq
        if_mixer_tran bb_amp_ac bias_op
    }
    variable blocks {lna_mixer lo_buffer div2 if_mixer bb_amp bias}

    # Corners as the configuration sets them, for the page
    variable corner_table {
        tt             tt 1.2  27  typical
        ss_cold        ss 1.08 -20 wcs
        ss_hot         ss 1.08 85  wcs
        ff_cold        ff 1.32 -20 bcs
        ff_hot_low     ff 1.08 85  typical
        ss_cold_high   ss 1.32 -20 typical
        ss_passive_bcs ss 1.08 85  bcs
        ff_passive_wcs ff 1.32 -20 wcs
    }

    # Checks: block, figures whose sum is judged, rule, bound, unit, reason.
    # A within rule takes the design value and a relative tolerance.
    variable rules {
        lna_mixer lna_mixer_gain.irr_db min 28 dB
            "the image rejection row"
        lna_mixer lna_mixer_s11.s11_db max -7 dB
            "the S11 row"
        lna_mixer lna_mixer_gain.i_stack_ma within {3.0 0.10} mA
            "stack current of 3.0 mA from an ideal 20 uA reference"
        lo_buffer lo_buffer_tran.swing_p_v min 0.5 V
            "0.5 to 0.6 V per side in the plan"
        lo_buffer lo_buffer_tran.swing_n_v min 0.5 V
            "0.5 to 0.6 V per side in the plan"
        lo_buffer lo_buffer_tran.rise_ps max 110 ps
            "the 10-90% edge that the lna_mixer gain bench drives the quad with"
        lo_buffer lo_buffer_tran.fall_ps max 110 ps
            "the 10-90% edge that the lna_mixer gain bench drives the quad with"
        div2 div2_start.rest_ok min 1 ""
            "1 when every output rests within 10% of a rail with the LO idle"
        div2 div2_start.settle_ns max 20 ns
            "rail-to-rail quadrature within 5 degrees, 20 ns after the LO starts, as the startup row asks"
        div2 div2_iq.phase_err_deg max 2 deg
            "the divider's share of the 3 degree I/Q phase row"
        if_mixer {lna_mixer_gain.gain_db if_mixer_tran.cg_db} min 26 dB
            "RF port to baseband, the plan's schematic budget at the worst corner (2 dB above the 24 dB row for extraction)"
        bb_amp bb_amp_ac.out_dc within {0.5 0.20} V
            "0.5 V design level, the mirrored 520 uA and the rppd load each allowed about 10%"
        bb_amp bb_amp_ac.sat_margin min 0.1 V
            "input device saturated with room for the output swing"
        bias bias_op.ib_lna_ua within {20 0.10} uA
            "20 uA sourced to lna_mixer"
        bias bias_op.ib_lo_ua within {20 0.10} uA
            "20 uA sourced to lo_buffer"
        bias bias_op.ib_bbi_ua within {10 0.10} uA
            "10 uA sunk from bb_amp I"
        bias bias_op.ib_bbq_ua within {10 0.10} uA
            "10 uA sunk from bb_amp Q"
    }
}

# Read signoff sim's output into {bench corner} -> figures, or -> an error
proc crossed::parse_output {text benches corners} {
    set runs {}
    foreach line [split $text "\n"] {
        if {![regexp {^(\S+) (\S+): (.*)$} $line -> bench corner rest]} {
            continue
        }
        if {$bench ni $benches || $corner ni $corners} {
            continue
        }
        set figures {}
        set garbled 0
        foreach item [split $rest ","] {
            if {![regexp {^\s*(\w+)=(\S+)\s*$} $item -> name text]
                    || [catch {read_value $text} value]} {
                set garbled 1
                break
            }
            dict set figures $name $value
        }
        if {$garbled} {
            dict set runs [list $bench $corner] [dict create error [string trim $rest]]
        } else {
            dict set runs [list $bench $corner] [dict create figures $figures]
        }
    }
    return $runs
}

# Read a printed value, or the span "low..high" of a figure printed more
# than once, as its lowest and highest value
proc crossed::read_value {text} {
    set ends [split [string map {.. |} $text] |]
    if {[llength $ends] > 2} {
        error "garbled value '$text'"
    }
    foreach end $ends {
        if {![string is double -strict $end] || [string tolower $end] in {nan inf -inf +inf}} {
            error "garbled value '$text'"
        }
    }
    set low [lindex $ends 0]
    set high [lindex $ends end]
    if {$low > $high} {
        return [list $high $low]
    }
    return [list $low $high]
}

# Show a value or its span
proc crossed::value_text {value} {
    lassign $value low high
    set low [format %.4g $low]
    set high [format %.4g $high]
    return [expr {$low eq $high ? $low : "$low..$high"}]
}

# Sum a check's figures at one corner, or say which is missing
proc crossed::value_of {runs figures corner} {
    set low 0.0
    set high 0.0
    foreach figure $figures {
        lassign [split $figure .] bench name
        set key [list $bench $corner]
        if {![dict exists $runs $key]} {
            return [list missing "$bench did not run"]
        }
        set run [dict get $runs $key]
        if {[dict exists $run error]} {
            return [list missing "$bench failed"]
        }
        if {![dict exists $run figures $name]} {
            return [list missing "no $name"]
        }
        lassign [dict get $run figures $name] first last
        set low [expr {$low + $first}]
        set high [expr {$high + $last}]
    }
    return [list value [list $low $high]]
}

# Judge a value at both ends of its span: pass or fail
proc crossed::judge {value rule bound} {
    foreach end [lsort -unique -real $value] {
        if {[judge_one $end $rule $bound] ne "pass"} {
            return fail
        }
    }
    return pass
}

# Judge one number: pass or fail
proc crossed::judge_one {value rule bound} {
    switch -- $rule {
        min {
            return [expr {$value >= $bound ? "pass" : "fail"}]
        }
        max {
            return [expr {$value <= $bound ? "pass" : "fail"}]
        }
        within {
            lassign $bound design tolerance
            set error [expr {abs($value - $design) / abs($design)}]
            return [expr {$error <= $tolerance ? "pass" : "fail"}]
        }
        default {
            error "unknown rule '$rule'"
        }
    }
}

# Judge every check at every corner: list of {block label corner state text}
proc crossed::evaluate {runs rules corners} {
    set results {}
    foreach {block figures rule bound unit reason} $rules {
        set label [check_label $figures]
        foreach corner $corners {
            lassign [value_of $runs $figures $corner] kind found
            if {$kind eq "missing"} {
                lappend results [list $block $label $corner fail "missing ($found)"]
                continue
            }
            set state [judge $found $rule $bound]
            lappend results [list $block $label $corner $state [value_text $found]]
        }
    }
    return $results
}

# Name a check by its figures
proc crossed::check_label {figures} {
    set names {}
    foreach figure $figures {
        lappend names [lindex [split $figure .] 1]
    }
    return [join $names " + "]
}

# Write a rule's bound in words
proc crossed::rule_text {rule bound unit} {
    set unit [expr {$unit eq "" ? "" : " $unit"}]
    switch -- $rule {
        min { return "at least $bound$unit" }
        max { return "at most $bound$unit" }
        within {
            lassign $bound design tolerance
            return "$design$unit within [format %g [expr {100.0 * $tolerance}]]%"
        }
    }
}

# Sum up a block at one corner: "met" or the checks it missed
proc crossed::block_verdict {results block corner} {
    set missed {}
    foreach result $results {
        lassign $result owner label where state text
        if {$owner ne $block || $where ne $corner || $state eq "pass"} {
            continue
        }
        if {[regexp {^missing \((.*)\)$} $text -> why]} {
            lappend missed $why
        } else {
            lappend missed $label
        }
    }
    if {[llength $missed] == 0} {
        return met
    }
    return "missed: [join [lsort -unique $missed] {, }]"
}

# Seconds from a run's deck to the end of its log
proc crossed::run_seconds {folder bench corner} {
    set run [file join $folder $bench spec $bench $corner]
    set deck [file join $run run.sp]
    set log [file join $run run.log]
    if {![file exists $deck] || ![file exists $log]} {
        return ""
    }
    return [expr {[file mtime $log] - [file mtime $deck]}]
}

# Run one bench at every corner, two ngspice runs at a time
proc crossed::run_bench {folder bench corners} {
    variable config
    set out [file join $folder $bench]
    puts "crossed: running $bench at [join $corners {, }]"
    set status [catch {
        exec signoff sim -j 2 $config $bench --corner [join $corners ,] --out $out 2>@1
    } output]
    set channel [open [file join $folder $bench.log] w]
    puts $channel $output
    close $channel
    foreach line [split $output "\n"] {
        if {[string match "$bench *" $line]} {
            puts "  [string range $line 0 150]"
        }
    }
    if {$status} {
        puts "crossed: signoff sim ended with an error for $bench, see [file join $folder $bench.log]"
    }
    return $output
}

# Describe the sources that the run used
proc crossed::source_state {} {
    if {[catch {exec git rev-parse --short HEAD} commit]} {
        return "an unknown commit (git could not be read)"
    }
    set changed {}
    catch {
        foreach line [split [exec git status --porcelain -- cells spice benches/blocks] "\n"] {
            if {[string trim $line] ne ""} {
                lappend changed [string range $line 3 end]
            }
        }
    }
    if {[llength $changed] == 0} {
        return "commit $commit"
    }
    if {[llength $changed] > 1} {
        set changed [list "[join [lrange $changed 0 end-1] {, }] and [lindex $changed end]"]
    }
    return "commit $commit with uncommitted changes in [lindex $changed 0]"
}

# Write the page
proc crossed::write_page {path runs results folder corners source date} {
    variable rules
    variable blocks
    variable benches
    variable corner_table
    variable locked

    set lines {}
    lappend lines "# Crossed corners" ""
    lappend lines "The locked corners pair slow transistors with worst-case passives and a low supply, and fast transistors with best-case passives and a high supply. The specification allows 1.08 to 1.32 V and -20 to 85 C with no trim, so a part can also meet crossings that those four never visit. This page runs the block benches of benches/blocks at four such crossings, and at the locked corners beside them for comparison. These runs are outside the sign-off."
    lappend lines ""
    lappend lines "The page is generated by benches/blocks/crossed.tcl (`make crossed`) with the configuration benches/blocks/crossed.toml, which includes the locked limits so that the locked corners are used exactly as they stand. Do not edit it by hand. The run of $date used $source, with lna_mixer simulated from its extraction with merged fingers (build/merged, as the receiver benches simulate it) and the other blocks from their schematic netlists in build/cells."
    lappend lines ""

    lappend lines "## Corners" ""
    lappend lines "| corner | kind | process | vdd | temperature | res, cap, hbt |"
    lappend lines "|---|---|---|---|---|---|"
    foreach {name process vdd temp passives} $corner_table {
        set kind [expr {$name in $locked ? "locked" : "crossed"}]
        lappend lines "| $name | $kind | $process | $vdd V | $temp C | $passives |"
    }
    lappend lines ""

    lappend lines "## Verdict by block" ""
    lappend lines "A block is met at a corner when every check below holds there. A check whose run failed or whose figure is missing counts as missed."
    lappend lines ""
    lappend lines "| block | [join $corners { | }] |"
    lappend lines "|---|[string repeat ---| [llength $corners]]"
    foreach block $blocks {
        set row "| $block |"
        foreach corner $corners {
            append row " [block_verdict $results $block $corner] |"
        }
        lappend lines $row
    }
    lappend lines ""

    lappend lines "## Checks" ""
    lappend lines "Each check holds one figure, or the sum of two, to what the specification's rows and the plan's budgets need. A missed value is marked in bold."
    lappend lines ""
    lappend lines "| block | figure | need | reason |"
    lappend lines "|---|---|---|---|"
    foreach {block figures rule bound unit reason} $rules {
        lappend lines "| $block | [join $figures { + }] | [rule_text $rule $bound $unit] | $reason |"
    }
    lappend lines ""
    lappend lines "| block | figure | [join $corners { | }] |"
    lappend lines "|---|---|[string repeat ---| [llength $corners]]"
    set seen {}
    foreach result $results {
        lassign $result block label
        if {[list $block $label] in $seen} {
            continue
        }
        lappend seen [list $block $label]
        set row "| $block | $label |"
        foreach other $results {
            lassign $other owner name corner state text
            if {$owner ne $block || $name ne $label} {
                continue
            }
            if {$state eq "pass"} {
                append row " $text |"
            } else {
                append row " **$text** |"
            }
        }
        lappend lines $row
    }
    lappend lines ""

    lappend lines "## Runs" ""
    lappend lines "Every bench ran once at each corner through `signoff sim`, two ngspice runs at a time with one thread each. The time is in seconds from the start of the run's deck to the end of its log, to the nearest second."
    lappend lines ""
    lappend lines "| bench | [join $corners { | }] |"
    lappend lines "|---|[string repeat ---| [llength $corners]]"
    foreach bench $benches {
        set row "| $bench |"
        foreach corner $corners {
            set key [list $bench $corner]
            if {![dict exists $runs $key]} {
                append row " **no result** |"
            } elseif {[dict exists $runs $key error]} {
                append row " **failed** |"
            } else {
                set seconds [run_seconds $folder $bench $corner]
                append row [expr {$seconds eq "" ? " ran |" : " $seconds |"}]
            }
        }
        lappend lines $row
    }
    lappend lines ""
    dict for {key run} $runs {
        if {[dict exists $run error]} {
            lassign $key bench corner
            set message [string map {| /} [dict get $run error]]
            regsub {;? see /\S+$} $message {} message
            lappend lines "- $bench at $corner failed: $message"
        }
    }
    if {[string match "- *" [lindex $lines end]]} {
        lappend lines ""
    }

    lappend lines "## Figures" ""
    lappend lines "Every figure that each bench printed, as signoff sim reports it."
    foreach bench $benches {
        lappend lines "" "### $bench" ""
        set names {}
        foreach corner $corners {
            if {[dict exists $runs [list $bench $corner] figures]} {
                foreach name [dict keys [dict get $runs [list $bench $corner] figures]] {
                    if {$name ni $names} {
                        lappend names $name
                    }
                }
            }
        }
        lappend lines "| figure | [join $corners { | }] |"
        lappend lines "|---|[string repeat ---| [llength $corners]]"
        foreach name $names {
            set row "| $name |"
            foreach corner $corners {
                set key [list $bench $corner]
                if {[dict exists $runs $key figures $name]} {
                    lassign [dict get $runs $key figures $name] low high
                    append row [expr {$low == $high ? " $low |" : " $low..$high |"}]
                } else {
                    append row " **missing** |"
                }
            }
            lappend lines $row
        }
        if {[llength $names] == 0} {
            lappend lines "| **no figure at any corner** |[string repeat { |} [llength $corners]]"
        }
    }

    set channel [open $path w]
    puts $channel [join $lines "\n"]
    close $channel
}

proc crossed::main {argv} {
    variable benches
    variable locked
    variable crossed
    variable rules
    variable page

    set folder [expr {[llength $argv] > 0 ? [lindex $argv 0] : "build/crossed"}]
    file mkdir $folder
    set corners [concat $locked $crossed]
    set source [source_state]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]

    # Run the benches
    set output ""
    foreach bench $benches {
        append output [run_bench $folder $bench $corners] "\n"
    }

    # Note sources that changed while the benches ran
    set after [source_state]
    if {$after ne $source} {
        set source "$source when it started and $after when it ended"
    }

    # Judge and write the page
    set runs [parse_output $output $benches $corners]
    set results [evaluate $runs $rules $corners]
    write_page $page $runs $results $folder $corners $source $date
    puts "crossed: wrote $page"

    set failed 0
    foreach result $results {
        lassign $result block label corner state text
        if {$state ne "pass"} {
            puts "crossed: FAIL $block $label at $corner: $text"
            incr failed
        }
    }
    puts "crossed: [expr {[llength $results] - $failed}] of [llength $results] checks passed, $failed failed"
    return [expr {$failed > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [crossed::main $argv]
}
