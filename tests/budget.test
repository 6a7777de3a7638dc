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

cleanupTests
