source [file join [file dirname [info script]] common.tcl]

set checker [file join $test_root tests checker behavioural_loop.py]
set filter [file join $test_root benches design loop_filter.inc]
set scratch [file join $test_root build tests behavioural_loop]
file mkdir $scratch

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc figure {text name} {
    if {![regexp -line "^$name = (\\S+)\$" $text -> value]} {
        error "no $name in: $text"
    }
    return $value
}

# EXACT LOOP
test behavioural-record {the exact loop writes the committed record again} -body {
    exec python3 $checker --filter $filter --codes [file join $scratch codes.dat] --states [file join $scratch states.dat]
    list [expr {[slurp [file join $scratch codes.dat]] eq [slurp [case_path behavioural_codes.dat]]}] \
        [expr {[slurp [file join $scratch states.dat]] eq [slurp [case_path behavioural_states.dat]]}]
} -result {1 1}

test behavioural-prototype {the filter's coefficients are the prototype's to two decimals} -body {
    set text [exec python3 $checker --prototype]
    set deck [slurp $filter]
    foreach name {kff ks c2n g k0} {
        regexp -line "^\\.param $name=(\\S+)\$" $deck -> $name
    }
    list [expr {abs([figure $text b11] - $kff) < 0.005}] [expr {abs([figure $text b10] - $ks * $c2n) < 0.005}] \
        [expr {abs([figure $text k0] - $k0) < 0.005}] [expr {abs([figure $text wp2] - $g * $c2n) < 0.0001}]
} -result {1 1 1 1}

test behavioural-sndr-numpy {the post script and numpy agree on the exact loop's stream within 0.05 dB} -body {
    set numpy [figure [exec python3 [file join $test_root tests checker sndr_check.py] [case_path behavioural_codes.dat]] sndr_db]
    set tcl [dict get [::tafso::sndr::measure [case_path behavioural_codes.dat]] sndr_db]
    list [expr {abs($numpy - $tcl) < 0.05}] [format %.2f $tcl]
} -result {1 67.52}

# NGSPICE
# The closed loop at a Ts/20 step cap, where it decides every code as the
# exact loop does, and both loops at the stage's settings. A few seconds.
set stage [::tafso::settings::name [::tafso::settings::stage]]
set capped cap20_trtol7_sparse_bypass0
set runs [file join $scratch runs]

test behavioural-runs {the runs finish with converged operating points} -body {
    set output [exec [info nameofexecutable] [file join $test_root benches design settings_study.tcl] \
        -only [list $stage $capped] -out $runs -jobs 4 -cells 0]
    lmap name [list $stage $capped] {
        set row [lsearch -inline -regexp [split $output \n] "^$name "]
        llength [lrange $row 1 11]
    }
} -result {11 11}

test behavioural-closed-loop {the closed loop in ngspice decides every code as the exact loop does} -body {
    set spice [::tafso::sndr::codes [file join $runs closed $capped codes.dat]]
    set exact [::tafso::sndr::codes [case_path behavioural_codes.dat]]
    set differing 0
    foreach a $spice b $exact {
        incr differing [expr {$a != $b}]
    }
    list [llength $spice] $differing
} -result {1088 0}

test behavioural-closed-sndr {the post script reads the closed loop's stream} -body {
    set output [exec [info nameofexecutable] [file join $test_root benches sndr_post.tcl] [file join $runs closed $capped codes.dat]]
    format %.2f [figure $output sndr_db]
} -result 67.52

test behavioural-stage-open-loop {at the stage's settings the open filter follows the exact loop within 1 % of an LSB rms} -body {
    set samples [::tafso::settings::samples [file join $runs open $stage states.dat] 1088]
    set exact [::tafso::settings::samples [case_path behavioural_states.dat] 1088]
    ::tafso::settings::within [::tafso::settings::compare $samples $exact [expr {0.4 / 3.5}]] 0.01
} -result 1

# Closed-loop SNDR proves no setting: a flipped code is a new noise
# realisation. The figure must only be a working loop's, within the scatter
# of 1024-point records.
test behavioural-stage-closed {at the stage's settings the closed loop gives a working loop's SNDR} -body {
    set output [exec [info nameofexecutable] [file join $test_root benches sndr_post.tcl] [file join $runs closed $stage codes.dat]]
    expr {abs([figure $output sndr_db] - 67.52) < 3.0}
} -result 1

cleanupTests
