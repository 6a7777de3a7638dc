#!/usr/bin/env tclsh
# Usage: tclsh benches/budget/run.tcl ?NETLIST? ?PERIODS?
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require tafso

set root $::tafso::root
set netlist [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build extracted comparator.spice]}]
set periods [expr {[llength $argv] > 1 ? [lindex $argv 1] : 1088}]
set corner tt
set vdd 1.8

proc fail {message} {
    puts stderr "budget: $message"
    exit 1
}

if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
if {![file readable $netlist]} {
    fail "no netlist $netlist (run signoff extract signoff/modulator.toml comparator first)"
}
if {![string is integer -strict $periods] || $periods < 1} {
    fail "bad period count: $periods"
}

# DECK
set folder [file join $root build budget]
file mkdir $folder
set template [file join $root benches budget seven_comparators.sp]
set handle [open $template r]
set deck [read $handle]
close $handle
set deck [string map [list @LIB@ "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" \
    @CORNER@ $corner @NETLIST@ [file normalize $netlist] @VDD@ $vdd @TSTEP@ [expr {15.625e-9 / 100}] @TSTOP@ [expr {15.625e-9 * $periods}]] $deck]
set path [file join $folder seven_comparators.sp]
set handle [open $path w]
puts -nonewline $handle $deck
close $handle

# RUN
set ::env(OMP_NUM_THREADS) 1
set status [catch {exec ngspice -b $path 2>@1} log]
set handle [open [file join $folder run.log] w]
puts $handle $log
close $handle
if {$status} {
    fail "ngspice failed, see build/budget/run.log"
}

# FIGURES
set toggles {edge0 edge1 edge2 edge3 edge4 edge5 edge6}
if {[catch {::tafso::budget::parse $log $periods $toggles} figures]} {
    fail "$figures (see build/budget/run.log)"
}
set transistors 0
set handle [open $netlist r]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\s*[xm]\S*\s.*\msky130_fd_pr__[np]fet} $line]} {
        incr transistors
    }
}
close $handle

puts "netlist = [file tail $netlist]"
puts "transistors = [expr {7 * $transistors}]"
puts "periods = $periods"
puts "cpu_s = [dict get $figures cpu_s]"
puts "cpu_s_per_period = [format %.4f [dict get $figures cpu_s_per_period]]"
puts "timepoints_per_period = [format %.1f [dict get $figures timepoints_per_period]]"
puts "iterations = [dict get $figures iterations]"
