source [file join [file dirname [info script]] common.tcl]

set tafso [file join $test_root bin tafso]

proc run_tafso {args} {
    set status [catch {exec [info nameofexecutable] $::tafso {*}$args} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

# COMMAND LINE
test cli-unknown {an unknown command fails with a message} -body {
    lassign [run_tafso nocommand] code output
    list $code [string match "*unknown command 'nocommand'*" $output]
} -result {1 1}

test cli-none {no command fails} -body {
    lindex [run_tafso] 0
} -result 2

test cli-netlist-missing {netlist without a cell fails} -body {
    lassign [run_tafso netlist] code output
    list $code [string match "*netlist needs CELL*" $output]
} -result {1 1}

test cli-netlist-unknown-cell {netlist of an unknown cell fails} -body {
    lassign [run_tafso netlist nocell] code output
    list $code [string match "*no netlist writer for cell 'nocell'*" $output]
} -result {1 1}

test cli-netlist {netlist writes the subcircuit to standard output} -body {
    lassign [run_tafso netlist comparator] code output
    list $code [regexp -line {^\.subckt comparator inp inn clkg en q qb vdd vss$} $output]
} -result {0 1}

cleanupTests
