source [file join [file dirname [info script]] common.tcl]

set runner [file join $test_root benches design dac.tcl]
set folder [file join [pwd] build tests dac_runner]
source $runner

proc run_runner {args} {
    set status [catch {exec [info nameofexecutable] $::runner {*}$args 2>@1} output]
    return [list $status $output]
}

# Figures of one run line as a dict
proc figures {output run} {
    set line [lindex [regexp -inline -line "^\\S+ $run .*\$" $output] 0]
    if {$line eq ""} {
        error "no line for $run in: $output"
    }
    set result [dict create]
    foreach word [lrange $line 2 end] {
        if {[regexp {^([\w.]+)=(\S+)$} $word -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

# A wake table as ngspice's wrdata writes it, in 1 ns steps. Enable crosses
# half the supply at 1 us, ready at 1.1 us. After enable i1p approaches 5 uA
# as 1 - 0.05 exp(-t/200 ns), and i1n (-1 uA), i2p and i2n sit at their
# finals. DAC1's error is then 0.25/6 exp(-t/200 ns): 1 % after
# 200 ln(25/6) = 285.42 ns, 0.1 % after 200 ln(250/6) = 745.94 ns, and
# 1 - 0.25/6 exp(-0.5) = 0.97473 at ready. i1p carries
# -0.05 x 5 uA x 200 ns x (1 - exp(-5)) = -49.663 fC of excess charge in the
# first microsecond.
proc write_table {path {amplitude 0.05}} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " time v(en) v(ready) i1p i1n i2p i2n gn gp reference_n reference_p"
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 1e-9}]
        set enable [expr {$step < 1000 ? 0.0 : $step == 1000 ? 0.9 : 1.8}]
        set ready [expr {$step < 1100 ? 0.0 : $step == 1100 ? 0.9 : 1.8}]
        set current [expr {$step < 1000 ? 0.0 : 5e-6 * (1 - $amplitude * exp(-($step - 1000) * 1e-9 / 200e-9))}]
        puts $handle [format "%.9e %g %g %.12e %g %g %g %g %g %g %g" $time $enable $ready $current -1e-6 2e-6 -1e-6 1.0 0.4 8e-6 8e-6]
    }
    close $handle
}

set finals {final_1p 5e-6 final_1n -1e-6 final_2p 2e-6 final_2n -1e-6}

# OPTIONS
test dac-runner-unknown-kind {an unknown kind fails with the usage} -body {
    lassign [run_runner nokind] status output
    list $status [string match "*usage: tclsh benches/design/dac.tcl*" $output]
} -result {1 1}

test dac-runner-unknown-option {an unknown option fails} -body {
    lassign [run_runner short -nooption 1] status output
    list $status [string match "*unknown option -nooption*" $output]
} -result {1 1}

test dac-runner-odd-options {an option without its value fails} -body {
    lassign [run_runner short -corner] status output
    list $status [string match "*options come in pairs*" $output]
} -result {1 1}

test dac-runner-unknown-corner {a corner outside tt, ss and ff fails} -body {
    lassign [run_runner short -corner nokit] status output
    list $status [string match "*unknown corner nokit*" $output]
} -result {1 1}

test dac-runner-no-run {a kind without a run at the chosen corner fails} -body {
    lassign [run_runner trap -corner ss] status output
    list $status [string match "*trap has no run at corner ss*" $output]
} -result {1 1}

test dac-runner-bad-jobs {a job count of zero fails} -body {
    lassign [run_runner short -jobs 0] status output
    list $status [string match "*-jobs 0 is not a count*" $output]
} -result {1 1}

test dac-runner-missing-netlist {a DAC netlist that does not exist fails} -body {
    lassign [run_runner short -netlist [case_path no_such_dac.spice]] status output
    list $status [string match "*no netlist*no_such_dac.spice*" $output]
} -result {1 1}

test dac-runner-missing-bias {a bias netlist that does not exist fails} -body {
    lassign [run_runner droop -bias [case_path no_such_bias.spice]] status output
    list $status [string match "*no netlist*no_such_bias.spice*" $output]
} -result {1 1}

test dac-runner-broken-netlist {a netlist without the cell makes ngspice fail, and the runner with it} -body {
    lassign [run_runner short -corner tt -netlist [case_path comparator_stuck.spice] -out [file join $folder broken]] status output
    list $status [string match "*short tt_27 FAILED*" $output] [string match "*1 runs of short failed*" $output]
} -result {1 1 1}

# LINES AS PINS
test dac-lines-pins {gn and gp follow vss on the .subckt card} -body {
    lindex [split [::dac::lines_out ".subckt dac en ready vdd vss\nX1 a b c d e\n.ends dac"] \n] 0
} -result {.subckt dac en ready vdd vss gn gp}

test dac-lines-continued {a continued .subckt card gets the pins on its last line} -body {
    lrange [split [::dac::lines_out "* extracted\n.SUBCKT dac en ready\n+ i1p i1n\n+ vdd vss\nX1 a b\n.ends"] \n] 1 3
} -result {{.SUBCKT dac en ready} {+ i1p i1n} {+ vdd vss gn gp}}

