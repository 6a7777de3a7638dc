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

test cli-netlist-no-folder {netlist into a missing folder fails on one line} -setup {
    set path [file join $test_root build tests no_such_folder comparator.spice]
    file delete -force [file dirname $path]
} -body {
    lassign [run_tafso netlist comparator $path] code output
    list $code [expr {$output eq "tafso: cannot write $path: no such folder"}] [file exists [file dirname $path]]
} -result {1 1 0}

# KIT MODELS
proc run_tafso_with_pdk_root {value args} {
    set saved [array get ::env PDK_ROOT]
    if {$value eq "unset"} {
        unset -nocomplain ::env(PDK_ROOT)
    } else {
        set ::env(PDK_ROOT) $value
    }
    try {
        return [run_tafso {*}$args]
    } finally {
        unset -nocomplain ::env(PDK_ROOT)
        array set ::env $saved
    }
}

test cli-netlist-pdk-unset {netlist without PDK_ROOT fails on one line} -body {
    run_tafso_with_pdk_root unset netlist ota
} -result {1 {tafso: PDK_ROOT is not set, so the models of sky130A cannot be checked}}

test cli-netlist-no-kit {netlist with a PDK_ROOT without the kit fails on one line} -setup {
    set folder [file join $test_root build tests nokit_pdk]
    file mkdir $folder
} -body {
    lassign [run_tafso_with_pdk_root $folder netlist ota] code output
    list $code [string match "tafso: sky130A model file not readable: $folder/*" $output] [string first \n $output]
} -cleanup {
    file delete -force $folder
} -result {1 1 -1}

test cli-netlist-kit-no-subckt {netlist with a kit file that defines no device fails on one line} -body {
    lassign [run_tafso_with_pdk_root [case_path nokit_pdk] netlist ota] code output
    list $code [string match "tafso: no sky130_fd_pr subcircuit in *models_fet.spice" $output] [string first \n $output]
} -result {1 1 -1}

cleanupTests
