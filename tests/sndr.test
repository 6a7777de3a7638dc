source [file join [file dirname [info script]] common.tcl]

# The Hann figure read 0.05 dB above the known figure on sndr_above.dat and
# sndr_below.dat, and 0.40 dB above on sndr_below_step.dat. At 0.2 dB the cases
# at 58.30 and 57.66 dB are still told apart from the 58 dB row.
set tolerance 0.2  ;# dB

proc known {name} {
    set handle [open [case_path sndr_known.txt] r]
    set text [read $handle]
    close $handle
    if {![regexp -line "^[string map {. \\.} $name] (.*)$" $text -> figures]} {
        error "sndr_known.txt has no line for $name"
    }
    return $figures
}

proc measure {name} {
    ::tafso::sndr::measure [case_path $name]
}

# Whether the measured SNDR is within the tolerance of the known one, and on which side of 58 dB
proc verdict {name} {
    set found [dict get [measure $name] sndr_db]
    set wanted [dict get [known $name] sndr_db]
    list [expr {abs($found - $wanted) <= $::tolerance}] [expr {$found > 58.0 ? "above" : "below"}]
}

# Error code and message, with the case's path shown as FILE
proc failure {name} {
    set status [catch {measure $name} message]
    list $status [string map [list [case_path $name] FILE] $message]
}

# Bin powers 0 to 512 with the given bins set and every other in-band bin at 1e-6
proc powers {settings} {
    set powers [lrepeat 513 0.0]
    for {set bin 3} {$bin <= 32} {incr bin} {
        lset powers $bin 1e-6
    }
    dict for {bin power} $settings {
        lset powers $bin $power
    }
    return $powers
}

proc sine {amplitude bin {phase 0.4}} {
    set pi [expr {acos(-1)}]
    set levels {}
    for {set index 0} {$index < 1024} {incr index} {
        lappend levels [expr {$amplitude * sin(2.0 * $pi * $bin * $index / 1024 + $phase)}]
    }
    return $levels
}

