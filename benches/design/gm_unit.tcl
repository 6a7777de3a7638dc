#!/usr/bin/env tclsh
# usage: tclsh benches/design/gm_unit.tcl ?-corner all|tt|ss|ff? ?-samples N? ?-jobs N? ?-netlist FILE? ?-out DIR? ?-ib A? ?-it A?
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require tafso
package require math::statistics

set root $::tafso::root
set hd3_target -57   ;# dB at 0.3 V, the unit's target in the plan
set options [dict create -corner all -samples 0 -jobs 4 -netlist [file join $root cells gm_unit.spice] \
    -out [file join $root build design gm_unit] -ib 2e-6 -it 2e-6]
foreach {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "gm_unit.tcl: unknown option $name"
        exit 1
    }
    dict set options $name $value
}
foreach name {-ib -it} {
    set value [dict get $options $name]
    if {![string is double -strict $value] || $value <= 0} {
        puts stderr "gm_unit.tcl: $name $value is not a positive current"
        exit 1
    }
}
foreach name {-samples -jobs} {
    set value [dict get $options $name]
    if {![string is integer -strict $value] || $value < ($name eq "-jobs")} {
        puts stderr "gm_unit.tcl: $name $value is not a count"
        exit 1
    }
}
if {![file readable [dict get $options -netlist]]} {
    puts stderr "gm_unit.tcl: no netlist [dict get $options -netlist]"
    exit 1
}
set corners [::tafso::gmid::corners]
if {[dict get $options -corner] ne "all"} {
    if {![dict exists $corners [dict get $options -corner]]} {
        puts stderr "gm_unit.tcl: unknown corner [dict get $options -corner]"
        exit 1
    }
    set corners [dict filter $corners key [dict get $options -corner]]
}
set template [read [set handle [open [file join $root benches design gm_unit_char.sp]]]]
close $handle

# JOBS
# Every run folder gets the sign-off's ngspice settings, as the tables do.
# With -samples, each corner runs that many mismatch draws of its _mm section
# with fixed seeds 1 to N instead of one nominal run.
set jobs {}
dict for {name corner} $corners {
    set samples [dict get $options -samples]
    if {$samples == 0} {
        lappend jobs [list $name $corner ""]
        continue
    }
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend jobs [list $name [dict replace $corner process [dict get $corner process]_mm] $seed]
    }
}

proc start {job} {
    global options template
    lassign $job name corner seed
    set folder [file join [dict get $options -out] $name[expr {$seed eq "" ? "" : "_seed$seed"}]]
    file mkdir $folder
    lassign [::tafso::gmid::models $corner] lines
    set handle [open [file join $folder models.spice] w]
    puts $handle [join $lines \n]
    puts $handle ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]"
    if {$seed ne ""} {
        puts $handle ".option seed=$seed"
    }
    close $handle
    file copy -force [dict get $options -netlist] [file join $folder netlist.spice]
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle $::tafso::gmid::spiceinit
    close $handle
    set deck [string map [list ib=2u ib=[dict get $options -ib] it=2u it=[dict get $options -it]] $template]
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    return [open "|sh -c {cd [list $folder] && OMP_NUM_THREADS=1 ngspice -b deck.sp 2>&1}" r]
}

proc figures {name text} {
    if {[llength [::tafso::modelbench::errors $text]]} {
        error "$name failed: [lindex [::tafso::modelbench::errors $text] 0]"
    }
    set result [dict create]
    foreach figure {gm_uav rout_mohm supply_ua output_cm_ua offset_ua ratio_64meg phase_64meg_deg ratio_low ratio_high} {
        dict set result $figure [::tafso::modelbench::figure $text $figure]
    }
    foreach harmonic {1 2 3} {
        set $harmonic [lmap {- value} [regexp -all -inline -line "^ $harmonic\\s+\\S+\\s+(\\S+)" $text] {set value}]
        if {[llength [set $harmonic]] != 4} {
            error "$name gave [llength [set $harmonic]] Fourier results, not 4"
        }
    }
    dict set result hd3 [lmap first $1 third $3 {format %.1f [expr {20 * log10($third / $first)}]}]
    dict set result hd2 [format %.1f [expr {20 * log10([lindex $2 end] / [lindex $1 end])}]]
    dict set result rout_mohm [expr {abs([dict get $result rout_mohm])}]
    dict set result gain [expr {20 * log10([dict get $result gm_uav] * [dict get $result rout_mohm])}]
    return $result
}

# RUNS
set results {}
for {set index 0} {$index < [llength $jobs]} {incr index [dict get $options -jobs]} {
    set batch [lrange $jobs $index [expr {$index + [dict get $options -jobs] - 1}]]
    set channels [lmap job $batch {start $job}]
    foreach job $batch channel $channels {
        set text [read $channel]
        set closed [catch {close $channel} message]
        if {[catch {figures [lindex $job 0] $text} result] || ($closed && ![llength $result])} {
            puts stderr "gm_unit.tcl: [lindex $job 0] failed: $result $message"
            exit 1
        }
        lappend results [list [lindex $job 0] [lindex $job 2] $result]
    }
}

# TABLES
if {[dict get $options -samples] == 0} {
    puts "| corner | Gm (uA/V) | Rout (Mohm) | DC gain (dB) | Gm at 64 MHz, relative and phase (deg) | Gm from 1 to 500 MHz, relative | supply (uA) | output CM current (uA) | HD3 at 0.1 / 0.2 / 0.25 / 0.3 V (dB) |"
    puts "|---|---|---|---|---|---|---|---|---|"
    foreach entry $results {
        lassign $entry name - result
        dict with result {
            puts [format "| %s | %.1f | %.2f | %.1f | %.3f, %.1f | %.3f to %.3f | %.1f | %.2f | %s |" $name $gm_uav $rout_mohm $gain \
                $ratio_64meg $phase_64meg_deg $ratio_low $ratio_high $supply_ua $output_cm_ua [join $hd3 " / "]]
        }
    }
    exit 0
}
puts "| corner | samples | Gm mean (uA/V) | sigma(Gm)/Gm (%) | input offset sigma (mV) | HD3 at 0.3 V, mean and worst (dB) | samples over $hd3_target dB | HD2 at 0.3 V, worst (dB) | output CM current, worst (uA) |"
puts "|---|---|---|---|---|---|---|---|---|"
foreach name [lsort -unique [lmap entry $results {lindex $entry 0}]] {
    set gm {}
    set offset {}
    set hd3 {}
    set hd2 {}
    set common {}
    foreach entry $results {
        lassign $entry corner - result
        if {$corner ne $name} continue
        lappend gm [dict get $result gm_uav]
        lappend offset [expr {1e3 * [dict get $result offset_ua] / [dict get $result gm_uav]}]
        lappend hd3 [lindex [dict get $result hd3] end]
        lappend hd2 [dict get $result hd2]
        lappend common [dict get $result output_cm_ua]
    }
    set mean [::math::statistics::mean $gm]
    set over [llength [lmap value $hd3 {expr {$value > $hd3_target ? $value : [continue]}}]]
    puts [format "| %s | %d | %.2f | %.2f | %.2f | %.1f, %.1f | %d | %.1f | %.2f |" $name [llength $gm] $mean \
        [expr {100 * [::math::statistics::stdev $gm] / $mean}] [::math::statistics::stdev $offset] \
        [::math::statistics::mean $hd3] [tcl::mathfunc::max {*}$hd3] $over [tcl::mathfunc::max {*}$hd2] \
        [::tafso::modelbench::worst_magnitude $common]]
}
