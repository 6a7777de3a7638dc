#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
set decks {
    offset comparator_offset_mc.sp
    sensitivity comparator_offset_mc.sp
    timing comparator_timing.sp
    stages comparator_stages.sp
    sleep comparator_sleep.sp
    cin comparator_cin.sp
    kickback comparator_kickback.sp
}
set corners {
    tt {section tt vdd 1.8  temp 27}
    ss {section ss vdd 1.62 temp 85}
    ff {section ff vdd 1.95 temp -40}
}

# Shifted device, its gate net and the sign of the gate source for a positive threshold shift
set shifts {INP {inp 1} LNP {outp 1} LPP {outp -1} ROP {clkg -1} RFP {clkg -1} BNN1 {outn 1} BNP1 {outn -1}}
set shift_mv 10

proc fail {message} {
    puts stderr "comparator.tcl: $message"
    exit 1
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# OPTIONS
set arguments [lassign $argv kind]
if {![dict exists $decks $kind]} {
    fail "usage: tclsh benches/design/comparator.tcl [join [dict keys $decks] |] ?-corner tt|ss|ff? ?-seeds N? ?-first N? ?-vcm V? ?-temp C? ?-vdd V? ?-jobs N? ?-out DIR? ?-netlist FILE?"
}
set options [dict create -corner tt -seeds 30 -first 1 -vcm 0.9 -jobs 4 -temp "" -vdd "" \
    -out [file join $root build design comparator] -netlist [file join $root cells comparator.spice]]
if {[llength $arguments] % 2} {
    fail "options come in pairs"
}
foreach {name value} $arguments {
    if {![dict exists $options $name]} {
        fail "unknown option $name"
    }
    dict set options $name $value
}
set corner [dict get $options -corner]
if {![dict exists $corners $corner]} {
    fail "unknown corner $corner"
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set setting [dict get $corners $corner]
foreach key {temp vdd} {
    if {[dict get $options -$key] ne ""} {
        dict set setting $key [dict get $options -$key]
    }
}

# JOBS
set section [dict get $setting section]
set jobs [dict create]
switch -- $kind {
    offset {
        append section _mm
        set first [dict get $options -first]
        for {set seed $first} {$seed < $first + [dict get $options -seeds]} {incr seed} {
            dict set jobs seed_$seed [list seed $seed device ""]
        }
    }
    sensitivity {
        dict set jobs none {seed 1 device ""}
        foreach device [dict keys $shifts] {
            dict set jobs $device [list seed 1 device $device]
        }
    }
    default {
        dict set jobs run {seed "" device ""}
    }
}
set folder [file normalize [file join [dict get $options -out] $kind \
    ${corner}_[dict get $setting vdd]V_[dict get $setting temp]C_vcm[dict get $options -vcm]]]
file mkdir $folder
set template [slurp [file join $root benches design [dict get $decks $kind]]]
set netlist_path [file normalize [dict get $options -netlist]]
if {![file readable $netlist_path]} {
    fail "no netlist $netlist_path"
}
set netlist [slurp $netlist_path]

# A series source on every finger's gate raises the threshold of one side by shift_mv.
proc shifted_netlist {device} {
    global netlist shifts shift_mv
    lassign [dict get $shifts $device] gate sign
    set lines {}
    set count 0
    foreach line [split $netlist \n] {
        if {[regsub "^(X${device}_\\d+ \\S+) $gate " $line "\\1 shifted " line]} {
            incr count
        }
        if {[string match .ends* $line]} {
            if {$sign > 0} {
                lappend lines "vshift $gate shifted dc ${shift_mv}m"
            } else {
                lappend lines "vshift shifted $gate dc ${shift_mv}m"
            }
        }
        lappend lines $line
    }
    if {$count == 0} {
        fail "no finger of $device has its gate on $gate"
    }
    return [join $lines \n]
}

proc deck {job seed device} {
    global template section setting options root folder
    set include $::netlist_path
    if {$device ne ""} {
        set include [file join $folder $job.spice]
        spit $include [shifted_netlist $device]
    }
    set text $template
    set substitutions [list \
        {(?n)^(\.lib \S+) \S+$} "\\1 $section" \
        {(?n)^\.include cells/comparator\.spice$} ".include $include" \
        {(?n)^\.temp \S+} ".temp [dict get $setting temp]" \
        {(?n)^\.param vdd=\S+ vcm=\S+} ".param vdd=[dict get $setting vdd] vcm=[dict get $options -vcm]"]
    if {$seed ne ""} {
        lappend substitutions {(?n)^\.option seed=\S+} ".option seed=$seed"
    }
    foreach {pattern replacement} $substitutions {
        if {![regsub $pattern $text $replacement text]} {
            fail "deck has no line matching $pattern"
        }
    }
    set path [file join $folder $job.sp]
    spit $path $text
    return $path
}

# RUNS
# ngspice writes model warnings (bsim4v5.out) into its working folder, so it runs in the run folder.
set ::env(OMP_NUM_THREADS) 1
cd $folder
set pending [dict keys $jobs]
set running 0
set results [dict create]

proc start {} {
    global pending running jobs
    while {$running < [dict get $::options -jobs] && [llength $pending]} {
        set pending [lassign $pending job]
        set path [deck $job [dict get $jobs $job seed] [dict get $jobs $job device]]
        set channel [open "|ngspice -b [list $path] 2>@1" r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list collect $channel $job [clock milliseconds]]
        set ::output($job) ""
        incr running
    }
    if {$running == 0} {
        set ::done 1
    }
}

proc collect {channel job started} {
    global running results folder
    append ::output($job) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status ok
    if {[catch {close $channel} message]} {
        set status "ngspice failed: [lindex [split $message \n] 0]"
    }
    spit [file join $folder $job.out] $::output($job)
    set figures [dict create seconds [format %.1f [expr {([clock milliseconds] - $started)/1000.0}]]]
    foreach line [split $::output($job) \n] {
        if {[string match Error* $line] && $status eq "ok"} {
            set status "ngspice error: $line"
        }
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    if {[dict exists $figures late_decisions] && [dict get $figures late_decisions] > 0} {
        set status "decision missing or after the falling clock edge"
    }
    if {[dict size $figures] == 1 && $status eq "ok"} {
        set status "no figures printed"
    }
    dict set figures status $status
    dict set results $job $figures
    incr running -1
    start
}

start
if {![info exists ::done]} {
    vwait ::done
}

# REPORT
set failed 0
foreach job [dict keys $jobs] {
    set figures [dict get $results $job]
    if {[dict get $figures status] ne "ok"} {
        incr failed
    }
    set line "$kind $job corner=$corner vdd=[dict get $setting vdd] temp=[dict get $setting temp] vcm=[dict get $options -vcm]"
    dict for {name value} $figures {
        append line " $name=$value"
    }
    puts $line
}
if {$failed} {
    fail "$failed of [dict size $jobs] runs failed, see $folder"
}

proc statistics {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values]/$count}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean)**2}]
    }
    return [list $mean [expr {$count > 1 ? sqrt($sum/($count - 1)) : 0.0}]]
}

switch -- $kind {
    offset {
        foreach name {offset_mv hysteresis_mv} {
            set values {}
            dict for {job figures} $results {
                lappend values [dict get $figures $name]
            }
            lassign [statistics $values] mean sigma
            puts [format "summary %s corner=%s vcm=%s seeds=%d mean=%.3f sigma=%.3f" \
                $name $corner [dict get $options -vcm] [llength $values] $mean $sigma]
        }
    }
    sensitivity {
        set base [dict get $results none offset_mv]
        foreach device [dict keys $shifts] {
            set gain [expr {([dict get $results $device offset_mv] - $base)/$shift_mv}]
            puts [format "summary sensitivity %s corner=%s %.3f" $device $corner $gain]
        }
    }
}
