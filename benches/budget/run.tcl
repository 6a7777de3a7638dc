#!/usr/bin/env tclsh
# Usage: tclsh benches/budget/run.tcl ?NETLIST? ?PERIODS? ?SETTING? (the stage settings by default)
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require tafso

set root $::tafso::root
set netlist [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root build extracted comparator.spice]}]]
set periods [expr {[llength $argv] > 1 ? [lindex $argv 1] : 1088}]
set name [expr {[llength $argv] > 2 ? [lindex $argv 2] : [::tafso::settings::name [::tafso::settings::stage]]}]

proc fail {message} {
    puts stderr "budget: $message"
    exit 1
}

if {![file readable $netlist]} {
    fail "no netlist $netlist (run signoff extract signoff/modulator.toml comparator first)"
}
if {[catch {::tafso::budget::setting $name} setting]} {
    fail $setting
}

# DECK
set folder [file join $root build budget]
file mkdir $folder
set template [::tafso::settings::slurp [file join $root benches budget seven_comparators.sp]]
if {[catch {::tafso::budget::deck $template $netlist $setting $periods} deck]} {
    fail $deck
}
set path [file join $folder seven_comparators.sp]
::tafso::settings::spit $path $deck

# RUN
# ngspice writes model warnings into its working folder, so it runs in the run folder.
set ::env(OMP_NUM_THREADS) 1
cd $folder
set status [catch {exec ngspice -b $path 2>@1} log]
::tafso::settings::spit [file join $folder run.log] "$log\n"
if {$status} {
    fail "ngspice failed, see build/budget/run.log"
}

# FIGURES
if {[catch {::tafso::budget::run_figures $log $setting $periods [::tafso::budget::toggles]} figures]} {
    fail "$figures (see build/budget/run.log)"
}
proc transistors {text} {
    regexp -all -nocase -line {^\s*[xm]\S*\s.*\msky130_fd_pr__[np]fet} $text
}
set count [expr {7 * [transistors [::tafso::settings::slurp $netlist]] + [transistors $template]}]

puts "netlist = [file tail $netlist]"
puts "setting = [::tafso::settings::name $setting]"
puts "transistors = $count"
puts "periods = $periods"
puts "operating_point = ok"
puts "cpu_s = [dict get $figures cpu_s]"
puts "cpu_s_per_period = [format %.4f [dict get $figures cpu_s_per_period]]"
puts "timepoints_per_period = [format %.1f [dict get $figures timepoints_per_period]]"
puts "iterations = [dict get $figures iterations]"
puts "iterations_per_period = [format %.1f [dict get $figures iterations_per_period]]"
