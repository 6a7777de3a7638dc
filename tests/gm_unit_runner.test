source [file join [file dirname [info script]] common.tcl]

set runner [file join $test_root benches design gm_unit.tcl]
set folder [file join [pwd] build tests gm_unit_runner]

proc run_runner {args} {
    set status [catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} output]
    return [list $status $output]
}

# OPTIONS
test gm-runner-unknown-option {an unknown option fails} -body {
    lassign [run_runner -nooption 1] status output
    list $status [string match "*unknown option -nooption*" $output]
} -result {1 1}

test gm-runner-unknown-corner {a corner the tables lack fails} -body {
    lassign [run_runner -corner nokit] status output
    list $status [string match "*unknown corner nokit*" $output]
} -result {1 1}

test gm-runner-bad-current {a shift current of zero fails} -body {
    lassign [run_runner -it 0] status output
    list $status [string match "*-it 0 is not a positive current*" $output]
} -result {1 1}

test gm-runner-bad-count {a negative sample count and zero jobs fail} -body {
    lassign [run_runner -samples -1] first output_first
    lassign [run_runner -jobs 0] second output_second
    list $first [string match "*-samples -1 is not a count*" $output_first] $second [string match "*-jobs 0 is not a count*" $output_second]
} -result {1 1 1 1}

test gm-runner-broken-netlist {a netlist without the cell makes ngspice fail, and the runner with it} -body {
    lassign [run_runner -corner tt -netlist [case_path comparator_stuck.spice] -out [file join $folder broken]] status output
    list $status [string match "*tt failed*" $output]
} -result {1 1}

# SECOND CALCULATION
# The Fourier analysis of the 1 MHz transient against a static transfer curve
# of the same cell, sampled over one period of the same sine in numpy. Both
# must agree within 2 dB, which a misread harmonic (a factor of 2 is 6 dB)
# would break.
test gm-runner-hd3-static {HD3 at 0.3 V and Gm at tt agree with the static transfer} -body {
    lassign [run_runner -corner tt -out $folder] status output
    if {$status} {
        error $output
    }
    set row [lindex [regexp -inline -line {^\| tt \|.*$} $output] 0]
    set cells [lmap cell [split [string trim $row |] |] {string trim $cell}]
    set gm [lindex $cells 1]
    set hd3 [lindex [split [lindex $cells end] /] end]
    set run [file join $folder tt]
    file copy -force [file join $test_root benches design gm_unit_dc.sp] [file join $run static.sp]
    set here [pwd]
    cd $run
    set failed [catch {exec ngspice -b static.sp} log]
    cd $here
    if {$failed && ![file exists [file join $run transfer.dat]]} {
        error "static run failed: $log"
    }
    set status [catch {exec python3 [file join $test_root tests checker hd3_check.py] \
        [file join $run transfer.dat] 0.3 [string trim $hd3] $gm 2} output]
    puts $output
    set status
} -result 0

cleanupTests
