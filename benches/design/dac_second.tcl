#!/usr/bin/env tclsh
# Second calculation of the DAC's unit spread: the sigma that the kit's
# threshold mismatch coefficients predict from each device's gate sensitivity,
# against the spread of seeded samples of benches/dac_units.tcl.

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require tafso

set corners $::tafso::jobs::corners

proc fail {message} {
    puts stderr "dac_second.tcl: $message"
    exit 1
}

# OPTIONS
set defaults [dict create -corner all -seeds 30 -jobs 3 -netlist [file join $root cells dac.spice] \
    -out [file join $root build design dac_second]]
if {[catch {::tafso::jobs::options $defaults $argv} options]} {
    fail "$options; usage: tclsh benches/design/dac_second.tcl ?-corner tt|ss|ff|all? ?-seeds N? ?-netlist FILE? ?-out DIR? ?-jobs N?"
}
set seeds [dict get $options -seeds]
if {![string is integer -strict $seeds] || $seeds < 2} {
    fail "the seed count must be an integer of 2 or more"
}
set netlist [file normalize [dict get $options -netlist]]
if {![file readable $netlist]} {
    fail "cannot read the netlist $netlist"
}
if {[catch {::tafso::jobs::chosen [dict get $options -corner]} chosen]} {
    fail $chosen
}

# SENSITIVITY RUNS
set out [file normalize [dict get $options -out]]
set folders {}
foreach corner $chosen {
    set values [dict get $corners $corner]
    set folder [file join $out $corner sensitivity]
    file mkdir $folder
    set handle [open [file join $root benches design dac_sensitivity.sp] r]
    set body [read $handle]
    close $handle
    set title [lindex [split $body \n] 0]
    set deck "$title\n[::tafso::jobs::header $values]\n.param vdd=[dict get $values vdd]\n.temp [dict get $values temp]\n[join [lrange [split $body \n] 1 end] \n]"
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    ::tafso::jobs::spiceinit $folder
    lappend folders $folder
}
dict for {folder code} [::tafso::jobs::run $folders [dict get $options -jobs]] {
    if {$code} {
        fail "ngspice failed in $folder"
    }
}

# SEEDED SAMPLES
# Each sample is the deck of benches/dac_units.tcl, with the header that turns
# the kit's mismatch on under a fixed seed.
set samples [dict create]
set folders {}
foreach corner $chosen {
    set values [dict get $corners $corner]
    for {set seed 1} {$seed <= $seeds} {incr seed} {
        set folder [file join $out $corner seed$seed]
        file mkdir $folder
        set header [string map {MC_MM_SWITCH=0 MC_MM_SWITCH=1} [::tafso::jobs::header $values]]
        set handle [open [file join $folder header.inc] w]
        puts $handle ".option seed=$seed\n$header\n.param vdd=[dict get $values vdd]\n.temp [dict get $values temp]"
        close $handle
        set handle [open [file join $folder deck.sp] w]
        puts -nonewline $handle [::tafso::dacunits::deck [file join $folder header.inc] $netlist \
            $::tafso::dacunits::references]
        close $handle
        ::tafso::jobs::spiceinit $folder
        dict set samples $corner $seed $folder
        lappend folders $folder
    }
}
dict for {folder code} [::tafso::jobs::run $folders [dict get $options -jobs]] {
    if {$code} {
        fail "ngspice failed in $folder"
    }
}

# TABLE
puts "| corner | n source (%) | p source (%) | unit against mean, predicted (%) | measured, $seeds seeds (%) |"
puts "|---|---|---|---|---|"
foreach corner $chosen {
    set handle [open [file join $out $corner sensitivity run.log] r]
    set text [read $handle]
    close $handle
    set sensitivity [dict create]
    foreach name {n_ua p_ua n_a n_b n_c n_d p_a p_b} {
        dict set sensitivity $name [::tafso::modelbench::figure $text $name]
    }
    set spread [::tafso::dacunits::predicted $sensitivity]
    set errors {}
    dict for {seed folder} [dict get $samples $corner] {
        set units [::tafso::dacunits::units [::tafso::dacunits::currents [::tafso::jobs::log $folder]]]
        foreach bit {0 1 2 3 4 5 6} {
            lappend errors [expr {100 * ([dict get $units unit${bit}_ua] / [dict get $units unit_ua] - 1)}]
        }
    }
    puts [format "| %s | %.4f | %.4f | %.4f | %.4f |" $corner [dict get $spread nfet_pct] [dict get $spread pfet_pct] \
        [dict get $spread unit_pct] [::tafso::dacunits::deviation $errors]]
}
