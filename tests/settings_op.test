source [file join [file dirname [info script]] common.tcl]

# Operating points of the extracted ota, gm_unit and comparator under each
# solver and bypass, against Sparse without bypass. The cells are drawn and
# extracted here, as the sign-off does after the tests.
set out [file join $test_root build tests settings_op]
set extracted [file join $test_root build extracted]

proc point {pair} {
    ::tafso::settings::op_values [file join $::out cells $pair op.txt]
}

test settings-op-extract {the three cells are drawn and extracted} -body {
    exec make -s -C $test_root layout >@ stdout 2>@ stderr
    foreach cell {ota gm_unit comparator} {
        exec signoff extract [file join $test_root signoff modulator.toml] $cell
    }
    lmap cell {ota gm_unit comparator} {file exists [file join $extracted $cell.spice]}
} -result {1 1 1}

test settings-op-runs {the study's four operating points run} -body {
    exec [info nameofexecutable] [file join $test_root benches design settings_study.tcl] \
        -only cap20_trtol7_* -closed 0 -out $out -jobs 4
    lmap pair {sparse_bypass0 sparse_bypass1 klu_bypass0 klu_bypass1} {dict size [point $pair]}
} -match regexp -result {^(\d+) \1 \1 \1$}

test settings-op-stage {the stage's solver and bypass keep the operating point within 1 mV} -body {
    set stage [::tafso::settings::stage]
    set pair [dict get $stage solver]_bypass[dict get $stage bypass]
    expr {[dict get [::tafso::settings::op_difference [point $pair] [point sparse_bypass0]] worst] <= 1e-3}
} -result 1

test settings-op-klu-bypass {KLU with bypass=1 moves the operating point by more than 1 mV} -body {
    expr {[dict get [::tafso::settings::op_difference [point klu_bypass1] [point sparse_bypass0]] worst] > 1e-3}
} -result 1

cleanupTests
