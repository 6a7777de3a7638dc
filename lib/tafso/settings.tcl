namespace eval ::tafso::settings {
    variable period 15.625e-9

    # Settings of the study. cap is the largest time step as a fraction of the
    # clock period (100 for Ts/100), or none, where the step is left to the
    # truncation-error control alone.
    variable caps {100 20 none}
    variable trtols {7 1}
    variable solvers {sparse klu}
    variable bypasses {0 1}
}

proc ::tafso::settings::grid {} {
    variable caps
    variable trtols
    variable solvers
    variable bypasses
    set settings {}
    foreach cap $caps {
        foreach trtol $trtols {
            foreach solver $solvers {
                foreach bypass $bypasses {
                    lappend settings [dict create cap $cap trtol $trtol solver $solver bypass $bypass]
                }
            }
        }
    }
    return $settings
}

# The reference of the decision comparisons: 10 ps steps, trtol=1, Sparse, no bypass
proc ::tafso::settings::reference {} {
    dict create cap 1562.5 trtol 1 solver sparse bypass 0
}

proc ::tafso::settings::check {setting} {
    foreach key {cap trtol solver bypass} {
        if {![dict exists $setting $key]} {
            error "setting has no $key: $setting"
        }
    }
    set cap [dict get $setting cap]
    if {$cap ne "none" && !([string is double -strict $cap] && $cap >= 1)} {
        error "bad step cap $cap (a fraction of the period of 1 or more, or none)"
    }
    if {!([string is double -strict [dict get $setting trtol]] && [dict get $setting trtol] > 0)} {
        error "bad trtol [dict get $setting trtol]"
    }
    if {[dict get $setting solver] ni {sparse klu}} {
        error "bad solver [dict get $setting solver] (sparse or klu)"
    }
    if {[dict get $setting bypass] ni {0 1}} {
        error "bad bypass [dict get $setting bypass] (0 or 1)"
    }
    return $setting
}

proc ::tafso::settings::name {setting} {
    check $setting
    set cap [dict get $setting cap]
    set label [expr {$cap eq "none" ? "nocap" : "cap[string map {. p} $cap]"}]
    return "${label}_trtol[dict get $setting trtol]_[dict get $setting solver]_bypass[dict get $setting bypass]"
}

proc ::tafso::settings::options {setting} {
    check $setting
    return ".options [dict get $setting solver] trtol=[dict get $setting trtol] bypass=[dict get $setting bypass]"
}

# Largest step in seconds, or the stop time where there is no cap
proc ::tafso::settings::tmax {setting stop} {
    variable period
    check $setting
    set cap [dict get $setting cap]
    expr {$cap eq "none" ? $stop : $period / $cap}
}

# A control-section tran line. TMAX is always given, because without it
# ngspice caps the step at TSTEP once TSTEP is below a fiftieth of the run.
proc ::tafso::settings::tran {setting stop {step ""} {start 0}} {
    variable period
    if {$step eq ""} {
        set step [expr {$period / 100}]
    }
    format "tran %.10g %.10g %.10g %.10g" $step $stop $start [tmax $setting $stop]
}

# The log of a transient must show a DC operating point that converged, not
# ngspice's fallback to a transient operating point, and the solver asked for.
proc ::tafso::settings::op_check {log setting} {
    check $setting
    if {![regexp {Initial Transient Solution} $log]} {
        error "the log shows no initial transient solution"
    }
    foreach {pattern meaning} {
        {Transient op started} {the DC operating point fell back to a transient operating point}
        {stepping failed} {gmin or source stepping failed}
        {singular matrix} {the matrix was singular}
        {operating point could not} {the operating point failed}
    } {
        if {[regexp -nocase $pattern $log]} {
            error $meaning
        }
    }
    set solver [dict get $setting solver]
    set expected [dict get {sparse {Using SPARSE} klu {Using KLU}} $solver]
    if {![regexp $expected $log]} {
        error "the log does not say '$expected'"
    }
    return ok
}

# OPEN-LOOP DRIVE AND COMPARISON

# PWL points of the DAC level (code - 3.5) for a code stream: the start level,
# then a 1 ps edge centred on each latch edge where the code changes
proc ::tafso::settings::pwl {codes initial} {
    variable period
    set edge 1e-12
    set level [expr {$initial - 3.5}]
    set points [list [list 0 $level]]
    set n 0
    foreach code $codes {
        if {![string is integer -strict $code] || $code < 0 || $code > 7} {
            error "code $n is '$code', not 0 to 7"
        }
        set next [expr {$code - 3.5}]
        if {$next != $level} {
            set time [expr {($n + 0.5) * $period}]
            lappend points [list [expr {$time - $edge / 2}] $level] [list [expr {$time + $edge / 2}] $next]
            set level $next
        }
        incr n
    }
    return $points
}

