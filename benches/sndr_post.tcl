# Usage: tclsh benches/sndr_post.tcl [CODES], where CODES defaults to $SIGNOFF_DIR/codes.dat
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require tafso

proc fail {message} {
    puts stderr "sndr_post: $message"
    exit 1
}

if {[llength $argv] > 1} {
    fail "takes at most one argument, the code stream"
}
if {[llength $argv] == 1} {
    set path [lindex $argv 0]
} elseif {[info exists ::env(SIGNOFF_DIR)]} {
    set path [file join $::env(SIGNOFF_DIR) codes.dat]
} else {
    fail "SIGNOFF_DIR is not set and no code stream was given"
}

if {[catch {::tafso::sndr::measure $path} found]} {
    fail $found
}
puts "sndr_db = [format %.3f [dict get $found sndr_db]]"
puts "signal_dbfs = [format %.3f [dict get $found signal_dbfs]]"
