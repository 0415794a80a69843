#!/usr/bin/env tclsh
# Split the div2 supply by device group

set groups {
    enable   {^XME[np]$}
    bias     {^X(M1|M2|M3|M18|M19|M24|R2|R5)$}
    conv     {^XM([4-9]|1[0-3]|2[0-3])$}
    keeper   {^XM1[4-7]$}
    clk1     {^XM[AB]1[np]$}
    clk2     {^XM[AB]2[np]$}
    clkx     {^XMC[12][np]$}
    latch    {^XM[IJKSTU]}
    dummy    {^XM[VW]}
    out1     {^XM[PNQR]1[npef]$}
    out2     {^XM[PNQR]2[np]$}
    outx     {^XMX}
}

lassign $argv source target
set in [open $source]
set text [read $in]
close $in

# Move each device's vdd terminal onto its group's own supply net
set lines {}
set found {}
foreach line [split $text "\n"] {
    set words [split $line " "]
    set name [lindex $words 0]
    foreach {group pattern} $groups {
        if {[regexp $pattern $name]} {
            for {set i 1} {$i <= 4 && $i < [llength $words]} {incr i} {
                if {[lindex $words $i] eq "vdd"} {
                    lset words $i vdd_$group
                }
            }
            set line [join $words " "]
            dict incr found $group
            break
        }
    }
    if {[string match ".ends*" $line]} {
        foreach {group pattern} $groups {
            lappend lines "Vs_$group vdd vdd_$group 0"
        }
    }
    lappend lines $line
}

# Fail when a group matches no device, so a renamed device is never lost
foreach {group pattern} $groups {
    if {![dict exists $found $group]} {
        puts stderr "div2_split: no device of group $group ($pattern) in $source"
        exit 1
    }
}

set out [open $target w]
puts $out [join $lines "\n"]
close $out
puts "div2_split: wrote $target"
