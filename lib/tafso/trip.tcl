namespace eval ::tafso::trip {
    variable resolution 0.25e-3  ;# widest final bracket in V
    variable rounding 1e-7       ;# V, two inputs printed by echo to six digits
    variable high 0.75           ;# of the supply, for a logic 1
    variable low 0.25            ;# of the supply, for a logic 0
    variable old {rising 0 falling 1}
}

proc ::tafso::trip::millivolts {volts} {
    format %.3f [expr {$volts * 1e3}]
}

# 1, 0 or "" (between the logic levels) for a level in V
proc ::tafso::trip::level {volts supply} {
    variable high
    variable low
    if {$volts >= $high * $supply} {
        return 1
    }
    if {$volts <= $low * $supply} {
        return 0
    }
    return ""
}

# The supply, the threshold and the trials of a record written by the bench.
# Each trial is {direction input old decision line}. Comment lines (#) are
# allowed, for generated test data.
proc ::tafso::trip::record {path} {
    variable old
    if {![file readable $path]} {
        error "no record $path"
    }
    set text [::tafso::settings::slurp $path]

    # LINES
    set header [dict create]
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields] || [string match #* [lindex $fields 0]]} {
            continue
        }
        foreach field [lrange $fields 1 end] {
            if {![::tafso::wrdata::number $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        set word [lindex $fields 0]
        if {$word in {supply threshold}} {
            if {[llength $fields] != 2} {
                error "$path line $number has [llength $fields] fields, not 2"
            }
            if {[dict exists $header $word]} {
                error "$path line $number: a second $word line"
            }
            dict set header $word [lindex $fields 1]
        } elseif {[dict exists $old $word]} {
            if {[llength $fields] != 5} {
                error "$path line $number has [llength $fields] fields, not 5"
            }
            lappend lines $number $fields
        } else {
            error "$path line $number: unknown line '$word'"
        }
    }
    if {![dict size $header] && ![llength $lines]} {
        error "$path is empty"
    }
    foreach word {supply threshold} {
        if {![dict exists $header $word]} {
            error "$path has no $word line"
        }
    }
    set supply [dict get $header supply]
    if {![llength $lines]} {
        error "$path holds no trials"
    }

    # DECISIONS
    set trials {}
    foreach {number fields} $lines {
        lassign $fields direction input before after afterbar
        set previous [level $before $supply]
        if {$previous eq ""} {
            error "$path line $number: q is [format %.3g $before] V before the test edge, between the logic levels"
        }
        if {$previous != [dict get $old $direction]} {
            error "$path line $number: the preset left q at $previous, not [dict get $old $direction], before a $direction trial"
        }
        set decision [level $after $supply]
        if {$decision eq "" || [level $afterbar $supply] ne (1 - $decision)} {
            error "$path line $number: undecided, q is [format %.3g $after] V and qb [format %.3g $afterbar] V"
        }
        lappend trials [list $direction $input $previous $decision $number]
    }
    dict create supply $supply threshold [dict get $header threshold] trials $trials
}

# Trip point in V of one direction: the middle of the bracket between the
# highest input that gave 0 and the lowest that gave 1.
proc ::tafso::trip::trip {trials direction} {
    variable resolution
    variable rounding
    set zeros {}
    set ones {}
    foreach trial $trials {
        lassign $trial name input - decision
        if {$name ne $direction} {
            continue
        }
        lappend [expr {$decision ? "ones" : "zeros"}] $input
    }
    if {![llength $zeros] && ![llength $ones]} {
        error "no $direction trials"
    }
    if {![llength $ones]} {
        error "the $direction trip is not bracketed: q stays 0 up to [millivolts [tcl::mathfunc::max {*}$zeros]] mV"
    }
    if {![llength $zeros]} {
        error "the $direction trip is not bracketed: q stays 1 down to [millivolts [tcl::mathfunc::min {*}$ones]] mV"
    }

    set below [tcl::mathfunc::max {*}$zeros]
    set above [tcl::mathfunc::min {*}$ones]
    if {$above <= $below} {
        error "the $direction decisions are not monotonic: q is 1 at [millivolts $above] mV but 0 at [millivolts $below] mV"
    }
    set bracket [expr {$above - $below}]
    if {$bracket > $resolution + $rounding} {
        error "the $direction trip is bracketed only to [millivolts $bracket] mV\
            ([millivolts $below] to [millivolts $above] mV), wider than [millivolts $resolution] mV"
    }
    dict create trip [expr {($below + $above) / 2.0}] bracket $bracket \
        trials [expr {[llength $zeros] + [llength $ones]}]
}

# Offset and hysteresis in V from a record. The offset is the mean of the two
# trips less the threshold, so a positive offset means that the comparator
# needs a higher inp - inn to switch q high.
proc ::tafso::trip::measure {path} {
    set found [record $path]
    set trials [dict get $found trials]
    dict unset found trials
    foreach direction {rising falling} {
        dict set found $direction [trip $trials $direction]
    }

    set rising [dict get $found rising trip]
    set falling [dict get $found falling trip]
    dict set found offset [expr {($rising + $falling) / 2.0 - [dict get $found threshold]}]
    dict set found hysteresis [expr {$rising - $falling}]
    return $found
}
