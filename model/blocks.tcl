# Block benches of the receiver model

set model_dir [file dirname [file normalize [info script]]]
source [file join $model_dir .. benches fourier.tcl]
source [file join $model_dir .. benches baseband.tcl]
source [file join $model_dir ip3fit.tcl]

namespace eval blocks {
    variable root [file dirname $::model_dir]
    variable available_r 100.0
}

# Available voltage amplitude in dBV to power per tone in dBm, 100 ohm port
proc blocks::dbv_to_dbm {dbv} {
    variable available_r
    return [expr {$dbv - 10 * log10(2 * $available_r) + 30}]
}

proc blocks::dbm_to_volts {dbm} {
    variable available_r
    return [expr {sqrt(2 * $available_r * 10 ** ($dbm / 10.0 - 3))}]
}

# Phasors {amplitude phase} of the given tones over a window, fitted jointly
# with a slow drift and with the companions that the window also holds
proc blocks::tones {table name frequencies start length {companions {}}} {
    set all $frequencies
    foreach frequency $companions {
        if {$frequency > 0 && [lsearch -real $all $frequency] < 0} {
            lappend all $frequency
        }
    }
    set times [fourier::column $table time]
    set phasors [fourier::project_tones $times [fourier::column $table $name] \
        $all $start [expr {$start + $length}]]
    return [lrange $phasors 0 [expr {[llength $frequencies] - 1}]]
}

# Amplitude of one tone, with its harmonics and the companions fitted alongside
proc blocks::amplitude {table name frequency start length {companions {}}} {
    set harmonics [list [expr {2 * $frequency}] [expr {3 * $frequency}]]
    return [lindex [tones $table $name [list $frequency] $start $length [concat $harmonics $companions]] 0 0]
}

# One key of a keys file as a number, failing when it is absent
proc blocks::key {keys name {index 0}} {
    if {![dict exists $keys $name]} {
        error "blocks: no key '$name'"
    }
    set values [dict get $keys $name]
    if {$index >= [llength $values]} {
        error "blocks: key '$name' has no value $index"
    }
    return [lindex $values $index]
}

# Two-tone records of one output: lower and upper side, and the cubic's sign
#
# levels is a list of {input_f1_amplitude input_f2_amplitude start} and the
# output is projected at f1, f2, 2 f1 - f2 and 2 f2 - f1 in each window.
proc blocks::two_tone {table name levels f1 f2 length {companions {}}} {
    set measured {}
    foreach level $levels {
        lassign $level input_1 input_2 start
        lappend measured [list $input_1 $input_2 [two_tone_phasors $table $name $f1 $f2 $start $length $companions]]
    }
    return [two_tone_fit $name $measured]
}

# Phasors at f1, f2, 2 f1 - f2 and 2 f2 - f1 over one window
proc blocks::two_tone_phasors {table name f1 f2 start length {companions {}}} {
    set products [list $f1 $f2 [expr {2*$f1 - $f2}] [expr {2*$f2 - $f1}]]
    set second [list [expr {$f2 - $f1}] [expr {2*$f1}] [expr {2*$f2}] [expr {$f1 + $f2}]]
    return [tones $table $name $products $start $length [concat $second $companions]]
}

# Intercept and sign from {input_1 input_2 {fund_1 fund_2 im3_low im3_high}} per level
proc blocks::two_tone_fit {name measured} {
    set lower {}
    set upper {}
    set signs {}
    foreach level $measured {
        lassign $level input_1 input_2 phasors
        lassign $phasors fund_1 fund_2 im3_low im3_high
        foreach phasor $phasors {
            if {[lindex $phasor 0] <= 0} {
                error "blocks: $name has no output at one of its two-tone products"
            }
        }
        set input_db [expr {([fourier::db $input_1] + [fourier::db $input_2]) / 2}]
        lappend lower [list $input_db [fourier::db [lindex $fund_1 0]] [fourier::db [lindex $im3_low 0]]]
        lappend upper [list $input_db [fourier::db [lindex $fund_2 0]] [fourier::db [lindex $im3_high 0]]]
        # A product near quadrature (a cubic with memory) counts as compressive,
        # so that in the model it adds to the other stages' products
        if {[catch {ip3fit::sign_of_cubic $fund_1 $fund_2 $im3_low} sign]} {
            if {![string match "*sign unclear*" $sign]} {
                error $sign
            }
            set sign -1
        }
        lappend signs $sign
    }
    set fit [ip3fit::worst [ip3fit::intercept $lower] [ip3fit::intercept $upper]]
    dict set fit sign [lindex $signs end]
    dict set fit signs $signs
    dict set fit from_slopes 1
    dict set fit lower $lower
    dict set fit upper $upper
    return $fit
}

