package require Tcl 8.6
package provide tafso 0.1

namespace eval ::tafso {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
}

# MODULES
foreach module {sizes netlist wrdata trip budget loop gmid predict modelbench settings sndr jobs noise dacunits} {
    source [file join [file dirname [info script]] $module.tcl]
}
