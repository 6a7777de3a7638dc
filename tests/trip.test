source [file join [file dirname [info script]] common.tcl]

proc figures {name} {
    set found [::tafso::trip::measure [case_path $name]]
    list [format %.4f [expr {[dict get $found offset] * 1e3}]] [format %.4f [expr {[dict get $found hysteresis] * 1e3}]]
}

# Exit code, standard output and standard error of the post script
proc post {args} {
    set errors [file join $::test_root build tests trip_post.err]
    file mkdir [file dirname $errors]
    set script [file join $::test_root benches comparator_offset_post.tcl]
    set code 0
    if {[catch {exec [info nameofexecutable] $script {*}$args 2> $errors} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open $errors r]
    set message [read $handle]
    close $handle
    list $code $output [string trim $message]
}

# OFFSET AT THE LIMIT
test trip-limit-over {trips giving 10.2 mV report 10.2 mV} -body {
    figures trip_limit_over.dat
} -result {10.2000 0.2000}

test trip-limit-under {trips giving 9.8 mV report 9.8 mV} -body {
    figures trip_limit_under.dat
} -result {9.8000 0.2000}

# ORDER OF THE SEARCHES
test trip-order {rising first, falling first and interleaved give the same trips} -body {
    set result {}
    foreach name {trip_rising_first.dat trip_falling_first.dat trip_interleaved.dat} {
        set found [::tafso::trip::measure [case_path $name]]
        lappend result [format %.4f [expr {[dict get $found rising trip] * 1e3}]] \
            [format %.4f [expr {[dict get $found falling trip] * 1e3}]]
    }
    set result
} -result {3.1250 1.1250 3.1250 1.1250 3.1250 1.1250}

test trip-figures {offset and hysteresis of the rising-first record} -body {
    figures trip_rising_first.dat
} -result {2.1250 2.0000}

# SIGN
test trip-negative {a negative offset} -body {
    figures trip_negative.dat
} -result {-6.2500 1.7500}

test trip-hysteresis-negative {a rising trip below the falling trip gives negative hysteresis} -body {
    figures trip_hysteresis_negative.dat
} -result {0.0000 -1.2500}

test trip-threshold {the offset is taken from the threshold in the record} -body {
    figures trip_threshold.dat
} -result {2.1250 2.0000}

# RESOLUTION
test trip-bracket-under {a final bracket of 0.24 mV passes} -body {
    figures trip_bracket_under.dat
} -result {0.9600 0.2400}

test trip-bracket-over {a final bracket of 0.26 mV fails} -body {
    figures trip_bracket_over.dat
} -returnCodes error -result {the rising trip is bracketed only to 0.260 mV (1.040 to 1.300 mV), wider than 0.250 mV}

# LOGIC LEVELS
test trip-levels-inside {q and qb at 76 % and 24 % of the supply are decisions} -body {
    figures trip_levels_inside.dat
} -result {2.1250 2.0000}

test trip-undecided {q at 74 % of the supply fails} -body {
    figures trip_undecided.dat
} -returnCodes error -match glob -result {*trip_undecided.dat line 5: undecided, q is 1.33 V and qb 0.468 V}

test trip-old-decision {a rising trial that starts from q = 1 fails} -body {
    figures trip_old_decision.dat
} -returnCodes error -match glob -result {*trip_old_decision.dat line 6: the preset left q at 1, not 0, before a rising trial}

# BAD SEARCHES
test trip-non-monotonic {a 1 below a 0 fails} -body {
    figures trip_non_monotonic.dat
} -returnCodes error -result {the rising decisions are not monotonic: q is 1 at 2.000 mV but 0 at 3.000 mV}

test trip-outside-rising {a rising trip above the span fails} -body {
    figures trip_outside_rising.dat
} -returnCodes error -result {the rising trip is not bracketed: q stays 0 up to 31.750 mV}

test trip-outside-falling {a falling trip below the span fails} -body {
    figures trip_outside_falling.dat
} -returnCodes error -result {the falling trip is not bracketed: q stays 1 down to -31.750 mV}

test trip-truncated {a record that ends after the rising search fails} -body {
    figures trip_truncated.dat
} -returnCodes error -result {no falling trials}

# BAD FILES
test trip-no-file {a missing file fails} -body {
    figures trip_no_such_file.dat
} -returnCodes error -match glob -result {no record *trip_no_such_file.dat}

test trip-empty {an empty file fails} -body {
    figures trip_empty.dat
} -returnCodes error -match glob -result {*trip_empty.dat is empty}

test trip-header-only {a header without trials fails} -body {
    figures trip_header_only.dat
} -returnCodes error -match glob -result {*trip_header_only.dat holds no trials}

test trip-no-threshold {a record without its threshold line fails} -body {
    figures trip_no_threshold.dat
} -returnCodes error -match glob -result {*trip_no_threshold.dat has no threshold line}

test trip-short-line {a trial with a field missing fails} -body {
    figures trip_short_line.dat
} -returnCodes error -match glob -result {*trip_short_line.dat line 7 has 4 fields, not 5}

test trip-unknown-direction {a trial of no known direction fails} -body {
    figures trip_unknown_direction.dat
} -returnCodes error -match glob -result {*trip_unknown_direction.dat line 7: unknown line 'up'}

test trip-nan {a nan fails} -body {
    figures trip_nan.dat
} -returnCodes error -match glob -result {*trip_nan.dat line 7: 'nan' is not a number}

# POST SCRIPT
test trip-post-figures {the post script prints both figures} -body {
    post [case_path trip_limit_over.dat]
} -result {0 {offset_mv = 10.2000
hysteresis_mv = 0.2000} {}}

test trip-post-signoff-dir {the post script reads the record from SIGNOFF_DIR} -setup {
    set folder [file join $test_root build tests trip_post]
    file mkdir $folder
    file copy -force [case_path trip_negative.dat] [file join $folder comparator_offset.txt]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    post
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {0 {offset_mv = -6.2500
hysteresis_mv = 1.7500} {}}

test trip-post-fails {a bad record makes the post script exit 1 and print no figure} -body {
    post [case_path trip_outside_rising.dat]
} -result {1 {} {comparator_offset_post: the rising trip is not bracketed: q stays 0 up to 31.750 mV}}

test trip-post-no-record {no SIGNOFF_DIR and no argument fails} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    post
} -result {1 {} {comparator_offset_post: SIGNOFF_DIR is not set and no record was given}}

cleanupTests
