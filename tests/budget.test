source [file join [file dirname [info script]] common.tcl]

proc recorded_log {} {
    set handle [open [case_path budget_run.txt] r]
    set text [read $handle]
    close $handle
    return $text
}
set toggles {edge0 edge1 edge2 edge3 edge4 edge5 edge6}

# RECORDED RUN
test budget-recorded {cpu per period of the recorded 128-period run} -body {
    set figures [::tafso::budget::parse [recorded_log] 128 $toggles]
    list [format %.4f [dict get $figures cpu_s_per_period]] [format %.1f [dict get $figures timepoints_per_period]]
} -result {0.6696 121.4}

test budget-period-count {the same log over twice the periods gives half the figure} -body {
    set figures [::tafso::budget::parse [recorded_log] 256 $toggles]
    format %.4f [dict get $figures cpu_s_per_period]
} -result 0.3348

# BROKEN RUNS
test budget-dead-output {an output that never toggled fails} -body {
    ::tafso::budget::parse [regsub -line {^edge3 .*$} [recorded_log] {}] 128 $toggles
} -returnCodes error -result {edge3 never toggled}

test budget-failed-measure {a failed measurement fails the run} -body {
    ::tafso::budget::parse "[recorded_log]\n meas tran edge9 when v(q9)=0.9 rise=2 failed!\n" 128 $toggles
} -returnCodes error -match glob -result {the log reports a failure: *}

test budget-no-time {a log without its analysis time fails} -body {
    ::tafso::budget::parse [regsub -line {^Total analysis time.*$} [recorded_log] {}] 128 $toggles
} -returnCodes error -result {the log has 0 lines of analysis, not one}

test budget-two-runs {a log with two analyses fails} -body {
    ::tafso::budget::parse "[recorded_log]\nTotal analysis time (seconds) = 3.0\n" 128 $toggles
} -returnCodes error -result {the log has 2 lines of analysis, not one}

test budget-zero-time {a zero analysis time fails} -body {
    ::tafso::budget::parse [regsub -line {^Total analysis time.*$} [recorded_log] {Total analysis time (seconds) = 0}] 128 $toggles
} -returnCodes error -result {the log gives no positive analysis}

test budget-empty {an empty log fails} -body {
    ::tafso::budget::parse "" 128 $toggles
} -returnCodes error -result {the log has 0 lines of analysis, not one}

test budget-bad-periods {a period count that is not a positive integer fails} -body {
    ::tafso::budget::parse [recorded_log] 0 $toggles
} -returnCodes error -result {bad period count: 0}


# SETTINGS AND DECK
proc template {} {
    set handle [open [file join $::test_root benches budget seven_comparators.sp] r]
    set text [read $handle]
    close $handle
    return $text
}

proc with_pdk {script} {
    set saved [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : ""}]
    set ::env(PDK_ROOT) /pdk
    set status [catch {uplevel 1 $script} result]
    if {$saved eq ""} {
        unset ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $saved
    }
    return -code $status $result
}

test budget-setting-reference {the reference is found by its own name} -body {
    ::tafso::settings::name [::tafso::budget::setting reference]
} -result cap1562p5_trtol1_sparse_bypass0

test budget-setting-grid {a setting of the grid is found by its name} -body {
    ::tafso::budget::setting nocap_trtol7_klu_bypass1
} -result {cap none trtol 7 solver klu bypass 1}

