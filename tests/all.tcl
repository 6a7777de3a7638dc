#!/usr/bin/env tclsh
# Runs every tests/*.test in its own interpreter and ends with 'N passed, N failed'.
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "*.test"}]
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {![llength $files]} {
    puts "no test files match $pattern"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
foreach file $files {
    set output [file join [pwd] build tests [file rootname [file tail $file]].out]
    file mkdir [file dirname $output]
    set status [catch {exec [info nameofexecutable] $file >& $output} message]
    set handle [open $output r]
    set text [read $handle]
    close $handle
    puts -nonewline $text

    # tcltest's summary line of that file
    if {![regexp -line {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $text -> total ok skip bad]} {
        puts "[file tail $file]: no tcltest summary (exit status $status)"
        incr failed
        continue
    }
    incr passed $ok
    incr failed $bad
    if {$skip > 0} {
        puts "[file tail $file]: $skip cases did not run, counted as failed"
        incr failed $skip
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
