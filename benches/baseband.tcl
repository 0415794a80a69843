# Baseband figures of the receiver

source [file join [file dirname [info script]] fourier.tcl]

namespace eval baseband {}

# Read the window file that a deck writes
proc baseband::read_windows {path} {
    return [fourier::read_keys $path {wanted v_avail f_bb}]
}

# Amplitude and phase of the I and Q outputs over one window, with the
# slow settling of the output level fitted out
proc baseband::tones {table frequency window} {
    if {[llength $window] != 2} {
        error "baseband: a window needs a start and a stop, got '$window'"
    }
    lassign $window start stop
    set times [fourier::column $table time]
    set result [dict create]
    foreach name {out_i out_q} {
        dict set result $name [fourier::project_detrended $times [fourier::column $table $name] $frequency $start $stop]
    }
    return $result
}

# Conversion gain, image rejection and I/Q balance
#
# cg_db is the lower of I and Q over the available voltage, irr_db the worse
# of I and Q, and the balance errors are magnitudes.
proc baseband::analyse {table windows} {
    set frequency [lindex [dict get $windows f_bb] 0]
    set available [lindex [dict get $windows v_avail] 0]
    if {$available <= 0} {
        error "baseband: available voltage must be positive"
    }

    set wanted [tones $table $frequency [dict get $windows wanted]]
    lassign [dict get $wanted out_i] amplitude_i phase_i
    lassign [dict get $wanted out_q] amplitude_q phase_q

    set figures [dict create]
    dict set figures cg_i_db [fourier::db [expr {$amplitude_i / $available}]]
    dict set figures cg_q_db [fourier::db [expr {$amplitude_q / $available}]]
    dict set figures cg_db [fourier::worst_min [list [dict get $figures cg_i_db] [dict get $figures cg_q_db]]]
    dict set figures gain_err_db [expr {abs([fourier::db [expr {$amplitude_i / $amplitude_q}]])}]
    set spacing [fourier::phase_diff $phase_i $phase_q]
    dict set figures iq_spacing_deg $spacing
    dict set figures phase_err_deg [expr {abs(abs($spacing) - 90.0)}]

    if {[dict exists $windows image]} {
        set image [tones $table $frequency [dict get $windows image]]
        set rejection {}
        foreach name {out_i out_q} {
            set wanted_amplitude [lindex [dict get $wanted $name] 0]
            set image_amplitude [lindex [dict get $image $name] 0]
            if {$image_amplitude <= 0} {
                error "baseband: image output of $name is zero"
            }
            lappend rejection [fourier::db [expr {$wanted_amplitude / $image_amplitude}]]
        }
        dict set figures irr_i_db [lindex $rejection 0]
        dict set figures irr_q_db [lindex $rejection 1]
        dict set figures irr_db [fourier::worst_min $rejection]
    }
    return $figures
}

# Gain of the image path alone, from a run with the image tone only
proc baseband::image_gains {table windows} {
    foreach key {image v_avail f_bb} {
        if {![dict exists $windows $key]} {
            error "baseband: the window file has no '$key'"
        }
    }
    set available [lindex [dict get $windows v_avail] 0]
    if {$available <= 0} {
        error "baseband: available voltage must be positive"
    }
    set image [tones $table [lindex [dict get $windows f_bb] 0] [dict get $windows image]]
    set figures [dict create]
    foreach name {out_i out_q} side {i q} {
        dict set figures image_${side}_db [fourier::db [expr {[lindex [dict get $image $name] 0] / $available}]]
    }
    return $figures
}