# Lowest intercept implied by any single level, side and output
#
# Each level gives input + (fundamental - IM3) / 2 in dB, the intercept of a
# pure cubic through that one point. Taken as compressive.
proc blocks::single_level_bound {measured} {
    set lowest {}
    foreach level $measured {
        lassign $level input_1 input_2 phasors
        lassign $phasors fund_1 fund_2 im3_low im3_high
        foreach input [list $input_1 $input_2] fund [list $fund_1 $fund_2] im3 [list $im3_low $im3_high] {
            if {[lindex $im3 0] <= 0 || [lindex $fund 0] <= 0} {
                error "blocks: a two-tone product is missing"
            }
            set intercept [expr {[fourier::db $input] + ([fourier::db [lindex $fund 0]] - [fourier::db [lindex $im3 0]]) / 2}]
            if {$lowest eq "" || $intercept < $lowest} {
                set lowest $intercept
            }
        }
    }
    if {$lowest eq ""} {
        error "blocks: no levels for a bound"
    }
    return [dict create iip3_db $lowest sign -1 from_slopes 0]
}

# Remove from an output product what its input already carried at that product
#
# A block's input node is never a clean two-tone, because the block's own
# nonlinear input loads its source. The path's gain at the product is taken
# as at the neighbouring tone, so the input's product is passed through at
# that gain and subtracted.
proc blocks::deembed {output_product input_product output_tone input_tone} {
    set pi [expr {acos(-1.0)}]
    lassign $output_product a_out p_out
    lassign $input_product a_in p_in
    set gain [expr {[lindex $output_tone 0] / [lindex $input_tone 0]}]
    set shift [expr {[lindex $output_tone 1] - [lindex $input_tone 1]}]
    set x [expr {$a_out * cos($p_out*$pi/180) - $gain * $a_in * cos(($p_in + $shift)*$pi/180)}]
    set y [expr {$a_out * sin($p_out*$pi/180) - $gain * $a_in * sin(($p_in + $shift)*$pi/180)}]
    return [list [expr {hypot($x, $y)}] [expr {atan2($y, $x) * 180 / $pi}]]
}

# RF section: wanted and image gains, tank shape and intercept at the IF
proc blocks::rf_figures {folder} {
    set keys [fourier::read_keys [file join $folder rf_block.keys] \
        {f_tank q_tank r_tank want image pair_1 pair_2 pair_3 pair_4 window tones power_mw}]
    set table [fourier::read_table [file join $folder rf_block.dat]]
    set length [key $keys window]
    lassign [dict get $keys tones] f_rf f_image f_one f_two f_lo

    lassign [dict get $keys want] start available
    set lo_products [list [expr {$f_lo / 2}] $f_lo [expr {1.5 * $f_lo}]]
    set wanted [amplitude $table if_d [expr {$f_rf - $f_lo}] $start $length $lo_products]
    lassign [dict get $keys image] start available_image
    set image [amplitude $table if_d [expr {$f_lo - $f_image}] $start $length $lo_products]
    if {$wanted <= 0 || $image <= 0} {
        error "blocks: the RF section has no IF output"
    }
    set levels {}
    foreach pair {pair_1 pair_2 pair_3 pair_4} {
        lassign [dict get $keys $pair] start amplitude
        lappend levels [list $amplitude $amplitude $start]
    }
    set fit [two_tone $table if_d $levels [expr {$f_one - $f_lo}] [expr {$f_two - $f_lo}] $length $lo_products]

    set figures [dict create]
    dict set figures a_rf [expr {$wanted / $available}]
    dict set figures a_image [expr {$image / $available_image}]
    dict set figures iip3_rf [expr {10 ** ([dict get $fit iip3_db] / 20.0)}]
    dict set figures sign_rf [dict get $fit sign]
    dict set figures iip3_rf_dbm [dbv_to_dbm [dict get $fit iip3_db]]
    dict set figures power_lna_mixer_mw [key $keys power_mw]
    foreach name {f_tank q_tank r_tank} {
        dict set figures $name [key $keys $name]
    }
    dict set figures fit_rf $fit
    return $figures
}

