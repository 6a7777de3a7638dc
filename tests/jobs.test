source [file join [file dirname [info script]] common.tcl]

# A stand-in for ngspice on PATH: it sleeps and exits as its deck says.
set scratch [file join $test_root build tests jobs]
file delete -force $scratch
file mkdir [file join $scratch bin]
set handle [open [file join $scratch bin ngspice] w]
puts $handle {#!/bin/sh
seconds=$(sed -n 's/^\* sleep //p' "$2")
code=$(sed -n 's/^\* exit //p' "$2")
sleep "${seconds:-0}"
echo "finished after ${seconds:-0} s"
exit "${code:-0}"}
close $handle
file attributes [file join $scratch bin ngspice] -permissions 0755

proc job {name lines} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts $handle "* $name\n[join $lines \n]"
    close $handle
    return $folder
}

proc with_fake_ngspice {script} {
    set saved $::env(PATH)
    set ::env(PATH) [file join $::scratch bin]:$saved
    set status [catch {uplevel 1 $script} result]
    set ::env(PATH) $saved
    return -code $status $result
}

# ORDER OF COMPLETION
test jobs-short-before-long {short runs finish while a long one is still running} -body {
    set long [job long {{* sleep 3}}]
    set first [job first {{* sleep 0}}]
    set second [job second {{* sleep 0}}]
    set status [with_fake_ngspice {::tafso::jobs::run [list $long $first $second] 2}]
    list [lmap folder [dict keys $status] {file tail $folder}] [dict values $status]
} -result {{first second long} {0 0 0}}

test jobs-log {a run's output lands in its run.log} -body {
    set folder [job logged {{* sleep 0}}]
    with_fake_ngspice {::tafso::jobs::run [list $folder] 1}
    string trim [::tafso::jobs::log $folder]
} -result {finished after 0 s}

# FAILURES
test jobs-exit-code {a run that exits non-zero has status 1} -body {
    set good [job good {{* sleep 0}}]
    set bad [job bad {{* exit 3}}]
    set status [with_fake_ngspice {::tafso::jobs::run [list $good $bad] 2}]
    list [dict get $status $good] [dict get $status $bad]
} -result {0 1}

test jobs-no-deck {a folder without deck.sp fails} -body {
    file mkdir [file join $scratch empty]
    ::tafso::jobs::run [list [file join $scratch empty]] 1
} -returnCodes error -match glob -result {no deck.sp in *empty}

test jobs-bad-limit {a job limit below 1 fails} -body {
    ::tafso::jobs::run {} 0
} -returnCodes error -result {bad job limit 0}

# OPTIONS
test jobs-options {given options replace their defaults} -body {
    ::tafso::jobs::options {-corner all -jobs 3} {-jobs 2}
} -result {-corner all -jobs 2}

test jobs-options-unknown {an option without a default fails} -body {
    ::tafso::jobs::options {-corner all} {-corners tt}
} -returnCodes error -result {unknown option -corners}

test jobs-options-odd {a name without a value fails} -body {
    ::tafso::jobs::options {-corner all} {-corner}
} -returnCodes error -result {options come in pairs}

test jobs-chosen {all gives the three sign-off corners, a name itself, and another name fails} -body {
    list [::tafso::jobs::chosen all] [::tafso::jobs::chosen ss] [catch {::tafso::jobs::chosen nokit}]
} -result {{tt ss ff} ss 1}

# MODEL HEADER
test jobs-header-ss {the ss header takes the ss fets and the high resistors and capacitors} -body {
    set header [::tafso::jobs::header {process ss res high cap high rescap res_high__cap_high}]
    list [regexp {parameters_fet_ss\.spice} $header] [regexp {parameters_res_high\.spice} $header] \
        [regexp {corners/ss\.spice} $header] [regexp {rescap/res_high__cap_high__lin\.spice} $header] \
        [regexp {MC_MM_SWITCH=0} $header] [regexp {_tt} $header]
} -result {1 1 1 1 1 0}

test jobs-header-missing {a corner without its capacitor corner fails} -body {
    ::tafso::jobs::header {process ss res high rescap res_high__cap_high}
} -returnCodes error -result {corner has no cap}

test jobs-header-no-kit {no PDK_ROOT fails} -body {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        ::tafso::jobs::header {process tt res nom cap nom rescap res_typical__cap_typical}
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -returnCodes error -result {PDK_ROOT is not set}

test jobs-spiceinit {the run folder gets one thread and the kit's compatibility mode} -body {
    set folder [file join $scratch init]
    file mkdir $folder
    ::tafso::jobs::spiceinit $folder
    set handle [open [file join $folder .spiceinit] r]
    set text [read $handle]
    close $handle
    list [regexp -line {^set num_threads=1$} $text] [regexp -line {^set ngbehavior=hsa$} $text]
} -result {1 1}

cleanupTests