test dac-lines-missing {a netlist without the DAC fails} -body {
    ::dac::lines_out ".subckt bias en ready vdd vss\n.ends"
} -returnCodes error -result {no .subckt dac in the netlist}

test dac-droop-netlist {the droop run fails on a netlist without the DAC} -body {
    lassign [run_runner droop -corner tt -netlist [case_path comparator_stuck.spice] -out [file join $folder droop_broken]] status output
    list $status [string match "*no .subckt dac*" $output]
} -result {1 1}

# WAVEFORM TABLE
test dac-wake-times {ready, settling times and the value at ready of a known table} -body {
    set path [file join $folder table wake.txt]
    write_table $path
    set result [::dac::wake [::dac::columns $path] $finals 1.8]
    list [format %.3f [dict get $result ready_ns]] [format %.2f [dict get $result dac1_1_percent_ns]] \
        [format %.2f [dict get $result dac1_0.1_percent_ns]] [format %.5f [dict get $result dac1_at_ready]] \
        [format %.5f [dict get $result dac2_at_ready]] [format %.2f [dict get $result dac2_1_percent_ns]]
} -result {100.000 285.42 745.94 0.97473 1.00000 0.00}

test dac-wake-charge {the excess charge of each output over the first microsecond} -body {
    set path [file join $folder table wake.txt]
    write_table $path
    set result [::dac::wake [::dac::columns $path] $finals 1.8]
    list [format %.2f [dict get $result charge_1p_fc]] [format %.2f [dict get $result charge_1n_fc]] \
        [format %.2f [dict get $result charge_2p_fc]]
} -result {-49.66 0.00 0.00}

test dac-wake-unsettled {a table that ends outside 0.1 % reads as unsettled} -body {
    set path [file join $folder unsettled wake.txt]
    write_table $path 5e4
    set result [::dac::wake [::dac::columns $path] $finals 1.8]
    dict get $result dac1_0.1_percent_ns
} -result unsettled

test dac-wake-no-ready {a table in which ready never rises fails} -body {
    set path [file join $folder no_ready wake.txt]
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts $handle " time v(en) v(ready) i1p i1n i2p i2n gn gp reference_n reference_p"
    foreach time {0 1e-6 2e-6} enable {0 1.8 1.8} {
        puts $handle "$time $enable 0 5e-6 -1e-6 2e-6 -1e-6 1 0.4 8e-6 8e-6"
    }
    close $handle
    ::dac::wake [::dac::columns $path] $finals 1.8
} -returnCodes error -result {ready never rises after enable}

test dac-settle-start {samples before the start do not count} -body {
    ::dac::settle {0 1 2 3} {0 0 1 1} 1.0 0.01 2
} -result 2

test dac-excess-partial {the integral interpolates at both ends} -body {
    ::dac::excess {0 1 2} {0 2 4} 0 0.5 1.5
} -result 2.0

# HOLD TIME
# A leak of 10 fA into 10 pF moves a line 1 mV/s. At a sensitivity of 2 per
# volt that is 2000 ppm/s, so 1 % holds for 5 s.
test dac-hold {the hold time from leakage, capacitance and sensitivity} -body {
    set hold [::dac::hold {leak_n_fa 10 awake_c_n_pf 10 sensitivity_n 2 leak_p_fa 0 awake_c_p_pf 50 sensitivity_p -3}]
    list [format %.1f [dict get $hold drift_ppm_per_s]] [format %.3f [dict get $hold hold_1_percent_s]] \
        [format %.3f [dict get $hold hold_0.1_percent_s]]
} -result {2000.0 5.000 0.500}

# SIMULATOR
# The ringing of trapezoidal integration alternates from step to step, so its
# mean over the window is exact while single points are not, and gear has none.
test dac-runner-trap {trap rings on the 20 um device with a zero mean, gear does not ring} -body {
    lassign [run_runner trap -out [file join $folder trap]] status output
    if {$status} {
        error $output
    }
    set row [lindex [regexp -inline -line {^trap\s+1n\s+20 .*$} $output] 0]
    lassign [lrange $row 3 end] at_100ns at_1us peak mean
    set gear [regexp -all -inline -line {^gear .*$} $output]
    set worst [tcl::mathfunc::max {*}[lmap line $gear {lindex $line 5}]]
    list [expr {$peak > 0.01}] [expr {abs($mean - 1) < 1e-4}] [expr {$worst < 1e-9}] [llength $gear]
} -result {1 1 1 12}

# DROOP
# The forced line reproduces the free line's DAC1 current, and the two lines
# pull DAC1 in opposite directions.
test dac-runner-droop {the droop run at tt gives consistent figures} -body {
    lassign [run_runner droop -corner tt -out [file join $folder droop]] status output
    if {$status} {
        error $output
    }
    set run [figures $output tt_27]
    list [expr {abs([dict get $run forced_n_ua] / [dict get $run dac1_ua] - 1) < 1e-4}] \
        [expr {[dict get $run sensitivity_n] > 0 && [dict get $run sensitivity_p] < 0}] \
        [expr {[dict get $run sleep_c_n_pf] > [dict get $run awake_c_n_pf]}] \
        [expr {[dict get $run hold_1_percent_s] > 1}]
} -result {1 1 1 1}

cleanupTests
