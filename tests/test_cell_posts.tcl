#!/usr/bin/env tclsh
# Tests of the gain scripts of the drawn cells' benches

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root [file dirname $here]

# Write a table of signals sampled every step from zero to stop
proc write_table {path names step stop signals} {
    set channel [open $path w]
    puts $channel [join [concat time $names] " "]
    set count [expr {int(round($stop / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set t [expr {$k * $step}]
        set row [list $t]
        foreach signal $signals {
            lappend row [expr $signal]
        }
        puts $channel [join $row " "]
    }
    close $channel
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Run a post script on a folder; return its output, or raise its error
proc post {script folder} {
    set ::env(SIGNOFF_DIR) $folder
    return [exec [info nameofexecutable] [file join $::root benches $script] 2>@1]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no $name in '$output'"
    }
    return $value
}

set pi [expr {acos(-1.0)}]
set scratch [file join [pwd] build tests cell_posts]
file delete -force $scratch
file mkdir $scratch

puts "test_cell_posts: bb_amp gain"

proc bb_case {name gain} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set w [expr {2 * $::pi * 8e6}]
    write_table [file join $folder bb_amp.dat] {in_d out_d} 0.5e-9 1e-6 [list \
        "0.01 * sin($w * \$t)" "-$gain * 0.01 * sin($w * \$t) + 0.02 + 0.004 * sin(2 * $w * \$t)"]
    write_text [file join $folder bb_amp.win] "start 5e-7\nwindow 5e-7\ntone 8e6\n"
    return $folder
}

harness::check "a gain of 4.5 reads 13.06 dB, inverted and with an offset and a harmonic" {
    harness::close_to [figure [post bb_amp.tcl [bb_case gain 4.5]] gain_db] 13.064 0.01 gain_db
}

harness::check "a loss reads below 0 dB" {
    harness::close_to [figure [post bb_amp.tcl [bb_case loss 0.5]] gain_db] -6.021 0.01 gain_db
}

harness::check "a missing window file fails" {
    set folder [bb_case nowindow 4.5]
    file delete [file join $folder bb_amp.win]
    harness::raises "*no*" {post bb_amp.tcl $folder}
}

puts "test_cell_posts: if_mixer gain"

proc if_case {name gain_i gain_q} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set w_if [expr {2 * $::pi * 808e6}]
    set w_lo [expr {2 * $::pi * 800e6}]
    set w_bb [expr {2 * $::pi * 8e6}]
    write_table [file join $folder if_mixer.dat] {if_d bbi_d bbq_d} 10e-12 375e-9 [list \
        "0.03 * sin($w_if * \$t) + 0.002 * sin($w_lo * \$t)" \
        "$gain_i * 0.03 * sin($w_bb * \$t) + 0.001 * sin($w_lo * \$t)" \
        "$gain_q * 0.03 * cos($w_bb * \$t) + 0.001 * cos(2 * $w_lo * \$t)"]
    write_text [file join $folder if_mixer.keys] "windows 125e-9 125e-9\ntones 808e6 800e6 8e6\n"
    return $folder
}

harness::check "the worse of I and Q is read, in either order" {
    harness::close_to [figure [post if_mixer.tcl [if_case iq 0.8 0.7]] if_gain_db] [expr {20 * log10(0.7)}] 0.01 "Q worse"
    harness::close_to [figure [post if_mixer.tcl [if_case qi 0.7 0.8]] if_gain_db] [expr {20 * log10(0.7)}] 0.01 "I worse"
}

harness::check "a gain of 0.35 is not read as 0.7" {
    set value [figure [post if_mixer.tcl [if_case half 0.35 0.35]] if_gain_db]
    harness::close_to $value [expr {20 * log10(0.35)}] 0.01 if_gain_db
}

harness::check "a table without the Q column fails" {
    set folder [if_case noq 0.8 0.7]
    set channel [open [file join $folder if_mixer.dat] r]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set channel [open [file join $folder if_mixer.dat] w]
    foreach line $lines {
        puts $channel [join [lrange [regexp -all -inline {\S+} $line] 0 2] " "]
    }
    close $channel
    harness::raises "*bbq_d*" {post if_mixer.tcl $folder}
}

exit [harness::summary test_cell_posts]
