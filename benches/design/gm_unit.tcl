#!/usr/bin/env tclsh
# usage: tclsh benches/design/gm_unit.tcl ?-corner all|tt|ss|ff? ?-netlist FILE? ?-out DIR? ?-ib A? ?-it A?
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require tafso

set root $::tafso::root
set options [dict create -corner all -netlist [file join $root cells gm_unit.spice] \
    -out [file join $root build design gm_unit] -ib 2e-6 -it 2e-6]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "gm_unit.tcl: unknown option $name"
        exit 1
    }
    dict set options $name $value
}
foreach name {-ib -it} {
    set value [dict get $options $name]
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "gm_unit.tcl: $name $value is not a positive current"
        exit 1
    }
}
if {![file readable [dict get $options -netlist]]} {
    puts stderr "gm_unit.tcl: no netlist [dict get $options -netlist]"
    exit 1
}
set corners [::tafso::gmid::corners]
if {[dict get $options -corner] ne "all"} {
    if {![dict exists $corners [dict get $options -corner]]} {
        puts stderr "gm_unit.tcl: unknown corner [dict get $options -corner]"
        exit 1
    }
    set corners [dict filter $corners key [dict get $options -corner]]
}
set template [read [set handle [open [file join $root benches design gm_unit_char.sp]]]]
close $handle

# RUNS
set channels {}
dict for {name corner} $corners {
    set folder [file join [dict get $options -out] $name]
    file mkdir $folder
    lassign [::tafso::gmid::models $corner] lines
    set handle [open [file join $folder models.spice] w]
    puts $handle [join $lines \n]
    puts $handle ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]"
    close $handle
    file copy -force [dict get $options -netlist] [file join $folder netlist.spice]
    set deck [string map [list ib=2u ib=[dict get $options -ib] it=2u it=[dict get $options -it]] $template]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    dict set channels $name [open "|sh -c {cd [list $folder] && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1}" r]
}

# TABLE
puts "| corner | Gm (uA/V) | Rout (Mohm) | DC gain (dB) | Gm at 64 MHz, relative and phase (deg) | Gm from 1 to 500 MHz, relative | supply (uA) | output CM current (uA) | HD3 at 0.1 / 0.2 / 0.25 / 0.3 V (dB) |"
puts "|---|---|---|---|---|---|---|---|---|"
dict for {name channel} $channels {
    set text [read $channel]
    if {[catch {close $channel} message] || [llength [::tafso::modelbench::errors $text]]} {
        puts stderr "gm_unit.tcl: $name failed: [lindex [::tafso::modelbench::errors $text] 0] $message"
        exit 1
    }
    foreach figure {gm_uav rout_mohm supply_ua output_cm_ua ratio_64meg phase_64meg_deg ratio_low ratio_high} {
        set $figure [::tafso::modelbench::figure $text $figure]
    }
    set hd3 {}
    set firsts [regexp -all -inline -line {^ 1\s+\S+\s+(\S+)} $text]
    set thirds [regexp -all -inline -line {^ 3\s+\S+\s+(\S+)} $text]
    foreach {- first} $firsts {- third} $thirds {
        lappend hd3 [format %.1f [expr {20 * log10($third / $first)}]]
    }
    if {[llength $hd3] != 4} {
        puts stderr "gm_unit.tcl: $name gave [llength $hd3] Fourier results, not 4"
        exit 1
    }
    set rout_mohm [expr {abs($rout_mohm)}]
    set gain [expr {20 * log10($gm_uav * $rout_mohm)}]
    puts [format "| %s | %.1f | %.2f | %.1f | %.3f, %.1f | %.3f to %.3f | %.1f | %.2f | %s |" $name $gm_uav $rout_mohm $gain \
        $ratio_64meg $phase_64meg_deg $ratio_low $ratio_high $supply_ua $output_cm_ua [join $hd3 " / "]]
}
