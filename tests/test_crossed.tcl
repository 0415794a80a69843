#!/usr/bin/env tclsh
# Tests of the crossed-corner judgement

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
source [file join $here .. benches blocks crossed.tcl]
set cases [file join $here cases]

set channel [open [file join $cases crossed_output.txt] r]
set text [read $channel]
close $channel
set benches {lna_mixer_gain lna_mixer_s11 if_mixer_tran bias_op}
set corners {tt ss_hot ff_cold ff_hot_low}
set runs [crossed::parse_output $text $benches $corners]

harness::check "parse reads every figure of a run" {
    foreach end [dict get $runs {lna_mixer_gain tt} figures irr_db] {
        harness::close_to $end 37.053 1e-9 irr_db
    }
    foreach end [dict get $runs {lna_mixer_gain tt} figures vds_quad_min] {
        harness::close_to $end 0.54159 1e-9 vds_quad_min
    }
    if {[dict size [dict get $runs {lna_mixer_gain tt} figures]] != 5} {
        error "expected 5 figures"
    }
}

harness::check "parse keeps a crashed run as an error" {
    set run [dict get $runs {lna_mixer_gain ff_hot_low}]
    if {![dict exists $run error] || [dict exists $run figures]} {
        error "crash read as $run"
    }
}

harness::check "parse turns nan and a garbled value into errors" {
    foreach corner {tt ss_hot} {
        if {![dict exists $runs [list bias_op $corner] error]} {
            error "bias_op at $corner read as [dict get $runs [list bias_op $corner]]"
        }
    }
}

harness::check "parse reads a span as its two ends" {
    lassign [dict get $runs {lna_mixer_s11 ss_hot} figures s11_db] low high
    harness::close_to $low -14.051 1e-9 low
    harness::close_to $high -13.9 1e-9 high
    lassign [dict get $runs {lna_mixer_s11 tt} figures s11_db] low high
    harness::close_to $low -8.5 1e-9 low
    harness::close_to $high -6.5 1e-9 high
    if {![dict exists $runs {lna_mixer_s11 ff_cold} error]} {
        error "a three-part span was read"
    }
}

harness::check "parse ignores other benches, corners and lines" {
    foreach key {{other_bench tt} {bias_op warm}} {
        if {[dict exists $runs $key]} {
            error "$key was read"
        }
    }
}

harness::check "min and max hold at the bound and fail past it" {
    foreach {value rule bound expected} {
        28 min 28 pass   27.99 min 28 fail   28.01 min 28 pass
        -7 max -7 pass   -6.99 max -7 fail   -7.01 max -7 pass
    } {
        set got [crossed::judge $value $rule $bound]
        if {$got ne $expected} {
            error "$value $rule $bound gave $got"
        }
    }
}

harness::check "a span holds only when both ends hold" {
    foreach {value rule bound expected} {
        {-8 -7.5} max -7 pass   {-8 -6.5} max -7 fail   {-6.5 -8} max -7 fail
        {27 29} min 28 fail     {29 27} min 28 fail     {28 29} min 28 pass
        {2.8 3.2} within {3.0 0.1} pass   {2.8 3.4} within {3.0 0.1} fail   {2.6 3.2} within {3.0 0.1} fail
    } {
        set got [crossed::judge $value $rule $bound]
        if {$got ne $expected} {
            error "$value $rule $bound gave $got"
        }
    }
}

harness::check "within fails on either side" {
    foreach {value expected} {3.0 pass 3.29 pass 2.71 pass 3.31 fail 2.69 fail 6.0 fail 1.5 fail} {
        set got [crossed::judge $value within {3.0 0.10}]
        if {$got ne $expected} {
            error "$value within 3.0 10% gave $got"
        }
    }
}

harness::check "an unknown rule is an error" {
    harness::raises {unknown rule*} {crossed::judge 1 above 0}
}

harness::check "a sum adds figures of two benches" {
    lassign [crossed::value_of $runs {lna_mixer_gain.gain_db if_mixer_tran.cg_db} tt] kind value
    foreach end $value {
        harness::close_to $end 35.28 1e-9 sum
    }
    lassign [crossed::value_of $runs {lna_mixer_gain.gain_db if_mixer_tran.cg_db} ss_hot] kind value
    foreach end $value {
        harness::close_to $end 25.6 1e-9 sum
    }
}