test budget-setting-unknown {an unknown setting fails} -body {
    ::tafso::budget::setting cap50_trtol7_klu_bypass1
} -returnCodes error -match glob -result {no setting cap50_trtol7_klu_bypass1 (reference or one of *}

test budget-deck-reference {the reference deck takes its options and tran line from the settings} -body {
    set deck [with_pdk {::tafso::budget::deck [template] /cells/comparator.spice [::tafso::budget::setting reference] 128 /runs/decisions.dat}]
    list [regexp -inline -line {^\.options.*$} $deck] [regexp -inline -line {^tran.*$} $deck] \
        [regexp -inline -line {^wrdata \S+} $deck] [regexp -line {^meas} $deck] [regexp {@} $deck]
} -result {{{.options sparse trtol=1 bypass=0}} {{tran 1.5625e-10 2e-06 0 1e-11}} {{wrdata /runs/decisions.dat}} 0 0}

test budget-deck-timing {the timing deck measures the toggles and writes no data} -body {
    set deck [with_pdk {::tafso::budget::deck [template] /cells/comparator.spice [::tafso::budget::setting cap100_trtol7_sparse_bypass0] 1088}]
    list [regexp -inline -line {^tran.*$} $deck] [regexp -all -line {^meas tran edge\d when v\(q\d\)=0.9 rise=2$} $deck] \
        [regexp -inline -line {^meas.*q6.*$} $deck] [regexp {wrdata} $deck]
} -result {{{tran 1.5625e-10 1.7e-05 0 1.5625e-10}} 7 {{meas tran edge6 when v(q6)=0.9 rise=2}} 0}

test budget-deck-missing {a template without a placeholder fails} -body {
    with_pdk {::tafso::budget::deck [string map {@TRAN@ {}} [template]] /c.spice [::tafso::budget::setting reference] 128}
} -returnCodes error -result {the template holds @TRAN@ 0 times, not once}

test budget-deck-twice {a template with a placeholder twice fails} -body {
    with_pdk {::tafso::budget::deck "[template]\n@OPTIONS@\n" /c.spice [::tafso::budget::setting reference] 128}
} -returnCodes error -result {the template holds @OPTIONS@ 2 times, not once}

test budget-deck-unknown {a placeholder that the deck does not fill fails} -body {
    with_pdk {::tafso::budget::deck "[template]\n* @SEED@\n" /c.spice [::tafso::budget::setting reference] 128}
} -returnCodes error -result {the template holds @SEED@, which is not filled in}

# OPERATING POINT
proc decisions_log {} {
    set handle [open [case_path budget_decisions_log.txt] r]
    set text [read $handle]
    close $handle
    return $text
}

test budget-op-recorded {the recorded decisions run passes its operating point check} -body {
    set figures [::tafso::budget::run_figures [decisions_log] [::tafso::budget::setting cap100_trtol7_sparse_bypass0] 128 {}]
    format %.1f [dict get $figures iterations_per_period]
} -result 439.9

test budget-op-solver {a log of another solver fails} -body {
    ::tafso::budget::run_figures [decisions_log] [::tafso::budget::setting cap100_trtol7_klu_bypass0] 128 {}
} -returnCodes error -result {the log does not say 'Using KLU'}

test budget-op-fallback {a transient operating point fails} -body {
    ::tafso::budget::run_figures "[decisions_log]\nTransient op started\n" [::tafso::budget::setting cap100_trtol7_sparse_bypass0] 128 {}
} -returnCodes error -result {the DC operating point fell back to a transient operating point}

test budget-op-none {a log without an initial transient solution fails} -body {
    ::tafso::budget::run_figures [recorded_log] [::tafso::budget::setting cap100_trtol7_sparse_bypass0] 128 $toggles
} -returnCodes error -result {the log shows no initial transient solution}

proc klu_log {} {
    set handle [open [case_path budget_decisions_log_klu.txt] r]
    set text [read $handle]
    close $handle
    return $text
}

test budget-latches-sparse {every latch of the recorded Sparse run starts at a logic level} -body {
    set levels [::tafso::budget::latch_levels [decisions_log]]
    list $levels [::tafso::budget::metastable $levels]
} -result {{1.8 1.8 1.8 1.8 1.8 1.8 1.8} {}}

test budget-latches-klu {the recorded KLU run starts with two latches at their metastable point} -body {
    ::tafso::budget::metastable [::tafso::budget::latch_levels [klu_log]]
} -result {q0 q6}

test budget-latches-limits {levels just inside and just outside a quarter and three quarters of vdd} -body {
    ::tafso::budget::metastable {0.449 0.451 1.349 1.351 0.9 0 1.8}
} -result {q1 q2 q4}

test budget-latches-missing {a log without the level of one latch fails} -body {
    ::tafso::budget::latch_levels [regsub -line {^q3 .*$} [decisions_log] {}]
} -returnCodes error -result {the log gives no single operating point of q3}

test budget-latches-garbled {a garbled level fails} -body {
    ::tafso::budget::latch_levels [regsub -line {^q5 .*$} [decisions_log] {q5    1.8x}]
} -returnCodes error -result {the log gives no single operating point of q5}

test budget-latches-none {a log without an operating point fails} -body {
    ::tafso::budget::latch_levels [recorded_log]
} -returnCodes error -result {the log gives no single operating point of q0}

# INPUTS
test budget-number {SPICE numbers with their suffixes} -body {
    lmap text {20m 311k 1meg 2.5 1e-3 15.625n} {format %.6g [::tafso::budget::spice_number $text]}
} -result {0.02 311000 1e+06 2.5 0.001 1.5625e-08}

test budget-number-garbled {a number with an unknown suffix fails} -body {
    ::tafso::budget::spice_number 20x
} -returnCodes error -result {'20x' is not a SPICE number}

test budget-inputs {differential inputs from the sines of the deck} -body {
    set sources [::tafso::budget::sines [template]]
    set inputs [::tafso::budget::inputs $sources [list 0.0 [expr {1.0 / (4 * 311e3)}]]]
    list [format %.3f [expr {1e3 * [lindex $inputs 1 0]}]] [format %.3f [expr {1e3 * [lindex $inputs 0 1]}]] \
        [format %.3f [expr {1e3 * [lindex $inputs 6 1]}]]
} -result {20.000 40.000 -36.285}

test budget-inputs-missing {a comparator without its sine fails} -body {
    ::tafso::budget::inputs [::tafso::budget::sines [regsub -line {^vin4 .*$} [template] {}]] {0.0}
} -returnCodes error -result {the deck has no sine source on inn4}

test budget-sine-short {a sine with too few parameters fails} -body {
    ::tafso::budget::sines "vip0 inp0 0 sin(0.9 20m)\n"
} -returnCodes error -result {sine source of inp0 has 2 parameters: vip0 inp0 0 sin(0.9 20m)}

# NEAREST TRIP
test budget-nearest-second {the smaller input is picked when it comes second} -body {
    ::tafso::budget::nearest {{0.5e-3 -0.2e-3}} 1
} -result {{x0 1 -0.2e-3}}

test budget-nearest-first {the smaller input is picked when it comes first} -body {
    ::tafso::budget::nearest {{-0.2e-3 0.5e-3}} 1
} -result {{x0 0 -0.2e-3}}

test budget-nearest-two {two per comparator, smallest first} -body {
    ::tafso::budget::nearest {{3e-3 -1e-3 2e-3 -0.5e-3} {0.1e-3 0.4e-3 -0.3e-3}} 2
} -result {{x0 3 -0.5e-3} {x0 1 -1e-3} {x1 0 0.1e-3} {x1 2 -0.3e-3}}

test budget-nearest-short {fewer periods than asked for fails} -body {
    ::tafso::budget::nearest {{1e-3 2e-3} {1e-3}} 2
} -returnCodes error -result {x1 has 1 periods, fewer than 2}

test budget-nearest-count {a count that is not a positive integer fails} -body {
    ::tafso::budget::nearest {{1e-3}} 0
} -returnCodes error -result {bad count of nearest-trip decisions: 0}

# WORST
test budget-worst-last {the larger error is picked when it comes last} -body {
    ::tafso::budget::worst {{x0 3 1e-12} {x2 5 -2e-12}}
} -result {x2 5 -2e-12}

test budget-worst-first {the larger error is picked when it comes first} -body {
    ::tafso::budget::worst {{x0 3 -2e-12} {x2 5 1e-12}}
} -result {x0 3 -2e-12}

test budget-worst-empty {no errors to pick from fails} -body {
    ::tafso::budget::worst {}
} -returnCodes error -result {no delay errors to pick from}

# RECORDS
proc record {name {periods 4}} {
    ::tafso::budget::record [case_path budget_$name.dat] $periods
}

proc picoseconds {entries} {
    lmap entry $entries {
        lassign $entry decision delay
        if {$delay ne ""} {
            set delay [format %.3f [expr {$delay * 1e12}]]
        }
        list $decision $delay
    }
}

test budget-record {decisions and delays of a record} -body {
    set record [record record]
    list [picoseconds [dict get $record x0]] [picoseconds [dict get $record x6]] \
        [format %.4f [expr {[lindex [dict get $record edges] 3] * 1e9}]]
} -result {{{0 400.000} {1 403.000} {0 406.000} {1 409.000}} {{0 520.000} {1 523.000} {0 526.000} {1 529.000}} 54.7375}

test budget-record-short {a record with a period missing fails} -body {
    record short
} -returnCodes error -match glob -result {*budget_short.dat holds 3 rising clock edges, not 4}

test budget-record-long {a record with a period more than asked for fails} -body {
    record record 3
} -returnCodes error -match glob -result {*budget_record.dat holds 4 rising clock edges, not 3}

test budget-record-garbled {a garbled record fails} -body {
    record garbled
} -returnCodes error -match glob -result {*budget_garbled.dat line 12: '8.2825e-09x' is not a number}

test budget-record-empty {an empty record fails} -body {
    record empty
} -returnCodes error -match glob -result {*budget_empty.dat is empty}

test budget-record-column {a record without a column of the deck fails} -body {
    record no_column
} -returnCodes error -match glob -result {*budget_no_column.dat has no column x6.sp}

test budget-record-no-file {a missing record fails} -body {
    record absent
} -returnCodes error -match glob -result {no data file *budget_absent.dat}

test budget-record-below {a winner that stays just below vdd/2 makes no decision} -body {
    lindex [dict get [record below] x2] 3
} -result {none {}}

test budget-record-above {a winner just above vdd/2 decides} -body {
    lindex [dict get [record above] x2] 3 0
} -result 1

# COMPARISON
test budget-compare-same {identical records pass} -body {
    set comparison [::tafso::budget::compare [record record] [record record] {{x1 0 1e-5}}]
    list [::tafso::budget::verdict $comparison] [dict get $comparison compared] \
        [lindex [dict get $comparison worst] 2] [dict get $comparison near_rms]
} -result {pass 28 0.0 0.0}

test budget-compare-flipped {one flipped decision fails and is named} -body {
    ::tafso::budget::verdict [::tafso::budget::compare [record record] [record flipped] {}]
} -returnCodes error -result {1 of 28 decisions differ from the reference, first x3 period 2 (0, reference 1)}

test budget-compare-missing {a period without a decision fails and is named} -body {
    ::tafso::budget::verdict [::tafso::budget::compare [record record] [record no_decision] {}]
} -returnCodes error -result {1 of 28 decisions differ from the reference, first x5 period 1 (no decision, reference 0)}

test budget-compare-reference {a reference without a decision in every period fails} -body {
    ::tafso::budget::compare [record no_decision] [record record] {}
} -returnCodes error -result {the reference has no decision for x5 in period 1}

test budget-compare-periods {records of different lengths fail} -body {
    ::tafso::budget::compare [record record] [record short 3] {}
} -returnCodes error -result {the run holds 3 periods and the reference 4}

proc errors {comparison} {
    set result {}
    foreach key {worst near_worst} {
        lassign [dict get $comparison $key] comparator period error
        lappend result [list $comparator $period [format %.3f [expr {$error * 1e12}]]]
    }
    lappend result [format %.3f [expr {[dict get $comparison near_rms] * 1e12}]]
}

test budget-compare-worst-last {the worst delay error comes last in the record} -body {
    errors [::tafso::budget::compare [record record] [record slower_first] {{x1 0 1e-5} {x4 3 -2e-5}}]
} -result {{x4 3 -7.000} {x4 3 -7.000} 6.083}

test budget-compare-worst-first {the worst delay error comes first in the record} -body {
    errors [::tafso::budget::compare [record record] [record slower_last] {{x1 0 1e-5} {x4 3 -2e-5}}]
} -result {{x1 0 7.000} {x1 0 7.000} 6.083}

test budget-compare-near {the nearest-trip figures cover only the nearest-trip decisions} -body {
    errors [::tafso::budget::compare [record record] [record slower_first] {{x1 0 1e-5} {x4 2 -2e-5}}]
} -result {{x4 3 -7.000} {x1 0 5.000} 3.536}

cleanupTests
