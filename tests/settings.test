source [file join [file dirname [info script]] common.tcl]

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

set klu [dict create cap 20 trtol 7 solver klu bypass 1]
set sparse [dict create cap 20 trtol 7 solver sparse bypass 0]

# GRID AND LINES
test settings-grid {24 settings, every name once} -body {
    set names {}
    foreach setting [::tafso::settings::grid] {
        lappend names [::tafso::settings::name $setting]
    }
    list [llength $names] [llength [lsort -unique $names]]
} -result {24 24}

test settings-options {the options line names solver, trtol and bypass} -body {
    ::tafso::settings::options $klu
} -result {.options klu trtol=7 bypass=1}

test settings-tran-cap {Ts/20 cap as TMAX} -body {
    ::tafso::settings::tran $klu 1.7e-5
} -result {tran 1.5625e-10 1.7e-05 0 7.8125e-10}

test settings-tran-none {without a cap TMAX is the stop time} -body {
    ::tafso::settings::tran [dict replace $klu cap none] 1.7e-5 1.5625e-8 1.5625e-8
} -result {tran 1.5625e-08 1.7e-05 1.5625e-08 1.7e-05}

test settings-reference {the reference steps at 10 ps with trtol=1} -body {
    set reference [::tafso::settings::reference]
    list [::tafso::settings::tmax $reference 1e-6] [dict get $reference trtol]
} -result {1e-11 1}

test settings-bad-cap {a cap below one step a period fails} -body {
    ::tafso::settings::options [dict replace $klu cap 0.5]
} -returnCodes error -result {bad step cap 0.5 (a fraction of the period of 1 or more, or none)}

test settings-bad-solver {an unknown solver fails} -body {
    ::tafso::settings::options [dict replace $klu solver umfpack]
} -returnCodes error -result {bad solver umfpack (sparse or klu)}

test settings-missing-key {a setting without bypass fails} -body {
    ::tafso::settings::options [dict remove $klu bypass]
} -returnCodes error -match glob -result {setting has no bypass: *}

# OPERATING POINT
# The three logs are ngspice's own, from the decks beside them.
test settings-op-converged {a DC operating point held by .ic converges} -body {
    ::tafso::settings::op_check [slurp [case_path settings_op_converged.txt]] $sparse
} -result ok

test settings-op-fallback {a fallback to the transient operating point fails, though the run went on} -body {
    ::tafso::settings::op_check [slurp [case_path settings_op_fallback.txt]] $sparse
} -returnCodes error -result {the DC operating point fell back to a transient operating point}

test settings-op-failed {a failed operating point fails} -body {
    ::tafso::settings::op_check [slurp [case_path settings_op_failed.txt]] [dict replace $sparse solver klu]
} -returnCodes error -result {the log shows no initial transient solution}

test settings-op-singular {a singular matrix fails even where a solution is printed} -body {
    set log "[slurp [case_path settings_op_converged.txt]]\nWarning: singular matrix:  check node x\n"
    ::tafso::settings::op_check $log $sparse
} -returnCodes error -result {the matrix was singular}

test settings-op-solver {a log of Sparse fails a KLU setting} -body {
    ::tafso::settings::op_check [slurp [case_path settings_op_converged.txt]] $klu
} -returnCodes error -result {the log does not say 'Using KLU'}

test settings-op-empty {an empty log fails} -body {
    ::tafso::settings::op_check "" $sparse
} -returnCodes error -result {the log shows no initial transient solution}

# DAC DRIVE
test settings-pwl {edges only where the code changes, centred on the latch edge} -body {
    set points {}
    foreach point [::tafso::settings::pwl {4 4 6} 4] {
        lappend points [format "%.4e %g" {*}$point]
    }
    set points
} -result {{0.0000e+00 0.5} {3.9062e-08 0.5} {3.9063e-08 2.5}}

test settings-pwl-range {a code of 8 fails} -body {
    ::tafso::settings::pwl {4 8} 4
} -returnCodes error -result {code 1 is '8', not 0 to 7}

test settings-pwl-fraction {a code of 3.5 fails} -body {
    ::tafso::settings::pwl {3.5} 4
} -returnCodes error -result {code 0 is '3.5', not 0 to 7}

# COMPARISON
proc record {values} {
    set samples {}
    set n 0
    foreach value $values {
        lappend samples [list [expr {$n * 15.625e-9}] $value]
        incr n
    }
    return $samples
}

test settings-compare-equal {identical records differ by nothing} -body {
    dict get [::tafso::settings::compare [record {0.1 0.2 0.3}] [record {0.1 0.2 0.3}] 0.1] rms
} -result 0.0

test settings-compare-worst {the worst of two unequal errors, either order} -body {
    set first [::tafso::settings::compare [record {0.0 0.002 0.0 0.003}] [record {0 0 0 0}] 0.1]
    set second [::tafso::settings::compare [record {0.0 0.003 0.0 0.002}] [record {0 0 0 0}] 0.1]
    list [format %.3f [dict get $first worst]] [dict get $first at] [format %.3f [dict get $second worst]] [dict get $second at]
} -result {0.030 3 0.030 1}

