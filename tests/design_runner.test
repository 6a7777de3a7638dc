source [file join [file dirname [info script]] common.tcl]

set runner [file join $test_root benches design comparator.tcl]

proc run_runner {args} {
    set status [catch {exec [info nameofexecutable] $::runner {*}$args} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

# ARGUMENTS
test runner-unknown-kind {an unknown kind fails with the usage} -body {
    lassign [run_runner nokind] code output
    list $code [string match "*usage:*" $output]
} -result {1 1}

test runner-unknown-corner {an unknown corner fails} -body {
    lassign [run_runner timing -corner nocorner] code output
    list $code [string match "*unknown corner nocorner*" $output]
} -result {1 1}

test runner-odd-options {an option without its value fails} -body {
    lassign [run_runner timing -corner] code output
    list $code [string match "*options come in pairs*" $output]
} -result {1 1}

test runner-missing-netlist {a missing netlist fails} -body {
    lassign [run_runner timing -netlist [case_path no_such_netlist.spice]] code output
    list $code [string match "*no netlist*" $output]
} -result {1 1}

# DEAD COMPARATOR
test runner-stuck-outputs {a comparator that never decides fails the timing run} -body {
    lassign [run_runner timing -corner tt -netlist [case_path comparator_stuck.spice] \
        -out [file join $test_root build tests design_runner]] code output
    list $code [string match "*1 of 1 runs failed*" $output]
} -result {1 1}

# KICKBACK
# The charge that the ideal sources deliver during the evaluation phase must match
# what a 10 pF hold capacitor on each input of a second copy gives up, and the
# reset phase must return it.
test runner-kickback-second {kickback by source current agrees with the charge lost by a held input} -body {
    lassign [run_runner kickback -corner tt -out [file join $test_root build tests design_runner]] code output
    if {$code} {
        error $output
    }
    foreach name {kick_p_large_fc held_p_large_fc returned_p_large_fc kick_p_small_fc held_p_small_fc} {
        if {![regexp " $name=(\\S+)" $output -> value]} {
            error "no $name in: $output"
        }
        set $name $value
    }
    puts "kickback at tt, schematic: driven $kick_p_large_fc fC, held $held_p_large_fc fC, returned $returned_p_large_fc fC"
    list [expr {$kick_p_large_fc > 0}] \
        [expr {abs($held_p_large_fc / $kick_p_large_fc - 1) < 0.05}] \
        [expr {abs($held_p_small_fc / $kick_p_small_fc - 1) < 0.05}] \
        [expr {abs($returned_p_large_fc / $kick_p_large_fc + 1) < 0.05}]
} -result {1 1 1 1}

cleanupTests
