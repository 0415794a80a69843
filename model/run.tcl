# Decks of the model's command benches

source [file join [file dirname [file normalize [info script]]] blocks.tcl]

namespace eval run {
    variable root $blocks::root
    variable kit_osdi {mosvar psp103 psp103_nqs r3_cmc}
}

# Read a required environment variable
proc run::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "run: $name is not set; run this through signoff"
    }
    return $::env($name)
}

# Make a folder for one deck, with ngspice's start-up file
proc run::folder {name {with_model 0}} {
    variable root
    variable kit_osdi
    set folder [file join [env SIGNOFF_DIR] $name]
    file mkdir $folder
    set osdi [file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set init "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
    foreach model $kit_osdi {
        append init "osdi [file join $osdi $model.osdi]\n"
    }
    if {$with_model} {
        set compiled [file join $root build ferit_rx.osdi]
        if {![file exists $compiled]} {
            error "run: no compiled model $compiled (make model)"
        }
        append init "osdi $compiled\n"
    }
    set channel [open [file join $folder .spiceinit] w]
    puts -nonewline $channel $init
    close $channel
    file copy -force [env SIGNOFF_NETLIST] [file join $folder cells.spice]
    return $folder
}

# Write a deck from a template: its title, the corner's header and cells, the body
proc run::write_deck {folder template {substitutions {}}} {
    variable root
    if {![file exists $template]} {
        error "run: no deck $template"
    }
    set channel [open $template r]
    set text [read $channel]
    close $channel
    set lines [split $text "\n"]
    set body [string map [concat [list {$ROOT} $root] $substitutions] [join [lrange $lines 1 end] "\n"]]
    set deck "[lindex $lines 0]\n.include [env SIGNOFF_HEADER]\n.include cells.spice\n$body"
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# Start ngspice on a folder's deck in the background; finish collects it
#
# The block benches of one corner are independent, so a command bench starts
# them together, each one ngspice process with one thread, and waits for all.
proc run::start {folder} {
    variable root
    set ::env(ROOT) $root
    puts "run: ngspice in [file tail $folder] at [env SIGNOFF_CORNER]"
    set channel [open |[list sh -c {cd "$1" && exec ngspice -b run.sp > run.log 2>&1} sh $folder] r]
    return [list $folder $channel [clock seconds]]
}

# Wait for a started run and fail on any error in its log
proc run::finish {job} {
    lassign $job folder channel started
    set status [catch {close $channel} message]
    set log [file join $folder run.log]
    if {![file exists $log]} {
        error "run: ngspice in $folder left no log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach pattern {
        {(?i)^\s*error}
        {(?i)simulation\(s\) aborted}
        {(?i)timestep too small}
        {(?i)singular matrix}
        {(?i)no such vector}
        {(?i)failed}
    } {
        if {[regexp -line $pattern $text line]} {
            error "run: ngspice in $folder: [string trim $line]"
        }
    }
    if {$status} {
        error "run: ngspice in $folder exited with an error: $message"
    }
    puts "run: [file tail $folder] done in [expr {[clock seconds] - $started}] s"
}

# Run ngspice on a folder's deck and wait for it
proc run::ngspice {folder} {
    finish [start $folder]
}

# Run the post-processing of a receiver bench on its folder
proc run::post {folder mode} {
    variable root
    set script [file join $root benches post.tcl]
    set saved [env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $script $mode 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    set channel [open [file join $folder post.log] w]
    puts $channel $output
    close $channel
    if {$status} {
        error "run: post $mode in $folder: $output"
    }
    return [file join $folder post.log]
}

# Block benches at this corner, and the model's parameters from them
proc run::blocks {} {
    variable root
    set figures [dict create]

    set jobs {}
    set folders [dict create]
    foreach block {rf if bb} {
        set folder [folder ${block}_block]
        write_deck $folder [file join $root model ${block}_block.sp]
        dict set folders $block $folder
        lappend jobs $block [start $folder]
    }
    set noise [folder noise]
    write_deck $noise [file join $root benches nf.sp]
    lappend jobs noise [start $noise]

    # Collect every run before judging any, so that none is left behind
    set failures {}
    foreach {block job} $jobs {
        if {[catch {finish $job} message]} {
            lappend failures $message
        }
    }
    if {[llength $failures]} {
        error [join $failures "\n"]
    }
    foreach block {rf if bb} {
        set figures [dict merge $figures [blocks::${block}_figures [dict get $folders $block]]]
    }
    set figures [dict merge $figures [blocks::noise_figures [post $noise nf]]]

    blocks::write_parameters [env SIGNOFF_DIR] $figures [env SIGNOFF_CORNER]
    return $figures
}

# Run the model with one or two tones and return the baseband table
proc run::model {name f1 a1 f2 a2 t_settle t_window} {
    variable root
    set folder [folder $name 1]
    file copy -force [file join [env SIGNOFF_DIR] model_card.spice] [file join $folder model_card.spice]
    write_deck $folder [file join $root model model_tones.sp] [list \
        @F1@ $f1 @A1@ $a1 @F2@ $f2 @A2@ $a2 @SETTLE@ $t_settle @WINDOW@ $t_window]
    ngspice $folder
    return [fourier::read_table [file join $folder model.dat]]
}
