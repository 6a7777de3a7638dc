# Unit currents of the extracted DAC at one corner and mismatch sample, run by
# signoff as a command bench.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. lib]
package require tafso

if {[catch {
    set found [::tafso::modelbench::environment]
    set deck [::tafso::dacunits::deck [dict get $found header] [dict get $found netlist] $::tafso::dacunits::references]
    set text [::tafso::modelbench::simulate [dict get $found dir] $deck]
    dict for {name value} [::tafso::dacunits::units [::tafso::dacunits::currents $text]] {
        puts [format "%s = %.6g" $name $value]
    }
} message]} {
    puts stderr "dac_units.tcl: $message"
    exit 1
}
