#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require tafso

namespace eval ::dac {
    variable corners $::tafso::jobs::corners

    # Corner and temperature of every run of a kind
    variable plans {
        short {tt 27 ss 85 ff -40}
        first {tt 27 ss 85 ff -40}
        long  {tt 27 ss 85 ff 85}
        droop {tt 27 ss 85 ff -40 ff 85}
        trap  {tt 27}
    }

    # Enable timing of the wake deck, from the start of the run
    variable timings {
        short {awake 1 sleep 200n wake 1.2u stop 21.2u}
        first {awake 0 sleep 50n wake 100n stop 30.1u}
        long  {awake 0 sleep 50n wake 100n stop 30.1u}
    }

    # Points of the printed waveforms, in ns after the enable edge
    variable points {20 50 100 150 200 300 500 1000 2000 5000 10000 20000}

    variable bounds {1 0.01 0.1 0.001}
    variable status {}
}

interp alias {} slurp {} ::tafso::settings::slurp
interp alias {} spit {} ::tafso::settings::spit

proc ::dac::fail {message} {
    puts stderr "dac.tcl: $message"
    exit 1
}


# NETLIST WITH THE LINES AS PINS
# The droop deck forces gn and gp from outside, so its copy of the DAC gets
# them as two more pins after vss, on the last line of the .subckt card.
proc ::dac::lines_out {text} {
    set lines [split $text \n]
    set first [lsearch -regexp -nocase $lines {^\.subckt\s+dac\s}]
    if {$first < 0} {
        error "no .subckt dac in the netlist"
    }
    set last $first
    while {$last + 1 < [llength $lines] && [string match +* [lindex $lines $last+1]]} {
        incr last
    }
    lset lines $last "[lindex $lines $last] gn gp"
    join $lines \n
}

