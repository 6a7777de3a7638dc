source [file join [file dirname [info script]] common.tcl]

set runner [file join $test_root benches design bias.tcl]
set folder [file join [pwd] build tests bias_runner]

proc run_runner {args} {
    set status [catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} output]
    return [list $status $output]
}

# Figures of one run line as a dict
proc figures {output run} {
    set line [lindex [regexp -inline -line "^\\S+ $run .*\$" $output] 0]
    if {$line eq ""} {
        error "no line for $run in: $output"
    }
    set result [dict create]
    foreach word [lrange $line 2 end] {
        if {[regexp {^(\w+)=(\S+)$} $word -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# OPTIONS
test bias-runner-unknown-kind {an unknown kind fails with the usage} -body {
    lassign [run_runner nokind] status output
    list $status [string match "*usage: tclsh benches/design/bias.tcl*" $output]
} -result {1 1}

test bias-runner-unknown-option {an unknown option fails} -body {
    lassign [run_runner wake -nooption 1] status output
    list $status [string match "*unknown option -nooption*" $output]
} -result {1 1}

test bias-runner-odd-options {an option without its value fails} -body {
    lassign [run_runner wake -corner] status output
    list $status [string match "*options come in pairs*" $output]
} -result {1 1}

test bias-runner-unknown-corner {a corner outside tt, ss and ff fails} -body {
    lassign [run_runner wake -corner nokit] status output
    list $status [string match "*unknown corner nokit*" $output]
} -result {1 1}

test bias-runner-missing-netlist {a netlist that does not exist fails} -body {
    lassign [run_runner wake -netlist [case_path no_such_bias.spice]] status output
    list $status [string match "*no netlist*no_such_bias.spice*" $output]
} -result {1 1}

test bias-runner-broken-netlist {a netlist without the cell makes ngspice fail, and the runner with it} -body {
    lassign [run_runner wake -corner tt -netlist [case_path comparator_stuck.spice] -out [file join $folder broken]] status output
    list $status [string match "*tt_27*FAILED*" $output] [string match "*1 of 1 runs failed*" $output]
} -result {1 1 1}

# WAKE
# The full-scale voltage is printed by the deck from its own two measurements,
# and recomputed here from the printed current and resistance, which catches a
# wrong unit or a swapped ratio in the deck. dac_p is a copy of dac on the same
# line, so a ratio far from 1 means a sign or a receiver gone wrong.
test bias-runner-wake {the wake run at tt is ready within the plan's 200 ns, at 90 % or more of the final current, with dac_p a copy of dac} -body {
    lassign [run_runner wake -corner tt -out [file join $folder wake]] status output
    if {$status} {
        error $output
    }
    set run [figures $output tt_27]
    set product [expr {[dict get $run reference_ua] * [dict get $run matched_kohm] * 1e-3}]
    list [expr {[dict get $run ready_ns] > 50 && [dict get $run ready_ns] < 200}] \
        [expr {[dict get $run ready_level] >= 0.9 && [dict get $run ready_level] < 1.05}] \
        [expr {abs($product / [dict get $run fullscale_v] - 1) < 2e-3}] \
        [expr {abs([dict get $run dac_p_ratio] - 1) < 0.02}] \
        [expr {abs([dict get $run dac_p_ua] / [dict get $run reference_ua] / [dict get $run dac_p_ratio] - 1) < 2e-3}]
} -result {1 1 1 1 1}

# START-UP
test bias-runner-startup {every initial state reaches the wake run's currents at tt} -body {
    lassign [run_runner startup -corner tt -jobs 4 -out [file join $folder startup]] status output
    if {$status} {
        error $output
    }
    set references {}
    set shifts {}
    foreach state {zero rails reverse half} {
        set run [figures $output tt_27_$state]
        lappend references [dict get $run reference_ua]
        lappend shifts [dict get $run shift_ua]
    }
    set spread [expr {([tcl::mathfunc::max {*}$references] - [tcl::mathfunc::min {*}$references]) / [lindex $references 0]}]
    set shift_spread [expr {([tcl::mathfunc::max {*}$shifts] - [tcl::mathfunc::min {*}$shifts]) / [lindex $shifts 0]}]
    list [expr {$spread < 1e-3}] [expr {$shift_spread < 1e-2}]
} -result {1 1}

# NOISE FIGURES
# A flat density of 1 pA per root hertz (noise_flat.txt, written by
# tests/cases/noise_generate.tcl) gives sqrt(2e6 - 62.5e3) pA over the
# band, 1.392 nA, and 1392 ppm of 1 uA.
test bias-noise-flat {a flat spectrum integrates to the density times the root of the bandwidth} -body {
    set figures [::tafso::noise::figures [::tafso::noise::spectrum [case_path noise_flat.txt]] 1.0]
    list [format %.3f [dict get $figures band_na]] [format %.0f [dict get $figures band_ppm]] \
        [format %.3f [dict get $figures density_1k_pa]] [format %.3f [dict get $figures density_2meg_pa]]
} -result {1.392 1392 1.000 1.000}

test bias-noise-band-edges {a band just inside the spectrum passes and one just past either end fails} -body {
    set points [::tafso::noise::spectrum [case_path noise_flat.txt]]
    list [format %.4f [::tafso::noise::band $points 1e3 1e8]] \
        [catch {::tafso::noise::band $points 999 1e8}] [catch {::tafso::noise::band $points 1e3 1.001e8}]
} -result {0.0100 1 1}

test bias-noise-nearest {the density at 1 kHz is the nearest point's, above or below} -body {
    list [dict get [::tafso::noise::figures [::tafso::noise::spectrum [case_path noise_nearest_above.txt]] 1.0] density_1k_pa] \
        [dict get [::tafso::noise::figures [::tafso::noise::spectrum [case_path noise_nearest_below.txt]] 1.0] density_1k_pa]
} -result {2.0 3.0}

test bias-noise-garbled {a garbled density fails} -body {
    ::tafso::noise::spectrum [case_path noise_garbled.txt]
} -returnCodes error -result {unreadable noise line: 1.1e3 x1.0e-6}

test bias-noise-falling {frequencies that do not rise fail} -body {
    ::tafso::noise::spectrum [case_path noise_falling.txt]
} -returnCodes error -result {noise frequencies do not rise at 1.0e6}

test bias-noise-short {a spectrum that does not reach the band's ends fails} -body {
    ::tafso::noise::figures [::tafso::noise::spectrum [case_path noise_short.txt]] 1.0
} -returnCodes error -result {the noise spectrum does not span 62500 to 2e+06 Hz}

test bias-noise-missing {a missing spectrum fails} -body {
    ::tafso::noise::spectrum [case_path no_such_noise.txt]
} -returnCodes error -match glob -result {no noise spectrum *no_such_noise.txt}

test bias-noise-bad-current {a current of zero fails} -body {
    ::tafso::noise::figures [::tafso::noise::spectrum [case_path noise_flat.txt]] 0
} -returnCodes error -result {bad current 0}

# SECOND CALCULATION
# The trapezoids over the written spectrum against ngspice's own integral of the
# same noise over the whole sweep, 1 kHz to 100 MHz.
test bias-runner-noise {the runner's integration agrees with ngspice's total within 2 %} -body {
    lassign [run_runner noise -corner tt -out [file join $folder noise]] status output
    if {$status} {
        error $output
    }
    set run [figures $output tt_27]
    set points [::tafso::noise::spectrum [file join $folder noise noise tt_27 noise_spectrum.txt]]
    set whole [::tafso::noise::band $points 1e3 1e8]
    list [expr {abs($whole / [dict get $run total_ua] - 1) < 0.02}] [expr {[dict get $run band_na] > 0}]
} -result {1 1}

cleanupTests