# IF mixers: IF to baseband-node gain and intercept, worse of I and Q
proc blocks::if_figures {folder} {
    set keys [fourier::read_keys [file join $folder if_block.keys] \
        {gain pair_1 pair_2 pair_3 window tones power_mw}]
    set table [fourier::read_table [file join $folder if_block.dat]]
    set length [key $keys window]
    lassign [dict get $keys tones] f_if f_one f_two f_lo2

    set lo_products [list $f_lo2 [expr {2 * $f_lo2}] [expr {3 * $f_lo2}]]
    set start [key $keys gain]
    set input [amplitude $table if_d $f_if $start $length $lo_products]
    if {$input <= 0} {
        error "blocks: no IF test tone"
    }
    set gains {}
    foreach name {bbi_d bbq_d} {
        lappend gains [expr {[amplitude $table $name [expr {$f_if - $f_lo2}] $start $length $lo_products] / $input}]
    }

    set f1 [expr {$f_one - $f_lo2}]
    set f2 [expr {$f_two - $f_lo2}]
    set images [list [expr {$f_lo2 - $f1}] [expr {$f_lo2 - $f2}]]
    set measured [dict create bbi_d {} bbq_d {}]
    foreach pair {pair_1 pair_2 pair_3} {
        set start [key $keys $pair]
        lassign [two_tone_phasors $table if_d $f_one $f_two $start $length [concat $images $lo_products]] \
            if_1 if_2 if_low if_high
        foreach name {bbi_d bbq_d} {
            lassign [two_tone_phasors $table $name $f1 $f2 $start $length $lo_products] \
                bb_1 bb_2 bb_low bb_high
            set bb_low [deembed $bb_low $if_low $bb_1 $if_1]
            set bb_high [deembed $bb_high $if_high $bb_2 $if_2]
            dict lappend measured $name [list [lindex $if_1 0] [lindex $if_2 0] \
                [list $bb_1 $bb_2 $bb_low $bb_high]]
        }
    }
    # The passive mixers' products need not follow the cubic slope: at low
    # levels others of similar size share their bins, and near 300 mV the
    # switches clip. Where the slopes fail, the lowest intercept that any
    # single level implies stands in, which overstates their share.
    if {[catch {
        set fit_i [two_tone_fit bbi_d [dict get $measured bbi_d]]
        set fit_q [two_tone_fit bbq_d [dict get $measured bbq_d]]
        set fit [expr {[dict get $fit_q iip3_db] < [dict get $fit_i iip3_db] ? $fit_q : $fit_i}]
        dict set fit from_slopes 1
    } message]} {
        if {![string match "ip3fit: * slope *" $message]} {
            error $message
        }
        puts "blocks: IF mixers, $message; taking the lowest single-level intercept"
        set fit [single_level_bound [concat [dict get $measured bbi_d] [dict get $measured bbq_d]]]
    }

    set figures [dict create]
    dict set figures a_if [fourier::worst_min $gains]
    dict set figures iip3_if [expr {10 ** ([dict get $fit iip3_db] / 20.0)}]
    dict set figures sign_if [dict get $fit sign]
    dict set figures if_from_slopes [dict get $fit from_slopes]
    dict set figures fit_if $fit
    foreach block {lo_buffer div2 bb_amp bias} value [dict get $keys power_mw] {
        dict set figures power_${block}_mw $value
    }
    return $figures
}

