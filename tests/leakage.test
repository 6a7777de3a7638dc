source [file join [file dirname [info script]] common.tcl]
source [file join $test_root benches design leakage.tcl]

proc read_case {name} {
    set handle [open [case_path $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc tally_of {netlist cell output} {
    set devices [::leakage::devices [read_case $netlist] $cell]
    set devices [::leakage::readings $devices [::leakage::values [read_case $output]] xdut]
    return [::leakage::table [::leakage::tally $devices]]
}

proc off_flags {} {
    set devices [::leakage::devices [read_case leakage_threshold.spice] edge]
    set flags {}
    foreach device [::leakage::readings $devices [::leakage::values [read_case leakage_threshold.out]] xdut] {
        lappend flags [dict get $device instance] [::leakage::off $device]
    }
    return $flags
}

proc run_leakage {args} {
    set script [file join $::test_root benches design leakage.tcl]
    set status [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

# NETLIST
test leakage-devices {instances, ngspice names and sizes of the kit transistors} -body {
    lmap device [::leakage::devices [read_case leakage_order_a.spice] pair] {
        dict values [dict remove $device model]
    }
} -result {{XWIDE xwide.msky130_fd_pr__nfet_01v8 1 10 0.15} {XNARROW_0 xnarrow_0.msky130_fd_pr__nfet_01v8 1 2 0.15} {XNARROW_1 xnarrow_1.msky130_fd_pr__nfet_01v8 1 2 0.15} {XLONG xlong.msky130_fd_pr__nfet_01v8 1 2 0.5} {XHEAD xhead.msky130_fd_pr__pfet_01v8_hvt 1 0.84 0.35}}

test leakage-multiplier {an instance with m=3 counts as three devices} -body {
    set devices [::leakage::devices [string map {"w=10 " "w=10 m=3 "} [read_case leakage_order_a.spice]] pair]
    set devices [::leakage::readings $devices [::leakage::values [read_case leakage_order.out]] xdut]
    dict get [::leakage::tally $devices] {sky130_fd_pr__nfet_01v8 10 0.15}
} -result {devices 3 off 3 leakage 5e-10}

test leakage-nested {a subcircuit of the same file is walked with its instance in the path} -body {
    set text "[read_case leakage_order_a.spice]\n.subckt top a b vdd vss\nXONE a b vdd vss pair\n.ends top\n"
    lmap device [::leakage::devices $text top] {
        dict get $device vector
    }
} -result {xone.xwide.msky130_fd_pr__nfet_01v8 xone.xnarrow_0.msky130_fd_pr__nfet_01v8 xone.xnarrow_1.msky130_fd_pr__nfet_01v8 xone.xlong.msky130_fd_pr__nfet_01v8 xone.xhead.msky130_fd_pr__pfet_01v8_hvt}

test leakage-no-transistor {a cell without a transistor fails} -body {
    ::leakage::devices [read_case leakage_no_transistor.spice] passive
} -returnCodes error -result {subcircuit passive has no transistor}

test leakage-no-cell {a netlist without the cell fails} -body {
    ::leakage::devices [read_case leakage_order_a.spice] comparator
} -returnCodes error -result {the netlist has no subcircuit comparator}

test leakage-empty-netlist {an empty netlist fails} -body {
    ::leakage::devices "" pair
} -returnCodes error -result {the netlist has no subcircuit pair}

test leakage-bad-width {a width that is not a number fails} -body {
    ::leakage::devices [string map {w=10 w=1O} [read_case leakage_order_a.spice]] pair
} -returnCodes error -result {XWIDE has a bad w: 1O}

# GROUPING
test leakage-order {unequal devices give the same table in either order} -body {
    set forward [tally_of leakage_order_a.spice pair leakage_order.out]
    set backward [tally_of leakage_order_b.spice pair leakage_order.out]
    expr {$forward eq $backward ? $forward : "differ:\n$forward\n$backward"}
} -result {| model                       | w (um) | l (um) | devices | off | off leakage (pA) |
| --------------------------- | ------ | ------ | ------- | --- | ---------------- |
| sky130_fd_pr__nfet_01v8     | 2      | 0.15   | 2       | 1   | 80.00            |
| sky130_fd_pr__nfet_01v8     | 2      | 0.5    | 1       | 1   | 2.00             |
| sky130_fd_pr__nfet_01v8     | 10     | 0.15   | 1       | 1   | 500.00           |
| sky130_fd_pr__pfet_01v8_hvt | 0.84   | 0.35   | 1       | 1   | 30.00            |
| total                       |        |        | 5       | 4   | 612.00           |}

test leakage-supply {the supply current is the negated source current} -body {
    format %.1f [expr {[::leakage::supply_current [::leakage::values [read_case leakage_order.out]] vdd]*1e12}]
} -result 700.0

test leakage-no-supply {a supply that was not printed fails} -body {
    ::leakage::supply_current [::leakage::values [read_case leakage_order.out]] {vdd vdda}
} -returnCodes error -result {no current for supply vdda}

# OFF THRESHOLD
test leakage-threshold {0.0999 V is off, 0.1001 V is on} -body {
    lrange [off_flags] 0 3
} -result {XUNDER 1 XOVER 0}

test leakage-swapped {a device written with drain and source swapped takes vgs from its conducting source} -body {
    lrange [off_flags] 4 5
} -result {XSWAPPED 1}

# NGSPICE OUTPUT
test leakage-missing {a missing value fails} -body {
    tally_of leakage_threshold.spice edge leakage_missing.out
} -returnCodes error -result {no vds for XOVER (@m.xdut.xover.msky130_fd_pr__nfet_01v8[vds])}

test leakage-garbled {a garbled number fails} -body {
    tally_of leakage_threshold.spice edge leakage_garbled.out
} -returnCodes error -result {line 5 has no number: @m.xdut.xover.msky130_fd_pr__nfet_01v8[vgs] = 1.001e-0l}

test leakage-empty {an empty output fails} -body {
    tally_of leakage_threshold.spice edge leakage_empty.out
} -returnCodes error -result {ngspice printed no values}

# The two logs are ngspice's own, from the decks beside them.
test leakage-op-failed {an operating point that did not converge fails} -body {
    ::leakage::op_check [read_case leakage_op_failed.out]
} -returnCodes error -result {the DC operating point fell back to a transient operating point}

test leakage-op-fallback {a fallback to the transient operating point fails, though it converged} -body {
    ::leakage::op_check [read_case settings_op_fallback.txt]
} -returnCodes error -result {the DC operating point fell back to a transient operating point}

test leakage-op-gmin {a failed gmin stepping fails though source stepping found a solution} -body {
    ::leakage::op_check "Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
} -returnCodes error -result {gmin or source stepping failed}

# DECK
test leakage-deck-include {the include of the cell is replaced by the netlist} -body {
    set devices [::leakage::devices [read_case leakage_threshold.spice] edge]
    set text [::leakage::deck "* t\n.include cells/edge.spice\nxdut a b vdd 0 edge\n.end\n" edge /n/edge.spice xdut $devices vdd]
    lrange [split $text \n] 1 4
} -result {{.include /n/edge.spice} {xdut a b vdd 0 edge} .control op}

test leakage-deck-no-include {a deck that neither includes nor defines the cell fails} -body {
    ::leakage::deck "* t\nxdut a b vdd 0 edge\n.end\n" edge /n/edge.spice xdut {} vdd
} -returnCodes error -result {the deck must include edge.spice once or define edge itself}

test leakage-instance-twice {a deck with two instances of the cell fails} -body {
    ::leakage::instance "* t\nxone a b vdd 0 edge\nxtwo a b vdd 0 edge\n.end\n" edge
} -returnCodes error -result {the deck must instantiate edge exactly once, found 2}

# RUNNER
test leakage-runner-no-transistor {the runner fails on a cell without a transistor, before ngspice} -body {
    lassign [run_leakage -cell passive -netlist [case_path leakage_no_transistor.spice] \
        -out [file join $test_root build tests leakage passive]] code output
    list $code $output
} -result {1 {leakage.tcl: subcircuit passive has no transistor}}

test leakage-runner-ngspice-fails {the runner fails when ngspice cannot build the cell} -body {
    lassign [run_leakage -cell comparator -netlist [case_path leakage_unknown_model.spice] \
        -out [file join $test_root build tests leakage unknown_model]] code output
    list $code [string match "leakage.tcl: ngspice*" $output]
} -result {1 1}

test leakage-runner-comparator {the schematic comparator in sleep: every device counted, some off, supply current above the off sum} -body {
    lassign [run_leakage -cell comparator -out [file join $test_root build tests leakage comparator]] code output
    if {$code} {
        error $output
    }
    set expected [llength [::leakage::devices [::leakage::slurp [file join $test_root cells comparator.spice]] comparator]]
    regexp -line {^\| total +\| +\| +\| (\d+) +\| (\d+) +\| (\S+)} $output -> devices off leakage
    regexp -line {^supply_current_pa = (\S+)} $output -> supply
    list [expr {$devices == $expected}] [expr {$off > 0}] [expr {$leakage > 0 && $supply > $leakage}]
} -result {1 1 1}

cleanupTests