# LOG FIGURES
# Every "name = value" line of a log, from print and meas alike
proc ::dac::figures {log} {
    set figures [dict create]
    foreach line [split $log \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc ::dac::problem {log} {
    foreach {pattern meaning} {
        {Transient op started} {the operating point fell back to a transient operating point}
        {stepping failed} {gmin or source stepping failed}
        {singular matrix} {the matrix was singular}
        {operating point could not} {the operating point failed}
        {timestep too small} {the time step became too small}
    } {
        if {[string match -nocase *$pattern* $log]} {
            return $meaning
        }
    }
    foreach line [split $log \n] {
        if {[regexp {^Error|failed} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

# WAVEFORMS
# A wrdata table as a dict of columns, each a list of numbers
proc ::dac::columns {path} {
    set table [::tafso::wrdata::read $path]
    set names [dict get $table names]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach row [dict get $table rows] {
        foreach name $names value [lindex $row 1] {
            dict lappend columns $name $value
        }
    }
    if {[llength [dict get $columns [lindex $names 0]]] < 2} {
        error "$path has fewer than two rows"
    }
    return $columns
}

# Times at which values cross level upwards, linearly interpolated
proc ::dac::rising {times values level} {
    set found {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < $level && $value >= $level} {
            lappend found [expr {$previous_time + ($level - $previous) * ($time - $previous_time) / ($value - $previous)}]
        }
        set previous_time $time
        set previous $value
    }
    return $found
}

proc ::dac::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the table"
    }
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach next_time $times value $values {
        if {$next_time >= $time} {
            if {$next_time == $previous_time} {
                return $value
            }
            return [expr {$previous + ($value - $previous) * ($time - $previous_time) / ($next_time - $previous_time)}]
        }
        set previous_time $next_time
        set previous $value
    }
}

# Time after start at which values enter the band final*(1 +- bound) for the
# last time: the interpolated crossing out of the last sample outside it, or
# start if none is. A table that ends outside the band has not settled.
proc ::dac::settle {times values final bound start} {
    set outside -1
    set index 0
    foreach time $times value $values {
        if {$time >= $start && abs($value / $final - 1) > $bound} {
            set outside $index
        }
        incr index
    }
    if {$outside < 0} {
        return $start
    }
    if {$outside == [llength $times] - 1} {
        error "not settled within $bound by the end"
    }
    set time [lindex $times $outside]
    set next_time [lindex $times $outside+1]
    set error [expr {abs([lindex $values $outside] / $final - 1)}]
    set next_error [expr {abs([lindex $values $outside+1] / $final - 1)}]
    expr {$time + ($error - $bound) * ($next_time - $time) / ($error - $next_error)}
}

# Trapezoidal integral of values - final from start to stop
proc ::dac::excess {times values final start stop} {
    set sum 0.0
    set previous_time $start
    set previous [expr {[value_at $times $values $start] - $final}]
    foreach time $times value $values {
        if {$time <= $start} {
            continue
        }
        if {$time >= $stop} {
            break
        }
        set value [expr {$value - $final}]
        set sum [expr {$sum + 0.5 * ($value + $previous) * ($time - $previous_time)}]
        set previous_time $time
        set previous $value
    }
    set value [expr {[value_at $times $values $stop] - $final}]
    expr {$sum + 0.5 * ($value + $previous) * ($stop - $previous_time)}
}

# Figures of one wake table: finals holds final_1p, final_1n, final_2p and
# final_2n from the operating point of the running stage. The excess charge
# of each output runs to 1 us after enable, from enable and from ready.
proc ::dac::wake {columns finals supply} {
    set times [dict get $columns time]
    set half [expr {$supply / 2.0}]
    set enable [lindex [rising $times [dict get $columns v(en)] $half] end]
    if {$enable eq ""} {
        error "enable never rises"
    }
    set ready ""
    foreach time [rising $times [dict get $columns v(ready)] $half] {
        if {$time > $enable} {
            set ready $time
            break
        }
    }
    if {$ready eq ""} {
        error "ready never rises after enable"
    }

    set dac1 [lmap positive [dict get $columns i1p] negative [dict get $columns i1n] {expr {$positive - $negative}}]
    set dac2 [lmap positive [dict get $columns i2p] negative [dict get $columns i2n] {expr {$positive - $negative}}]
    set final1 [expr {[dict get $finals final_1p] - [dict get $finals final_1n]}]
    set final2 [expr {[dict get $finals final_2p] - [dict get $finals final_2n]}]

    set result [dict create ready_ns [expr {($ready - $enable) * 1e9}] dac1_ua [expr {$final1 * 1e6}] \
        dac2_ua [expr {$final2 * 1e6}] \
        dac1_at_ready [expr {[value_at $times $dac1 $ready] / $final1}] \
        dac2_at_ready [expr {[value_at $times $dac2 $ready] / $final2}] \
        dac1_end_ppm [expr {([lindex $dac1 end] / $final1 - 1) * 1e6}]]
    foreach name {dac1 dac2} values [list $dac1 $dac2] final [list $final1 $final2] {
        foreach {label bound} $::dac::bounds {
            if {[catch {settle $times $values $final $bound $enable} time]} {
                dict set result ${name}_${label}_percent_ns unsettled
            } else {
                dict set result ${name}_${label}_percent_ns [expr {($time - $enable) * 1e9}]
            }
        }
    }
    set stop [expr {min($enable + 1e-6, [lindex $times end])}]
    foreach output {1p 1n 2p 2n} {
        dict set result charge_${output}_fc [expr {[excess $times [dict get $columns i$output] \
            [dict get $finals final_$output] $enable $stop] * 1e15}]
    }
    foreach output {1p 1n 2p 2n} {
        dict set result charge_ready_${output}_fc [expr {[excess $times [dict get $columns i$output] \
            [dict get $finals final_$output] $ready $stop] * 1e15}]
    }
    return $result
}

# Rows of DAC1, DAC2 and the lines at the printed points after enable
proc ::dac::trace {columns finals supply} {
    set times [dict get $columns time]
    set enable [lindex [rising $times [dict get $columns v(en)] [expr {$supply / 2.0}]] end]
    set final1 [expr {[dict get $finals final_1p] - [dict get $finals final_1n]}]
    set final2 [expr {[dict get $finals final_2p] - [dict get $finals final_2n]}]
    set rows {}
    foreach point $::dac::points {
        set time [expr {$enable + $point * 1e-9}]
        if {$time > [lindex $times end]} {
            break
        }
        set dac1 [expr {[value_at $times [dict get $columns i1p] $time] - [value_at $times [dict get $columns i1n] $time]}]
        set dac2 [expr {[value_at $times [dict get $columns i2p] $time] - [value_at $times [dict get $columns i2n] $time]}]
        lappend rows [list $point [expr {$dac1 * 1e6}] [expr {$dac1 / $final1}] [expr {$dac2 * 1e6}] [expr {$dac2 / $final2}] \
            [value_at $times [dict get $columns gn] $time] [value_at $times [dict get $columns gp] $time]]
    }
    return $rows
}

# HOLD TIME
# A charge q that leaks onto a line in sleep moves it by q/C at wake, with C
# the line's capacitance in the running stage, and sensitivity is DAC1's
# relative change per volt of the line.
proc ::dac::hold {figures {suffix ""}} {
    set rate 0.0
    foreach line {n p} {
        set leak [dict get $figures leak_${line}${suffix}_fa]
        set rate [expr {$rate + [dict get $figures sensitivity_$line] * $leak * 1e-15 \
            / ([dict get $figures awake_c_${line}_pf] * 1e-12)}]
    }
    set result [dict create drift_ppm_per_s [expr {$rate * 1e6}]]
    foreach {label bound} $::dac::bounds {
        dict set result hold_${label}_percent_s [expr {$rate == 0 ? "inf" : $bound / abs($rate)}]
    }
    return $result
}

proc ::dac::format_figures {figures} {
    set words {}
    dict for {name value} $figures {
        lappend words [expr {[string is double -strict $value] ? "$name=[format %.4g $value]" : "$name=$value"}]
    }
    join $words
}

# MAIN
proc ::dac::main {arguments} {
    variable corners
    variable plans
    global root

    # OPTIONS
    set arguments [lassign $arguments kind]
    if {![dict exists $plans $kind]} {
        fail "usage: tclsh benches/design/dac.tcl [join [dict keys $plans] |] ?-corner tt|ss|ff|all? ?-netlist FILE? ?-bias FILE? ?-out DIR? ?-jobs N?"
    }
    set defaults [dict create -corner all -jobs 3 -netlist [file join $root cells dac.spice] \
        -bias [file join $root cells bias.spice] -out [file join $root build design dac]]
    if {[catch {::tafso::jobs::options $defaults $arguments} options]} {
        fail $options
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        fail "-jobs $jobs is not a count"
    }
    set chosen [dict get $options -corner]
    if {$chosen ne "all" && ![dict exists $corners $chosen]} {
        fail "unknown corner $chosen"
    }
    foreach key {-netlist -bias} {
        if {![file readable [dict get $options $key]]} {
            fail "no netlist [dict get $options $key]"
        }
    }
    if {[file tail [dict get $options -netlist]] eq [file tail [dict get $options -bias]]} {
        fail "the DAC and bias netlists need different file names"
    }
    if {![info exists ::env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }

    # RUNS
    set runs {}
    foreach {corner temperature} [dict get $plans $kind] {
        if {$chosen eq "all" || $chosen eq $corner} {
            lappend runs [list $corner $temperature]
        }
    }
    if {![llength $runs]} {
        fail "$kind has no run at corner $chosen"
    }

    set started [clock milliseconds]
    set netlist [file normalize [dict get $options -netlist]]
    set bias [file normalize [dict get $options -bias]]
    set failed 0
    switch $kind {
        trap {
            set folders [lmap run $runs {write_deck [run_folder $options $kind $run] $run dac_trap.sp {} {}}]
            run $folders $jobs
            foreach folder $folders {
                incr failed [report_trap $folder]
            }
        }
        droop {
            set folders {}
            foreach run $runs {
                set folder [run_folder $options $kind $run]
                file mkdir $folder
                spit [file join $folder dac_lines.spice] [lines_out [slurp $netlist]]
                # At -40 C the operating point does not converge with gmin under
                # 1e-16 S, so the leakage read there is a bound, the floor.
                set changes {}
                if {[lindex $run 1] < 0} {
                    set changes {{^\.param gmin_low=.*$} {.param gmin_low=1e-16}}
                }
                lappend folders [write_deck $folder $run dac_droop.sp [list $bias [file join $folder dac_lines.spice]] $changes]
            }
            run $folders $jobs
            foreach folder $folders {
                incr failed [report_droop $kind $folder]
            }
        }
        long {
            set sleeps {}
            foreach run $runs {
                lappend sleeps [write_deck [file join [run_folder $options $kind $run] sleep] $run dac_sleep.sp [list $bias $netlist] {}]
            }
            run $sleeps $jobs
            set wakes {}
            foreach run $runs sleep $sleeps {
                set log [::tafso::jobs::log $sleep]
                set found [figures $log]
                set problem [problem $log]
                if {$problem eq "" && ![dict exists $found slept_gn]} {
                    set problem "no line voltages after the sleep"
                }
                if {$problem ne ""} {
                    puts "$kind [join $run _] sleep FAILED: $problem"
                    incr failed
                    continue
                }
                puts "$kind [join $run _] sleep [format_figures $found]"
                # parked starts from the lines as the drains left them, before
                # any leakage, and slept from the lines after the whole sleep.
                foreach state {parked slept} {
                    set conditions ".ic v(xdac.gn)=[dict get $found ${state}_gn] v(xdac.gp)=[dict get $found ${state}_gp]"
                    lappend wakes [write_wake [file join [file dirname $sleep] $state] $kind $run $options $conditions]
                }
            }
            run $wakes $jobs
            foreach folder $wakes {
                incr failed [report_wake $kind $folder]
            }
        }
        default {
            set folders {}
            foreach run $runs {
                lappend folders [write_wake [run_folder $options $kind $run] $kind $run $options ""]
            }
            run $folders $jobs
            foreach folder $folders {
                incr failed [report_wake $kind $folder]
            }
        }
    }
    puts "$kind took [format %.0f [expr {([clock milliseconds] - $started) / 1e3}]] s with [llength $runs] runs, $jobs at a time"
    if {$failed} {
        fail "$failed runs of $kind failed"
    }
}

# DECKS AND JOBS
proc ::dac::run_folder {options kind run} {
    file join [dict get $options -out] $kind [join $run _]
}

proc ::dac::run {folders jobs} {
    variable status
    if {[llength $folders]} {
        set status [dict merge $status [::tafso::jobs::run $folders $jobs]]
    }
}

# One deck: the title, the corner's models, temperature and supply, the
# netlists, then the template's body with its changes. The netlists are copied
# into the folder, so that a run keeps the cells it was made with.
proc ::dac::write_deck {folder run template includes changes} {
    variable corners
    global root
    lassign $run corner temperature
    set setting [dict get $corners $corner]
    set lines [split [slurp [file join $root benches design $template]] \n]
    set head [list [lindex $lines 0] [::tafso::jobs::header $setting] ".temp $temperature" ".param vdd=[dict get $setting vdd]"]
    file mkdir $folder
    foreach include $includes {
        set copy [file join $folder [file tail $include]]
        if {[file normalize $include] ne [file normalize $copy]} {
            file copy -force $include $copy
        }
        lappend head ".include [file tail $include]"
    }
    set text [join [concat $head [lrange $lines 1 end]] \n]
    foreach {pattern replacement} $changes {
        if {![regsub -line $pattern $text $replacement text]} {
            error "no match for $pattern in $template"
        }
    }
    spit [file join $folder deck.sp] $text
    ::tafso::jobs::spiceinit $folder
    return $folder
}

proc ::dac::write_wake {folder kind run options conditions} {
    variable timings
    set timing [dict get $timings $kind]
    set values {}
    dict for {name value} $timing {
        lappend values $name=$value
    }
    set changes [list {^\.param awake=.*$} ".param [join $values]"]
    if {$kind eq "first"} {
        lappend changes {^(tran .*)$} {\1 uic}
    }
    if {$conditions ne ""} {
        lappend changes {^\* INITIAL STATE$} "* INITIAL STATE\n$conditions"
    }
    write_deck $folder $run dac_wake.sp [list [file normalize [dict get $options -bias]] \
        [file normalize [dict get $options -netlist]]] $changes
}

# REPORTS
proc ::dac::outcome {folder required} {
    set log [::tafso::jobs::log $folder]
    set found [figures $log]
    set problem [problem $log]
    if {$problem eq "" && [dict get $::dac::status $folder] != 0} {
        set problem "ngspice exited with an error"
    }
    foreach name $required {
        if {$problem eq "" && ![dict exists $found $name]} {
            set problem "no $name in the log"
        }
    }
    list $found $problem
}

proc ::dac::report_wake {kind folder} {
    variable corners
    set run [lindex [file split $folder] end-[expr {$kind eq "long" ? 1 : 0}]]
    set name "$kind $run[expr {$kind eq "long" ? " [file tail $folder]" : ""}]"
    lassign [outcome $folder {final_1p final_1n final_2p final_2n final_gn final_gp}] finals problem
    if {$problem eq ""} {
        set corner [lindex [split $run _] 0]
        set supply [dict get $corners $corner vdd]
        if {[catch {
            set columns [columns [file join $folder wake.txt]]
            set result [wake $columns $finals $supply]
            set rows [trace $columns $finals $supply]
        } message]} {
            set problem $message
        }
    }
    if {$problem ne ""} {
        puts "$name FAILED: $problem"
        return 1
    }
    puts "$name [format_figures $result] gn_v=[format %.5f [dict get $finals final_gn]] gp_v=[format %.5f [dict get $finals final_gp]]"
    puts [format "  %8s %10s %10s %10s %10s %9s %9s" "t (ns)" "dac1 (uA)" "dac1/final" "dac2 (uA)" "dac2/final" "gn (V)" "gp (V)"]
    foreach row $rows {
        puts [format "  %8s %10.4f %10.5f %10.4f %10.5f %9.5f %9.5f" {*}$row]
    }
    return 0
}

proc ::dac::report_droop {kind folder} {
    set name "$kind [file tail $folder]"
    set required {awake_gn awake_gp sensitivity_n sensitivity_p awake_c_n_pf awake_c_p_pf leak_n_fa leak_p_fa
        floor_n_fa floor_p_fa sleep_c_n_pf sleep_c_p_pf leak_n_gmin_fa leak_p_gmin_fa}
    lassign [outcome $folder $required] found problem
    if {$problem ne ""} {
        puts "$name FAILED: $problem"
        return 1
    }
    set shown [dict filter $found key awake_g? dac1_ua forced_?_ua sensitivity_? awake_c_?_pf sleep_c_?_pf recovery_?_ns leak_* floor_*]
    foreach line {n p} {
        dict set shown droop_${line}_mv_per_s [expr {[dict get $found leak_${line}_fa] / [dict get $found sleep_c_${line}_pf]}]
    }
    set hold [hold $found]
    set gmin [dict filter [hold $found _gmin] key hold_1_*]
    puts "$name [format_figures [dict merge $shown $hold]] gmin_hold_1_percent_s=[format %.4g [dict get $gmin hold_1_percent_s]]"
    return 0
}

proc ::dac::report_trap {folder} {
    lassign [outcome $folder {trap_100p_l20_peak gear_100p_l20_peak}] found problem
    if {$problem ne ""} {
        puts "trap [file tail $folder] FAILED: $problem"
        return 1
    }
    puts [format "%-6s %-5s %8s %12s %12s %12s %12s" method cap "l (um)" "at 100 ns" "at 1 us" "peak error" "mean"]
    foreach method {trap gear} {
        foreach cap {100p 1n} {
            foreach length {1 2 4 8 12 20} {
                set key ${method}_${cap}_l$length
                puts [format "%-6s %-5s %8s %12.6f %12.6f %12.3e %12.6f" $method $cap $length [dict get $found ${key}_100ns] \
                    [dict get $found ${key}_1us] [dict get $found ${key}_peak] [dict get $found ${key}_mean]]
            }
        }
    }
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    ::dac::main $argv
}