# Baseband amplifier: gain into its loads, output impedance and intercept
proc blocks::bb_figures {folder} {
    set keys [fourier::read_keys [file join $folder bb_block.keys] \
        {v_out g_out c_out gain pair_1 pair_2 pair_3 window tones}]
    set table [fourier::read_table [file join $folder bb_block.dat]]
    set length [key $keys window]
    lassign [dict get $keys tones] f_gain f_one f_two

    set start [key $keys gain]
    set input [amplitude $table in_d $f_gain $start $length]
    set output [amplitude $table out_d $f_gain $start $length]
    if {$input <= 0} {
        error "blocks: no baseband test tone"
    }

    set measured {}
    foreach pair {pair_1 pair_2 pair_3} {
        set start [key $keys $pair]
        lassign [two_tone_phasors $table in_d $f_one $f_two $start $length] in_1 in_2 in_low in_high
        lassign [two_tone_phasors $table out_d $f_one $f_two $start $length] out_1 out_2 out_low out_high
        set out_low [deembed $out_low $in_low $out_1 $in_1]
        set out_high [deembed $out_high $in_high $out_2 $in_2]
        lappend measured [list [lindex $in_1 0] [lindex $in_2 0] [list $out_1 $out_2 $out_low $out_high]]
    }
    # The amplifier's products lie 60 to 90 dB under its tones, near the
    # floor of the integration, so where their slope check fails the
    # lowest single-level intercept stands in, as for the IF mixers
    if {[catch {two_tone_fit out_d $measured} fit]} {
        if {![string match "ip3fit: * slope *" $fit]} {
            error $fit
        }
        puts "blocks: baseband amplifier, $fit; taking the lowest single-level intercept"
        set fit [single_level_bound $measured]
    }

    set g_out [key $keys g_out]
    if {$g_out <= 0} {
        error "blocks: baseband output conductance $g_out is not positive"
    }
    set r_out [expr {1.0 / $g_out}]
    set r_load 10e3
    set figures [dict create]
    dict set figures a_bb [expr {$output / $input}]
    dict set figures iip3_bb [expr {10 ** ([dict get $fit iip3_db] / 20.0)}]
    dict set figures sign_bb [dict get $fit sign]
    dict set figures bb_from_slopes [dict get $fit from_slopes]
    dict set figures r_out $r_out
    dict set figures c_out [expr {max([key $keys c_out], 0.0)}]
    dict set figures i_out [expr {[key $keys v_out] * (1.0 / $r_out + 1.0 / $r_load)}]
    dict set figures r_load $r_load
    dict set figures c_load 1e-12
    dict set figures fit_bb $fit
    return $figures
}

# Noise factor terms from the nf bench's post-processing output
proc blocks::noise_figures {log} {
    if {![file exists $log]} {
        error "blocks: no noise report $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set figures [dict create]
    foreach name {nf_lna_db term_if term_bb} {
        if {![regexp -line "^$name = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            error "blocks: $log has no figure $name"
        }
        dict set figures $name $value
    }
    dict set figures f_lna [expr {10 ** ([dict get $figures nf_lna_db] / 10.0)}]
    return $figures
}

# Parameters that the model takes, in the order of the model's file
proc blocks::model_parameters {} {
    return {a_rf a_image iip3_rf sign_rf a_if iip3_if sign_if a_bb iip3_bb sign_bb
        r_out c_out i_out r_load c_load f_tank q_tank r_tank f_lna term_if term_bb}
}

# Write the model card and a plain list of the parameters
proc blocks::write_parameters {folder figures corner} {
    set card ".model ferit_model ferit_rx"
    set listing "# model parameters at $corner, from the block benches in this folder\n"
    foreach name [model_parameters] {
        if {![dict exists $figures $name]} {
            error "blocks: no value for model parameter $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value]} {
            error "blocks: model parameter $name is '$value'"
        }
        append card [format "\n+ %s=%.6g" $name $value]
        append listing [format "%s %.6g\n" $name $value]
    }
    set channel [open [file join $folder model_card.spice] w]
    puts $channel "* FERIT model card at $corner, written by model/blocks.tcl\n$card"
    close $channel
    set channel [open [file join $folder model_parameters.txt] w]
    puts -nonewline $channel $listing
    close $channel
}

# Series R and C whose impedance is v/i at one frequency
#
# v and i are phasors {amplitude phase_degrees}, i flowing into the load. A
# load that is not capacitive there, or a missing current, is an error.
proc blocks::series_rc {v i frequency} {
    lassign $v v_amplitude v_phase
    lassign $i i_amplitude i_phase
    if {![string is double -strict $v_amplitude] || ![string is double -strict $i_amplitude]
        || ![string is double -strict $v_phase] || ![string is double -strict $i_phase]} {
        error "blocks: a phasor is not a pair of numbers"
    }
    if {$i_amplitude <= 0 || $v_amplitude <= 0} {
        error "blocks: no current or no voltage at $frequency Hz"
    }
    set pi [expr {acos(-1.0)}]
    set magnitude [expr {$v_amplitude / $i_amplitude}]
    set angle [expr {($v_phase - $i_phase) * $pi / 180.0}]
    set r [expr {$magnitude * cos($angle)}]
    set x [expr {$magnitude * sin($angle)}]
    if {$x >= 0} {
        error "blocks: the load is not capacitive at $frequency Hz (reactance $x ohm)"
    }
    return [list $r [expr {-1.0 / (2.0 * $pi * $frequency * $x)}]]
}
