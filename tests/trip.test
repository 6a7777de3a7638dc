source [file join [file dirname [info script]] common.tcl]

proc figures {name} {
    set found [::tafso::trip::measure [case_path $name]]
    list [format %.4f [expr {[dict get $found offset] * 1e3}]] [format %.4f [expr {[dict get $found hysteresis] * 1e3}]]
}

# Exit status, standard output and standard error of the post script
proc post {args} {
    set errors [file join $::test_root build tests trip_post.err]
    file mkdir [file dirname $errors]
    set script [file join $::test_root benches comparator_offset_post.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2> $errors} output]
    if {$status} {
        set status [lindex $::errorCode 0] ;# CHILDSTATUS for a non-zero exit
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open $errors r]
    set message [read $handle]
    close $handle
    list $status $output [string trim $message]
}

# OFFSET AT THE LIMIT
test trip-limit-over {trips giving 10.2 mV report 10.2 mV} -body {
    figures trip_limit_over.dat
} -result {10.2000 0.8000}

test trip-limit-under {trips giving 9.8 mV report 9.8 mV} -body {
    figures trip_limit_under.dat
} -result {9.8000 0.8000}

# RAMP ORDER
test trip-up-down {up then down: offset and hysteresis} -body {
    figures trip_up_down.dat
} -result {2.0000 2.0000}

test trip-down-up {down then up gives the same offset and hysteresis} -body {
    figures trip_down_up.dat
} -result {2.0000 2.0000}

test trip-order {each file's ramp order is found} -body {
    list [dict get [::tafso::trip::measure [case_path trip_up_down.dat]] order] \
        [dict get [::tafso::trip::measure [case_path trip_down_up.dat]] order]
} -result {up-down down-up}

test trip-trips {up and down trips in mV, in both orders} -body {
    set result {}
    foreach name {trip_up_down.dat trip_down_up.dat} {
        set found [::tafso::trip::measure [case_path $name]]
        lappend result [format %.4f [expr {[dict get $found up] * 1e3}]] [format %.4f [expr {[dict get $found down] * 1e3}]]
    }
    set result
} -result {3.0000 1.0000 3.0000 1.0000}

# SIGN
test trip-negative {a negative offset} -body {
    figures trip_negative.dat
} -result {-6.2000 1.6000}

test trip-hysteresis-negative {an up trip below the down trip gives negative hysteresis} -body {
    figures trip_hysteresis_negative.dat
} -result {0.0000 -1.2000}

test trip-hysteresis-negative-down-up {the same, down then up} -body {
    figures trip_hysteresis_negative_down_up.dat
} -result {0.0000 -1.2000}

test trip-threshold {the offset is taken from the threshold in the data} -body {
    figures trip_threshold.dat
} -result {2.0000 2.0000}

# CHATTER
test trip-chatter-narrow {q toggling over 0.8 mV gives the middle of the window} -body {
    figures trip_chatter_narrow.dat
} -result {1.9000 1.8000}

test trip-chatter-wide {q toggling over 1.2 mV fails} -body {
    figures trip_chatter_wide.dat
} -returnCodes error -result {q toggles over 1.200 mV on the rising ramp (2.400 to 3.600 mV), more than the 1.000 mV allowed}

# BAD RAMPS
test trip-outside-up {an up trip just above the ramp fails} -body {
    figures trip_outside_up.dat
} -returnCodes error -result {no trip on the rising ramp: q is still 0 at its end (11.900 mV)}

test trip-outside-down {a down trip just below the ramp fails} -body {
    figures trip_outside_down.dat
} -returnCodes error -result {no trip on the falling ramp: q is still 1 at its end (-11.950 mV)}

test trip-inverted {q falling on the rising ramp fails} -body {
    figures trip_inverted.dat
} -returnCodes error -match glob -result {no trip on the rising ramp: q is already 1 at its start *}

test trip-coarse {a 1.2 mV input step fails} -body {
    figures trip_coarse.dat
} -returnCodes error -result {the input steps 1.200 mV at the trip on the rising ramp, more than the 1.000 mV allowed}

test trip-metastable {q between the logic levels at the falling edge fails} -body {
    figures trip_metastable.dat
} -returnCodes error -match glob -result {q is 0.9 V at the falling clock edge at *, between the logic levels}

test trip-one-way {a ramp that never turns back fails} -body {
    figures trip_one_way.dat
} -returnCodes error -match glob -result {the input does not ramp both ways *}

test trip-threshold-wrong {a threshold other than the ramp's centre fails} -body {
    figures trip_threshold_wrong.dat
} -returnCodes error -match glob -result {the ramp is centred on * mV, but the threshold column holds 5.000 mV}

test trip-threshold-changes {a threshold column that changes fails} -body {
    figures trip_threshold_changes.dat
} -returnCodes error -match glob -result {the threshold column changes *}

# BAD FILES
test trip-empty {an empty file fails} -body {
    figures trip_empty.dat
} -returnCodes error -match glob -result {*trip_empty.dat is empty}

test trip-header-only {a header without data fails} -body {
    figures trip_header_only.dat
} -returnCodes error -match glob -result {*trip_header_only.dat holds 0 data lines}

test trip-no-file {a missing file fails} -body {
    figures trip_no_such_file.dat
} -returnCodes error -match glob -result {no data file *trip_no_such_file.dat}

test trip-garbled {a field that is not a number fails} -body {
    figures trip_garbled.dat
} -returnCodes error -match glob -result {*trip_garbled.dat line 52: '0x' is not a number}

test trip-nan {a nan fails} -body {
    figures trip_nan.dat
} -returnCodes error -match glob -result {*trip_nan.dat line 52: 'nan' is not a number}

test trip-short-line {a line with a field missing fails} -body {
    figures trip_short_line.dat
} -returnCodes error -match glob -result {*trip_short_line.dat line 52 has 4 fields, not 5}

test trip-missing-column {a file without the threshold column fails} -body {
    figures trip_missing_column.dat
} -returnCodes error -match glob -result {*trip_missing_column.dat has no column v(thr) *}

test trip-truncated {a file cut after both trips fails} -body {
    figures trip_truncated.dat
} -returnCodes error -match glob -result {the ramp ends at -8.000 mV, not back at its start *: the data are truncated}

# POST SCRIPT
test trip-post-figures {the post script prints both figures} -body {
    post [case_path trip_limit_over.dat]
} -result {0 {offset_mv = 10.2000
hysteresis_mv = 0.8000} {}}

test trip-post-signoff-dir {the post script reads its data from SIGNOFF_DIR} -setup {
    set folder [file join $test_root build tests trip_post]
    file mkdir $folder
    file copy -force [case_path trip_negative.dat] [file join $folder comparator_offset.dat]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    post
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {0 {offset_mv = -6.2000
hysteresis_mv = 1.6000} {}}

test trip-post-fails {a bad file makes the post script exit non-zero and print no figure} -body {
    post [case_path trip_outside_up.dat]
} -result {CHILDSTATUS {} {comparator_offset_post: no trip on the rising ramp: q is still 0 at its end (11.900 mV)}}

test trip-post-no-data {no SIGNOFF_DIR and no argument fails} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    post
} -result {CHILDSTATUS {} {comparator_offset_post: SIGNOFF_DIR is not set and no data file was given}}

cleanupTests