test settings-compare-rms {rms over every sample, in LSB} -body {
    format %.6f [dict get [::tafso::settings::compare [record {0.003 0.004}] [record {0 0}] 0.1] rms]
} -result 0.035355

test settings-compare-over {an rms of just over 1 % of an LSB does not pass} -body {
    set figures [::tafso::settings::compare [record {0.00101 0.00101}] [record {0 0}] 0.1]
    list [::tafso::settings::within $figures 0.01] [::tafso::settings::within [dict replace $figures rms 0.0099] 0.01]
} -result {0 1}

test settings-compare-times {records sampled at other times fail} -body {
    ::tafso::settings::compare [record {0 0}] [list {0 0} {1.6e-8 0}] 0.1
} -returnCodes error -result {sample 1 is at 1.5625e-8 s in one record and 1.6e-8 s in the other}

test settings-compare-length {records of unequal length fail} -body {
    ::tafso::settings::compare [record {0 0 0}] [record {0 0}] 0.1
} -returnCodes error -result {the records hold 3 and 2 samples}

test settings-compare-empty {empty records fail} -body {
    ::tafso::settings::compare {} {} 0.1
} -returnCodes error -result {the records hold 0 and 0 samples}

# RECORDED STREAMS
test settings-record {the exact loop's record has 1088 codes and states} -body {
    list [llength [::tafso::sndr::codes [case_path behavioural_codes.dat]]] \
        [llength [::tafso::settings::samples [case_path behavioural_states.dat] 1088]]
} -result {1088 1088}

test settings-record-short {asking for more samples than a record holds fails} -body {
    ::tafso::settings::samples [case_path behavioural_states.dat] 1089
} -returnCodes error -match glob -result {*has 1088 samples, not 1089}

test settings-record-columns {a code stream is not a state record} -body {
    ::tafso::settings::samples [case_path behavioural_codes.dat] 10
} -returnCodes error -match glob -result {*has columns time code, not time and y}

test settings-record-missing {a missing record fails} -body {
    ::tafso::sndr::codes [case_path no_such_record.dat]
} -returnCodes error -match glob -result {no data file *}

# STAGE SETTINGS
test settings-stage {solver, tolerances and cap from the include} -body {
    ::tafso::settings::stage [case_path settings_stage.inc]
} -result {trtol 7 solver klu bypass 1 cap 20}

test settings-stage-project {the project's own include parses} -body {
    ::tafso::settings::name [::tafso::settings::stage]
} -match glob -result {*cap*_trtol*_*_bypass*}

test settings-stage-no-options {an include without .options fails} -body {
    ::tafso::settings::stage [case_path settings_stage_no_options.inc]
} -returnCodes error -match glob -result {*has 0 .options lines, not one}

test settings-stage-two-options {an include with two .options lines fails} -body {
    ::tafso::settings::stage [case_path settings_stage_two_options.inc]
} -returnCodes error -match glob -result {*has 2 .options lines, not one}

test settings-stage-foreign {an option outside the study fails} -body {
    ::tafso::settings::stage [case_path settings_stage_foreign.inc]
} -returnCodes error -match glob -result {*option 'reltol=1e-4' is not one of the stage settings}

test settings-stage-no-steps {an include without stage_steps fails} -body {
    ::tafso::settings::stage [case_path settings_stage_no_steps.inc]
} -returnCodes error -match glob -result {*defines no stage_steps of 0 or more}

test settings-stage-fraction {a fractional step count fails} -body {
    ::tafso::settings::stage [case_path settings_stage_fraction.inc]
} -returnCodes error -match glob -result {*defines no stage_steps of 0 or more}

test settings-stage-missing {a missing include fails} -body {
    ::tafso::settings::stage [case_path no_such_include.inc]
} -returnCodes error -match glob -result {no file *}

# OPERATING POINTS
test settings-op-values {node voltages of print all} -body {
    ::tafso::settings::op_values [case_path settings_op_a.txt]
} -result {a 1.0 b 0.5 vsupply#branch -1.2e-03}

test settings-op-garbled {a line that is not name = number fails} -body {
    ::tafso::settings::op_values [case_path settings_op_garbled.txt]
} -returnCodes error -match glob -result {*line 1 is not 'name = value': a = x.y}

test settings-op-no-values {an empty file fails} -body {
    ::tafso::settings::op_values [case_path settings_op_empty.txt]
} -returnCodes error -match glob -result {*holds no operating point}

test settings-op-worst {the worst node of two unequal differences, either order} -body {
    set base {a 0 b 0 c 0}
    list [::tafso::settings::op_difference {a 0.001 b 0 c 0.002} $base] \
        [::tafso::settings::op_difference {a 0.002 b 0 c 0.001} $base]
} -result {{worst 0.002 node c} {worst 0.002 node a}}

test settings-op-nodes {operating points of other nodes fail} -body {
    ::tafso::settings::op_difference {a 0 b 0} {a 0 c 0}
} -returnCodes error -result {the operating points name different nodes}

cleanupTests
