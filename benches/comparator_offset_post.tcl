# Usage: tclsh benches/comparator_offset_post.tcl [RECORD], where RECORD defaults to $SIGNOFF_DIR/comparator_offset.txt
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require tafso

proc fail {message} {
    puts stderr "comparator_offset_post: $message"
    exit 1
}

proc millivolts {volts} {
    regsub {^-(0\.0+)$} [format %.4f [expr {$volts * 1e3}]] {\1}
}

if {[llength $argv] > 1} {
    fail "takes at most one argument, the record"
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set path [file join $::env(SIGNOFF_DIR) comparator_offset.txt]
} else {
    fail "SIGNOFF_DIR is not set and no record was given"
}

if {[catch {::tafso::trip::measure $path} found]} {
    fail $found
}
puts "offset_mv = [millivolts [dict get $found offset]]"
puts "hysteresis_mv = [millivolts [dict get $found hysteresis]]"