set rules {
    lna_mixer lna_mixer_gain.irr_db min 28 dB "image row"
    lna_mixer lna_mixer_gain.i_stack_ma within {3.0 0.10} mA "stack"
    if_mixer {lna_mixer_gain.gain_db if_mixer_tran.cg_db} min 26 dB "chain"
    bias bias_op.ib_lna_ua within {20 0.10} uA "mirror"
}
set results [crossed::evaluate $runs $rules $corners]

# Find one result
proc state_of {results label corner} {
    foreach result $results {
        if {[lindex $result 1] eq $label && [lindex $result 2] eq $corner} {
            return [lrange $result 3 4]
        }
    }
    error "no result for $label at $corner"
}

harness::check "every check is judged at every corner" {
    if {[llength $results] != 16} {
        error "[llength $results] results"
    }
}

harness::check "passing and failing values are judged" {
    foreach {label corner expected} {
        irr_db tt pass   irr_db ss_hot fail
        i_stack_ma tt pass   i_stack_ma ss_hot fail
        {gain_db + cg_db} tt pass   {gain_db + cg_db} ss_hot fail
        ib_lna_ua ff_cold fail
    } {
        set got [lindex [state_of $results $label $corner] 0]
        if {$got ne $expected} {
            error "$label at $corner gave $got"
        }
    }
}

harness::check "a crashed, absent or garbled run fails as missing" {
    foreach {label corner} {
        irr_db ff_hot_low   {gain_db + cg_db} ff_hot_low   irr_db ff_cold
        ib_lna_ua tt   ib_lna_ua ss_hot   ib_lna_ua ff_hot_low
    } {
        lassign [state_of $results $label $corner] state text
        if {$state ne "fail" || ![string match "missing*" $text]} {
            error "$label at $corner gave $state '$text'"
        }
    }
}

harness::check "a block is met only when all its checks hold" {
    if {[crossed::block_verdict $results lna_mixer tt] ne "met"} {
        error "lna_mixer at tt not met"
    }
    set verdict [crossed::block_verdict $results lna_mixer ss_hot]
    if {$verdict ne "missed: i_stack_ma, irr_db"} {
        error "lna_mixer at ss_hot: $verdict"
    }
    set verdict [crossed::block_verdict $results if_mixer ss_hot]
    if {$verdict ne "missed: gain_db + cg_db"} {
        error "if_mixer at ss_hot: $verdict"
    }
    set verdict [crossed::block_verdict $results if_mixer ff_hot_low]
    if {$verdict ne "missed: lna_mixer_gain failed"} {
        error "if_mixer at ff_hot_low: $verdict"
    }
}

harness::check "the page marks a crashed run and its checks as failures" {
    set channel [file tempfile path crossed_page.md]
    close $channel
    crossed::write_page $path $runs $results [file dirname $path] $corners "commit 0000000" 2026-01-01
    set channel [open $path r]
    set page [read $channel]
    close $channel
    file delete $path
    foreach pattern {
        "*| lna_mixer_gain |*| **failed** |*"
        "*| lna_mixer | irr_db |*| **missing (lna_mixer_gain failed)** |*"
        "*| if_mixer |*| missed: gain_db + cg_db |*"
        "*lna_mixer_gain at ff_hot_low failed: ngspice: Error*"
        "*commit 0000000*"
    } {
        if {![string match $pattern $page]} {
            error "page lacks $pattern"
        }
    }
    if {[string match "*/tmp/run*" $page]} {
        error "page keeps the run folder of an error"
    }
}

harness::check "the checks of the script name its own benches and rules" {
    if {[llength $crossed::rules] % 6 != 0} {
        error "[llength $crossed::rules] words in the checks"
    }
    foreach {block figures rule bound unit reason} $crossed::rules {
        if {$block ni $crossed::blocks || $rule ni {min max within}} {
            error "check '$block $figures $rule'"
        }
        foreach figure $figures {
            if {[lindex [split $figure .] 0] ni $crossed::benches} {
                error "figure $figure is from no bench of the script"
            }
        }
    }
}

exit [harness::summary test_crossed]
