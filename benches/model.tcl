# tafso's prediction against ngspice on the extracted cell, run by signoff as
# a command bench at each corner, supply and temperature: `tclsh
# benches/model.tcl gm` for the unit transconductance, `gbw` for the front-end
# OTA's gain-bandwidth.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require tafso

if {[catch {
    puts [::tafso::modelbench::bench [lindex $argv 0]]
} message]} {
    puts stderr "model.tcl: $message"
    exit 1
}