# Exit status, standard output and standard error of the post script
proc post {args} {
    set errors [file join $::test_root build tests sndr_post.err]
    file mkdir [file dirname $errors]
    set script [file join $::test_root benches sndr_post.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2> $errors} output]
    if {$status} {
        set status [expr {[lindex $::errorCode 0] eq "CHILDSTATUS" ? [lindex $::errorCode 2] : $::errorCode}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set handle [open $errors r]
    set message [read $handle]
    close $handle
    list $status $output [string trim $message]
}

proc checker {name args} {
    set script [file join $::test_root tests checker sndr_check.py]
    set output [exec python3 $script [case_path $name] {*}$args]
    if {![regexp -line {^sndr_db = (\S+)$} $output -> sndr] || ![regexp -line {^signal_dbfs = (\S+)$} $output -> dbfs]} {
        error "the checker printed no figures: $output"
    }
    dict create sndr_db $sndr signal_dbfs $dbfs
}

# KNOWN SNDR
test sndr-known-apart {the known figures lie more than the tolerance either side of 58 dB} -body {
    list [expr {[dict get [known sndr_above.dat] sndr_db] - $tolerance > 58.0}] \
        [expr {[dict get [known sndr_below.dat] sndr_db] + $tolerance < 58.0}]
} -result {1 1}

test sndr-above {a stream known at 58.3 dB reads within the tolerance and above 58 dB} -body {
    verdict sndr_above.dat
} -result {1 above}

test sndr-below {a stream known at 57.7 dB reads within the tolerance and below 58 dB} -body {
    verdict sndr_below.dat
} -result {1 below}

test sndr-below-step {the stream on the upper side of the generator's step, known at 57.86 dB, reads below 58 dB} -body {
    verdict sndr_below_step.dat
} -result {1 below}

test sndr-signal-dbfs {the signal level matches the known amplitude against 3.5 code steps} -body {
    set wanted [expr {20.0 * log10([dict get [known sndr_above.dat] amplitude] / 3.5)}]
    set found [dict get [measure sndr_above.dat] signal_dbfs]
    list [format %.3f $wanted] [expr {abs($found - $wanted) < 0.01}]
} -result {-3.838 1}

test sndr-end-codes {a stream using codes 0 and 7, exactly 1088 samples long, is read} -body {
    set codes [::tafso::sndr::codes [case_path sndr_above.dat]]
    list [llength $codes] [lsort -integer -unique $codes]
} -result {1088 {0 1 2 3 4 5 6 7}}

test sndr-extra-samples {samples after the first 1088 are ignored} -setup {
    set path [file join $test_root build tests sndr_longer.dat]
    file mkdir [file dirname $path]
    file copy -force [case_path sndr_above.dat] $path
    set handle [open $path a]
    for {set index 1088} {$index < 1100} {incr index} {
        puts $handle [format "%.8e %.8e" [expr {($index + 0.5) * 15.625e-9}] [expr {$index % 2 ? 0.0 : 7.0}]]
    }
    close $handle
} -body {
    expr {[::tafso::sndr::measure $path] eq [measure sndr_above.dat]}
} -result 1

# MULTITONE CASES
# The noise of these streams is a multitone whose power follows from its
# amplitudes, so they are held to 0.05 dB. What is left between the two
# figures is the cross term of the multitone with the quantization error
# inside the tones' main lobes.
set multitone_tolerance 0.05  ;# dB

proc close_verdict {name tolerance} {
    set found [dict get [measure $name] sndr_db]
    set wanted [dict get [known $name] sndr_db]
    list [expr {abs($found - $wanted) <= $tolerance}] [expr {$found > 58.0 ? "above" : "below"}]
}

test sndr-multitone-known {the known figures follow from their powers and lie more than the tolerance either side of 58 dB} -body {
    lmap name {sndr_multitone_above.dat sndr_multitone_below.dat} {
        set figures [known $name]
        set sndr [expr {10.0 * log10([dict get $figures signal_power]
            / ([dict get $figures multitone_power] + [dict get $figures error_power]))}]
        set side [expr {[dict get $figures sndr_db] > 58.0 ? "above" : "below"}]
        list [expr {abs($sndr - [dict get $figures sndr_db]) < 1e-3}] \
            [expr {abs([dict get $figures sndr_db] - 58.0) > $multitone_tolerance}] $side
    }
} -result {{1 1 above} {1 1 below}}

test sndr-multitone-above {a multitone stream known at 58.2 dB reads within 0.05 dB and above 58 dB} -body {
    close_verdict sndr_multitone_above.dat $multitone_tolerance
} -result {1 above}

test sndr-multitone-below {a multitone stream known at 57.8 dB reads within 0.05 dB and below 58 dB} -body {
    close_verdict sndr_multitone_below.dat $multitone_tolerance
} -result {1 below}

test sndr-multitone-signal-dbfs {the signal level of both multitone streams is within 0.02 dB of the set amplitude against 3.5 code steps} -body {
    lmap name {sndr_multitone_above.dat sndr_multitone_below.dat} {
        set amplitude [dict get [known $name] amplitude]
        set wanted [expr {10.0 * log10($amplitude ** 2 / 2.0 / (3.5 ** 2 / 2.0))}]
        set found [dict get [measure $name] signal_dbfs]
        list [format %.3f $wanted] [expr {abs($found - $wanted) <= 0.02}]
    }
} -result {{-4.861 1} {-4.861 1}}

# SPECTRUM AND FIGURES
test sndr-sine-power {a coherent sine of amplitude 2 gives 2 from its three bins} -body {
    set powers [::tafso::sndr::spectrum [sine 2.0 7]]
    list [format %.9f [expr {[lindex $powers 6] + [lindex $powers 7] + [lindex $powers 8]}]] \
        [format %.9f [lindex $powers 7]] [format %.9f [lindex $powers 9]]
} -result {2.000000000 1.333333333 0.000000000}

test sndr-figures {one unit of signal over 27 bins of 1e-6 noise} -body {
    set found [::tafso::sndr::figures [powers {6 0.1 7 0.8 8 0.1}]]
    list [format %.3f [dict get $found sndr_db]] [format %.3f [dict get $found signal_dbfs]]
} -result {45.686 -7.871}

test sndr-dc-ignored {bins 0 to 2 and above 32 count neither as tone nor as noise} -body {
    set found [::tafso::sndr::figures [powers {0 50.0 1 20.0 2 5.0 6 0.1 7 0.8 8 0.1 33 9.0 100 9.0}]]
    format %.3f [dict get $found sndr_db]
} -result 45.686

test sndr-tone-just-largest {bin 7 just above bin 9 is the tone} -body {
    set found [::tafso::sndr::figures [powers {7 1.0 9 0.999}]]
    format %.3f [dict get $found sndr_db]
} -result 0.004

test sndr-tone-just-second {bin 9 just above bin 7 fails} -body {
    list [catch {::tafso::sndr::figures [powers {7 0.999 9 1.0}]} message] $message
} -result {1 {the largest in-band bin is 9, not the tone's bin 7}}

test sndr-tone-below {a larger bin below the tone fails too} -body {
    list [catch {::tafso::sndr::figures [powers {4 1.0 7 0.999}]} message] $message
} -result {1 {the largest in-band bin is 4, not the tone's bin 7}}

test sndr-no-noise {zero noise power fails} -body {
    set powers [lrepeat 513 0.0]
    lset powers 7 1.0
    list [catch {::tafso::sndr::figures $powers} message] $message
} -result {1 {there is no noise power in bins 3 to 32}}

test sndr-silence {a record of one code has no tone} -body {
    list [catch {::tafso::sndr::figures [::tafso::sndr::spectrum [lrepeat 1024 0.5]]} message] $message
} -match glob -result {1 {the largest in-band bin is *, not the tone's bin 7}}

# BAD STREAMS
test sndr-tone-bin9 {a stream with its tone at bin 9 fails} -body {
    failure sndr_tone_bin9.dat
} -result {1 {FILE: the largest in-band bin is 9, not the tone's bin 7}}

test sndr-missing {a missing file fails} -body {
    failure sndr_nonexistent.dat
} -result {1 {no data file FILE}}

test sndr-zero-bytes {a file of zero bytes fails} -setup {
    set path [file join $test_root build tests sndr_zero_bytes.dat]
    file mkdir [file dirname $path]
    close [open $path w]
} -body {
    list [catch {::tafso::sndr::measure $path} message] [string map [list $path FILE] $message]
} -result {1 {FILE is empty}}

test sndr-empty {a file holding only its comment line fails} -body {
    failure sndr_empty.dat
} -result {1 {FILE is empty}}

test sndr-header-only {a header without samples fails} -body {
    failure sndr_header_only.dat
} -result {1 {FILE has a header but no samples}}

test sndr-wrong-columns {a column other than code fails} -body {
    failure sndr_wrong_columns.dat
} -result {1 {FILE has the columns 'time v(code)', not 'time code'}}

test sndr-garbled {a garbled number fails} -body {
    failure sndr_garbled.dat
} -result {1 {FILE line 503: '3.0000000e+0x' is not a number}}

test sndr-three-fields {a row of three fields fails} -body {
    failure sndr_three_fields.dat
} -result {1 {FILE line 503 has 3 fields, not 2}}

test sndr-short {1087 samples fail} -body {
    failure sndr_short.dat
} -result {1 {FILE holds 1087 samples, fewer than 1088 (64 settling and 1024 analysed)}}

test sndr-code-8 {a code of 8 fails} -body {
    failure sndr_code_8.dat
} -result {1 {FILE line 503: 8.00000000e+00 is not a code from 0 to 7}}

test sndr-code-minus-1 {a code of -1 fails} -body {
    failure sndr_code_minus_1.dat
} -result {1 {FILE line 503: -1.00000000e+00 is not a code from 0 to 7}}

test sndr-code-half {a code of 3.5 fails} -body {
    failure sndr_code_half.dat
} -result {1 {FILE line 503: 3.50000000e+00 is not a code from 0 to 7}}

test sndr-time-backwards {time that goes backwards fails} -body {
    failure sndr_time_backwards.dat
} -result {1 {FILE line 503: time 7.78906250e-06 does not increase}}

test sndr-time-repeated {a repeated time fails} -body {
    failure sndr_time_repeated.dat
} -result {1 {FILE line 503: time 7.80468750e-06 does not increase}}

# POST SCRIPT
test sndr-post {the post script prints both figures for a given stream} -body {
    post [case_path sndr_above.dat]
} -result {0 {sndr_db = 58.348
signal_dbfs = -3.837} {}}

test sndr-post-signoff-dir {the post script reads codes.dat in SIGNOFF_DIR} -setup {
    set folder [file join $test_root build tests sndr_post]
    file delete -force $folder
    file mkdir $folder
    file copy -force [case_path sndr_below.dat] [file join $folder codes.dat]
    set ::env(SIGNOFF_DIR) $folder
} -body {
    post
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -result {0 {sndr_db = 57.710
signal_dbfs = -3.837} {}}

test sndr-post-missing {SIGNOFF_DIR without codes.dat fails} -setup {
    set folder [file join $test_root build tests sndr_post_missing]
    file delete -force $folder
    file mkdir $folder
    set ::env(SIGNOFF_DIR) $folder
} -body {
    post
} -cleanup {
    unset ::env(SIGNOFF_DIR)
} -match glob -result {1 {} {sndr_post: no data file */sndr_post_missing/codes.dat}}

test sndr-post-fails {a bad stream exits non-zero and prints no figure} -body {
    post [case_path sndr_tone_bin9.dat]
} -match glob -result {1 {} {sndr_post: */sndr_tone_bin9.dat: the largest in-band bin is 9, not the tone's bin 7}}

test sndr-post-bad-code {a code out of range exits non-zero and prints no figure} -body {
    post [case_path sndr_code_8.dat]
} -match glob -result {1 {} {sndr_post: */sndr_code_8.dat line 503: 8.00000000e+00 is not a code from 0 to 7}}

test sndr-post-two-arguments {two arguments fail} -body {
    post [case_path sndr_above.dat] [case_path sndr_below.dat]
} -result {1 {} {sndr_post: takes at most one argument, the code stream}}

test sndr-post-no-data {no SIGNOFF_DIR and no argument fails} -setup {
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    post
} -result {1 {} {sndr_post: SIGNOFF_DIR is not set and no code stream was given}}

# NUMPY CHECKER
# numpy reads the stream on its own and takes np.fft.rfft with the same window
# and bins. python3 or numpy missing makes these cases fail.
test sndr-checker {numpy agrees with tafso within 0.05 dB on both figures} -body {
    lmap name {sndr_above.dat sndr_below.dat} {
        set ours [measure $name]
        set theirs [checker $name]
        expr {abs([dict get $ours sndr_db] - [dict get $theirs sndr_db]) <= 0.05
            && abs([dict get $ours signal_dbfs] - [dict get $theirs signal_dbfs]) <= 0.05}
    }
} -result {1 1}

test sndr-checker-window-twice {a window applied twice would be caught} -body {
    expr {abs([dict get [measure sndr_above.dat] sndr_db] - [dict get [checker sndr_above.dat --window-twice] sndr_db]) > 0.05}
} -result 1

test sndr-checker-shifted-bins {bins shifted by one would be caught} -body {
    expr {abs([dict get [measure sndr_above.dat] sndr_db] - [dict get [checker sndr_above.dat --shift-bins 1] sndr_db]) > 0.05}
} -result 1

cleanupTests