# Sampled states (time x1 x2 y) as a list of {time y}, first count samples
proc ::tafso::settings::samples {path count} {
    set data [::tafso::wrdata::read $path]
    set names [dict get $data names]
    set column [lsearch -exact $names y]
    if {[lindex $names 0] ne "time" || $column < 0} {
        error "$path has columns $names, not time and y"
    }
    set rows [dict get $data rows]
    if {[llength $rows] < $count} {
        error "$path has [llength $rows] samples, not $count"
    }
    set samples {}
    foreach row [lrange $rows 0 [expr {$count - 1}]] {
        set fields [lindex $row 1]
        lappend samples [list [lindex $fields 0] [lindex $fields $column]]
    }
    return $samples
}

# Difference of the quantizer input y of two sampled records, in LSB: rms,
# worst and the sample of the worst. The sampling times must agree.
proc ::tafso::settings::compare {run reference lsb} {
    variable period
    if {[llength $run] != [llength $reference] || ![llength $run]} {
        error "the records hold [llength $run] and [llength $reference] samples"
    }
    set sum 0.0
    set worst -1.0
    set index 0
    foreach sample $run base $reference {
        lassign $sample time value
        lassign $base base_time base_value
        if {abs($time - $base_time) > 1e-3 * $period} {
            error "sample $index is at $time s in one record and $base_time s in the other"
        }
        set difference [expr {abs($value - $base_value) / $lsb}]
        set sum [expr {$sum + $difference ** 2}]
        if {$difference > $worst} {
            set worst $difference
            set at $index
        }
        incr index
    }
    dict create rms [expr {sqrt($sum / $index)}] worst $worst at $at
}

# Whether a comparison keeps its rms difference within the bound, in LSB
proc ::tafso::settings::within {comparison bound} {
    expr {[dict get $comparison rms] <= $bound}
}

# STAGE SETTINGS
# Every transient bench of the stage includes benches/stage_settings.inc: its
# .options line gives solver and tolerances, and stage_steps the step cap as
# steps a clock period (0 for none).

proc ::tafso::settings::stage {{include ""}} {
    if {$include eq ""} {
        set include [file join $::tafso::root benches stage_settings.inc]
    }
    set text [slurp $include]
    set setting [dict create trtol 7 solver sparse bypass 0]

    # SOLVER AND TOLERANCES
    set lines [regexp -all -inline -line {^\.options\s.*$} $text]
    if {[llength $lines] != 1} {
        error "$include has [llength $lines] .options lines, not one"
    }
    foreach word [lrange [lindex $lines 0] 1 end] {
        if {$word in {klu sparse}} {
            dict set setting solver $word
        } elseif {[regexp {^(trtol|bypass)=(\S+)$} $word -> key value]} {
            dict set setting $key $value
        } else {
            error "$include: option '$word' is not one of the stage settings"
        }
    }

    # STEP CAP
    if {![regexp -line {^\.csparam\s+stage_steps\s*=\s*(\S+)\s*$} $text -> steps]
            || ![string is integer -strict $steps] || $steps < 0} {
        error "$include defines no stage_steps of 0 or more"
    }
    dict set setting cap [expr {$steps == 0 ? "none" : $steps}]
    check $setting
}

# FILES

proc ::tafso::settings::slurp {path} {
    if {![file readable $path]} {
        error "no file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc ::tafso::settings::spit {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# OPERATING POINTS

# Node voltages of ngspice's 'print all' as a dict of name and value
proc ::tafso::settings::op_values {path} {
    set values [dict create]
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> name value] || ![::tafso::wrdata::number $value]} {
            error "$path line $number is not 'name = value': $line"
        }
        dict set values $name $value
    }
    if {![dict size $values]} {
        error "$path holds no operating point"
    }
    return $values
}

# Largest difference between two operating points, which must name the same nodes
proc ::tafso::settings::op_difference {run reference} {
    if {[lsort [dict keys $run]] ne [lsort [dict keys $reference]]} {
        error "the operating points name different nodes"
    }
    set worst -1.0
    dict for {name value} $reference {
        set difference [expr {abs([dict get $run $name] - $value)}]
        if {$difference > $worst} {
            set worst $difference
            set node $name
        }
    }
    dict create worst $worst node $node
}
