#!/usr/bin/env tclsh
# Usage: tclsh benches/budget/decisions.tcl ?-netlist FILE? ?-periods N? ?-jobs N? ?-nearest N? ?-run 0|1? ?-out DIR?
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require tafso

set root $::tafso::root

proc fail {message} {
    puts stderr "decisions: $message"
    exit 1
}

# OPTIONS
set options [dict create -netlist [file join $root build extracted comparator.spice] \
    -periods 128 -jobs 5 -nearest 3 -run 1 -out [file join $root build budget decisions]]
if {[llength $argv] % 2} {
    fail "options come in pairs"
}
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        fail "unknown option $name"
    }
    dict set options $name $value
}
foreach name {-periods -jobs -nearest} {
    set value [dict get $options $name]
    if {![string is integer -strict $value] || $value < 1} {
        fail "bad $name $value"
    }
}
if {[dict get $options -run] ni {0 1}} {
    fail "bad -run [dict get $options -run] (0 reads the existing run folders)"
}
set periods [dict get $options -periods]
set netlist [file normalize [dict get $options -netlist]]
if {![file readable $netlist]} {
    fail "no netlist $netlist (run signoff extract signoff/modulator.toml comparator first)"
}

# The reference goes first because it takes far longer than any other run.
set reference [::tafso::budget::setting reference]
set runs [dict create reference $reference]
foreach setting [::tafso::settings::grid] {
    dict set runs [::tafso::settings::name $setting] $setting
}
set folder [file normalize [dict get $options -out]]
file mkdir $folder

# RUNS
set template [::tafso::settings::slurp [file join $root benches budget seven_comparators.sp]]
set folders {}
dict for {name setting} $runs {
    set directory [file join $folder $name]
    lappend folders $directory
    if {![dict get $options -run]} {
        continue
    }
    file delete -force $directory
    file mkdir $directory
    ::tafso::settings::spit [file join $directory deck.sp] \
        [::tafso::budget::deck $template $netlist $setting $periods [file join $directory decisions.dat]]
}
set status [dict create]
if {[dict get $options -run]} {
    puts "[llength $folders] runs in $folder, [dict get $options -jobs] at a time"
    set status [::tafso::jobs::run $folders [dict get $options -jobs]]
}

# REFERENCE
proc examine {name setting} {
    global folder periods status
    set directory [file join $folder $name]
    if {[dict exists $status $directory] && [dict get $status $directory]} {
        error "ngspice exited with an error"
    }
    set log [::tafso::jobs::log $directory]
    set figures [::tafso::budget::run_figures $log $setting $periods {}]
    dict set figures metastable [::tafso::budget::metastable [::tafso::budget::latch_levels $log]]
    dict set figures record [::tafso::budget::record [file join $directory decisions.dat] $periods]
    return $figures
}

set results [dict create]
if {[catch {examine reference $reference} figures]} {
    fail "the reference run failed: $figures"
}
dict set results reference $figures
set base [dict get $figures record]
set edges [dict get $base edges]
set sources [::tafso::budget::sines [::tafso::settings::slurp [file join $folder reference deck.sp]]]
set inputs [::tafso::budget::inputs $sources $edges]
set nearest [::tafso::budget::nearest $inputs [dict get $options -nearest]]

# SETTINGS
dict for {name setting} $runs {
    if {$name eq "reference"} {
        continue
    }
    if {[catch {examine $name $setting} figures]} {
        dict set results $name [dict create failure $figures]
        continue
    }
    dict set figures comparison [::tafso::budget::compare $base [dict get $figures record] $nearest]
    dict unset figures record
    dict set results $name $figures
}

# SUMMARY
proc picoseconds {seconds} {
    format %.2f [expr {$seconds * 1e12}]
}

set lines {}
lappend lines "netlist $netlist"
lappend lines "periods $periods, tt, 27 C, [dict size $runs] runs, [dict get $options -nearest] nearest-trip decisions per comparator"
lappend lines "delay errors in ps (run minus reference) over the decisions that match the reference, figures per clock period"
lappend lines ""
lappend lines "nearest-trip decisions of the reference"
lappend lines [format "%-10s %6s %12s %9s %12s" comparator period input_uV decision delay_ps]
foreach entry $nearest {
    lassign $entry comparator period input
    lassign [lindex [dict get $base $comparator] $period] decision delay
    lappend lines [format "%-10s %6d %12.2f %9s %12s" $comparator $period [expr {$input * 1e6}] $decision [picoseconds $delay]]
}

# The slowest decisions of the reference show where each comparator trips.
lappend lines ""
lappend lines "slowest decision of each comparator in the reference"
lappend lines [format "%-10s %6s %12s %9s %12s" comparator period input_uV decision delay_ps]
for {set comparator 0} {$comparator < $::tafso::budget::comparators} {incr comparator} {
    set slowest 0
    set period 0
    foreach entry [dict get $base x$comparator] {
        if {[lindex $entry 1] > [lindex [dict get $base x$comparator] $slowest 1]} {
            set slowest $period
        }
        incr period
    }
    lassign [lindex [dict get $base x$comparator] $slowest] decision delay
    lappend lines [format "%-10s %6d %12.2f %9s %12s" x$comparator $slowest \
        [expr {[lindex $inputs $comparator $slowest] * 1e6}] $decision [picoseconds $delay]]
}
lappend lines ""

set header [format "%-30s %5s %9s %9s %9s %-14s %9s %9s %9s %s" run differ near_worst near_rms worst worst_at points iters cpu_s op]
lappend lines $header
set failures {}
dict for {name figures} $results {
    if {[dict exists $figures failure]} {
        lappend lines [format "%-30s failed: %s" $name [dict get $figures failure]]
        continue
    }
    set row [list [format %-30s $name]]
    if {$name eq "reference"} {
        lappend row [format "%5s %9s %9s %9s %-14s" - - - - -]
    } else {
        set comparison [dict get $figures comparison]
        set differing [dict get $comparison differing]
        if {[llength $differing]} {
            lappend failures $name $differing
        }
        set near_worst -
        set near_rms -
        set worst -
        set worst_at -
        if {[dict exists $comparison near_worst]} {
            set near_worst [picoseconds [lindex [dict get $comparison near_worst] 2]]
            set near_rms [picoseconds [dict get $comparison near_rms]]
        }
        if {[dict exists $comparison worst]} {
            lassign [dict get $comparison worst] comparator period error
            set worst [picoseconds $error]
            set worst_at $comparator/$period
        }
        lappend row [format "%5d %9s %9s %9s %-14s" [llength $differing] $near_worst $near_rms $worst $worst_at]
    }
    set op ok
    if {[llength [dict get $figures metastable]]} {
        set op "ok ([join [dict get $figures metastable]] metastable)"
    }
    lappend row [format "%9.1f %9.1f %9.4f %s" [dict get $figures timepoints_per_period] \
        [dict get $figures iterations_per_period] [dict get $figures cpu_s_per_period] $op]
    if {$name ne "reference" && [dict get $comparison near_compared] != [dict get $comparison near_wanted]} {
        lappend row "(near-trip figures over [dict get $comparison near_compared] of [dict get $comparison near_wanted])"
    }
    lappend lines [join $row " "]
}
foreach {name differing} $failures {
    lappend lines ""
    lappend lines "$name: [llength $differing] decisions differ"
    foreach line [lrange $differing 0 19] {
        lappend lines "  $line"
    }
    if {[llength $differing] > 20} {
        lappend lines "  and [expr {[llength $differing] - 20}] more"
    }
}
::tafso::settings::spit [file join $folder summary.txt] "[join $lines \n]\n"
puts [join $lines \n]
