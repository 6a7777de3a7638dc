source [file join [file dirname [info script]] common.tcl]

# Sign convention: a source of +20 mV in series with the comparator's inp
# makes it trip when the bench input (inp - inn) is 20 mV lower, so offset_mv
# must move by -20 mV, within 2 mV.

# Copy of the bench deck with the tt models, the supply, the temperature and
# the schematic cell added. A shift other than 0 is placed in series with the
# comparator's inp.
proc shift_deck {shift} {
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "model library not found: $library"
    }
    set handle [open [file join $::test_root benches comparator_offset.sp] r]
    set lines [split [read $handle] \n]
    close $handle

    set title [lindex $lines 0]
    set added [list ".lib $library tt" ".include [file join $::test_root cells comparator.spice]" \
        ".param vdd=1.8" ".temp 27"]
    set body [join [lrange $lines 1 end] \n]
    if {$shift ne "0"} {
        if {[regsub -line -nocase {^xdut inp } $body "xdut inp_shifted " body] != 1} {
            error "no line 'xdut inp ...' in the bench deck"
        }
        lappend added "vshift inp_shifted inp $shift"
    }
    return [join [list $title {*}$added $body] \n]
}

proc start_run {folder deck} {
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $folder deck.sp] w]
    puts -nonewline $handle $deck
    close $handle
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $handle

    set here [pwd]
    set ::env(SPICE_USERINIT_DIR) $folder
    cd $folder
    try {
        set channel [open |[list ngspice -b deck.sp >& run.log] w]
    } finally {
        cd $here
    }
    return $channel
}

proc finish_run {channel folder} {
    if {[catch {close $channel} message]} {
        return "ngspice failed in $folder: $message"
    }
    set handle [open [file join $folder run.log] r]
    set log [read $handle]
    close $handle
    if {[regexp -line -nocase {^\s*error\y.*$} $log line]} {
        return "ngspice in $folder: $line"
    }
    return ""
}

proc offset_of {folder} {
    set script [file join $::test_root benches comparator_offset_post.tcl]
    set output [exec [info nameofexecutable] $script [file join $folder comparator_offset.txt]]
    if {![regexp -line {^offset_mv = (\S+)$} $output -> offset]} {
        error "no offset_mv in the output of the post script: $output"
    }
    return $offset
}

test offset-shift-20mv {a +20 mV source in series with inp moves offset_mv by -20 mV} -body {
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not installed"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set ::env(OMP_NUM_THREADS) 1
    set base [file join $test_root build offset_shift]

    # BOTH RUNS AT ONCE
    set plain [start_run [file join $base plain] [shift_deck 0]]
    set shifted [start_run [file join $base shifted] [shift_deck 20m]]
    set faults [list [finish_run $plain [file join $base plain]] [finish_run $shifted [file join $base shifted]]]
    if {[string trim [join $faults]] ne ""} {
        error [string trim [join $faults \n]]
    }

    set before [offset_of [file join $base plain]]
    set after [offset_of [file join $base shifted]]
    set moved [expr {$after - $before}]
    puts "offset_mv at tt, no mismatch: $before without the source, $after with +20 mV in series with inp, moved by [format %.4f $moved]"
    expr {abs($moved + 20.0) <= 2.0}
} -result 1

cleanupTests
