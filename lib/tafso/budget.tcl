namespace eval ::tafso::budget {
    variable comparators 7
    variable corner tt
    variable vdd 1.8
    variable pi [expr {acos(-1)}]
    variable suffixes {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
}

# Figures of one timed ngspice transient from its log: analysis CPU seconds,
# timepoints and iterations. Every output named in toggles must show its edge.
proc ::tafso::budget::parse {log periods toggles} {
    if {![string is integer -strict $periods] || $periods < 1} {
        error "bad period count: $periods"
    }
    foreach {key pattern} {
        analysis {Total analysis time \(seconds\) = ([0-9.eE+-]+)}
        iterations {Transient iterations = ([0-9]+)}
        timepoints {Transient timepoints = ([0-9]+)}
    } {
        set values [regexp -all -inline -- $pattern $log]
        if {[llength $values] != 2} {
            error "the log has [expr {[llength $values] / 2}] lines of $key, not one"
        }
        set figures($key) [lindex $values 1]
        if {![string is double -strict $figures($key)] || $figures($key) <= 0} {
            error "the log gives no positive $key"
        }
    }
    if {[regexp -nocase -line {^.*(error|failed).*$} $log line]} {
        error "the log reports a failure: [string trim $line]"
    }
    foreach name $toggles {
        if {![regexp -line "^$name\\s*=\\s*\[0-9.eE+-\]+" $log]} {
            error "$name never toggled"
        }
    }
    return [dict create \
        cpu_s $figures(analysis) \
        cpu_s_per_period [expr {$figures(analysis) / $periods}] \
        timepoints_per_period [expr {double($figures(timepoints)) / $periods}] \
        iterations $figures(iterations) \
        iterations_per_period [expr {double($figures(iterations)) / $periods}]]
}

# The figures of a run and its operating point check, which must pass
proc ::tafso::budget::run_figures {log setting periods toggles} {
    ::tafso::settings::op_check $log $setting
    parse $log $periods $toggles
}

# DC levels of q0 to q6 in the initial transient solution of a log
proc ::tafso::budget::latch_levels {log} {
    variable comparators
    set levels {}
    for {set index 0} {$index < $comparators} {incr index} {
        set lines [regexp -all -inline -line "^q$index\\s+(\\S+)\\s*\$" $log]
        if {[llength $lines] != 2 || ![::tafso::wrdata::number [lindex $lines 1]]} {
            error "the log gives no single operating point of q$index"
        }
        lappend levels [lindex $lines 1]
    }
    return $levels
}

# The latches whose q sits between a quarter and three quarters of vdd at the
# operating point, where the DC solution found the SR latch's metastable point
proc ::tafso::budget::metastable {levels} {
    variable vdd
    set names {}
    set index 0
    foreach level $levels {
        if {$level > $vdd / 4.0 && $level < 0.75 * $vdd} {
            lappend names q$index
        }
        incr index
    }
    return $names
}

# Names of the toggle measurements of the timing run
proc ::tafso::budget::toggles {} {
    variable comparators
    set names {}
    for {set index 0} {$index < $comparators} {incr index} {
        lappend names edge$index
    }
    return $names
}

# DECK

# A setting of the study by its name, the reference included
proc ::tafso::budget::setting {name} {
    set reference [::tafso::settings::reference]
    if {$name in [list reference [::tafso::settings::name $reference]]} {
        return $reference
    }
    set names {}
    foreach setting [::tafso::settings::grid] {
        if {[::tafso::settings::name $setting] eq $name} {
            return $setting
        }
        lappend names [::tafso::settings::name $setting]
    }
    error "no setting $name (reference or one of [join $names {, }])"
}

# Vectors that the decisions read, in the order of the data file
proc ::tafso::budget::vectors {} {
    variable comparators
    set names clk
    for {set index 0} {$index < $comparators} {incr index} {
        lappend names q$index
    }
    for {set index 0} {$index < $comparators} {incr index} {
        lappend names x$index.sn x$index.sp
    }
    return $names
}

# The stand-in deck from its template. The timing run, without a data path,
# measures the toggles and writes no waveforms, and the decisions run writes
# its waveforms to the data path.
proc ::tafso::budget::deck {template netlist setting periods {data ""}} {
    variable comparators
    variable corner
    variable vdd
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    if {![string is integer -strict $periods] || $periods < 1} {
        error "bad period count: $periods"
    }
    set measure {}
    set write ""
    if {$data eq ""} {
        for {set index 0} {$index < $comparators} {incr index} {
            lappend measure "meas tran edge$index when v(q$index)=[expr {$vdd / 2.0}] rise=2"
        }
    } else {
        set write "set wr_singlescale\nset wr_vecnames\nwrdata [file normalize $data] [join [vectors]]"
    }
    set stop [expr {$::tafso::settings::period * $periods}]
    set values [list \
        @LIB@ "$::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice" \
        @CORNER@ $corner \
        @NETLIST@ [file normalize $netlist] \
        @VDD@ $vdd \
        @OPTIONS@ [::tafso::settings::options $setting] \
        @TRAN@ [::tafso::settings::tran $setting $stop] \
        @MEASURE@ [join $measure \n] \
        @WRITE@ $write]
    foreach {key value} $values {
        set count [llength [regexp -all -inline -- $key $template]]
        if {$count != 1} {
            error "the template holds $key $count times, not once"
        }
    }
    set text [string map $values $template]
    if {[regexp {@[A-Z]+@} $text key]} {
        error "the template holds $key, which is not filled in"
    }
    return $text
}

# INPUTS

proc ::tafso::budget::spice_number {text} {
    variable suffixes
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> mantissa suffix]} {
        error "'$text' is not a SPICE number"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $suffixes [string tolower $suffix]]
    }
    expr {$mantissa * $scale}
}

# The sine sources of a deck, by the node they drive, as {offset amplitude
# frequency delay damping phase}
proc ::tafso::budget::sines {text} {
    set sources [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*v\S*\s+(\S+)\s+0\s+sin\s*\(([^)]*)\)\s*$} $line -> node arguments]} {
            continue
        }
        set values [regexp -all -inline {\S+} $arguments]
        if {[llength $values] < 3 || [llength $values] > 6} {
            error "sine source of $node has [llength $values] parameters: $line"
        }
        set numbers {}
        foreach value [concat $values [lrange {0 0 0 0 0 0} [llength $values] end]] {
            lappend numbers [spice_number $value]
        }
        dict set sources [string tolower $node] $numbers
    }
    return $sources
}

# One sine source at a time, as ngspice evaluates it
proc ::tafso::budget::sine {parameters time} {
    variable pi
    lassign $parameters offset amplitude frequency delay damping phase
    set phase [expr {$phase * $pi / 180.0}]
    set elapsed [expr {$time - $delay}]
    if {$elapsed <= 0} {
        return [expr {$offset + $amplitude * sin($phase)}]
    }
    expr {$offset + $amplitude * exp(-$elapsed * $damping) * sin(2.0 * $pi * $frequency * $elapsed + $phase)}
}

# inp - inn of every comparator at the given times, one list per comparator
proc ::tafso::budget::inputs {sources times} {
    variable comparators
    set result {}
    for {set index 0} {$index < $comparators} {incr index} {
        foreach node [list inp$index inn$index] {
            if {![dict exists $sources $node]} {
                error "the deck has no sine source on $node"
            }
        }
        set values {}
        foreach time $times {
            lappend values [expr {[sine [dict get $sources inp$index] $time] - [sine [dict get $sources inn$index] $time]}]
        }
        lappend result $values
    }
    return $result
}

# RECORD

proc ::tafso::budget::crossing {times values row level} {
    set before [lindex $values $row-1]
    set fraction [expr {($level - $before) / ([lindex $values $row] - $before)}]
    set start [lindex $times $row-1]
    expr {$start + $fraction * ([lindex $times $row] - $start)}
}

# Times at which a waveform crosses a level upwards, or downwards
proc ::tafso::budget::crossings {times values level direction} {
    set result {}
    for {set row 1} {$row < [llength $values]} {incr row} {
        set before [expr {[lindex $values $row-1] >= $level}]
        set after [expr {[lindex $values $row] >= $level}]
        if {$before != $after && $after == ($direction eq "up")} {
            lappend result [crossing $times $values $row $level]
        }
    }
    return $result
}

proc ::tafso::budget::level_at {times values time} {
    set row [lsearch -sorted -real -bisect $times $time]
    if {$row < 0} {
        return [lindex $values 0]
    }
    if {$row >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set start [lindex $times $row]
    set fraction [expr {($time - $start) / ([lindex $times $row+1] - $start)}]
    set before [lindex $values $row]
    expr {$before + $fraction * ([lindex $values $row+1] - $before)}
}

# The decisions of every comparator in every clock period of a wrdata file.
# A period runs from a rising clock edge to the falling edge after it, or to
# the end of the data in the last period. Its decision is 1 where sn is high
# at the end and sp low, 0 for the reverse, and its delay runs from the rising
# clock edge to the first rise of the high side, all at vdd/2. A period
# without one clean winner, or whose winner was high at the clock edge, has
# the decision none. The result holds the edge times and one list of
# {decision delay} per comparator.
proc ::tafso::budget::record {path periods} {
    variable comparators
    variable vdd
    if {![string is integer -strict $periods] || $periods < 1} {
        error "bad period count: $periods"
    }
    set data [::tafso::wrdata::read $path]
    set names [dict get $data names]
    set columns [concat time [vectors]]
    foreach name $columns {
        set column [lsearch -exact $names $name]
        if {$column < 0} {
            error "$path has no column $name"
        }
        set waves($name) {}
        set index($name) $column
    }
    foreach row [dict get $data rows] {
        set fields [lindex $row 1]
        foreach name $columns {
            lappend waves($name) [lindex $fields $index($name)]
        }
    }
    set times $waves(time)
    if {[llength $times] < 2} {
        error "$path holds [llength $times] data lines"
    }
    for {set row 1} {$row < [llength $times]} {incr row} {
        if {[lindex $times $row] <= [lindex $times $row-1]} {
            error "$path: time does not increase at data line [expr {$row + 1}]"
        }
    }

    # CLOCK
    set middle [expr {$vdd / 2.0}]
    set rises [crossings $times $waves(clk) $middle up]
    set falls [crossings $times $waves(clk) $middle down]
    if {[llength $rises] != $periods} {
        error "$path holds [llength $rises] rising clock edges, not $periods"
    }
    set windows {}
    foreach rise $rises {
        set end [lindex $times end]
        foreach fall $falls {
            if {$fall > $rise} {
                set end $fall
                break
            }
        }
        lappend windows $rise $end
    }

    # DECISIONS
    set result [dict create edges $rises]
    for {set comparator 0} {$comparator < $comparators} {incr comparator} {
        set sides {}
        foreach side {sn sp} {
            set wave $waves(x$comparator.$side)
            dict set sides $side [dict create wave $wave rises [crossings $times $wave $middle up]]
        }
        set decisions {}
        foreach {start end} $windows {
            set high {}
            foreach side {sn sp} {
                if {[level_at $times [dict get $sides $side wave] $end] >= $middle} {
                    lappend high $side
                }
            }
            if {[llength $high] != 1} {
                lappend decisions {none {}}
                continue
            }
            set delay {}
            foreach time [dict get $sides $high rises] {
                if {$time > $start && $time <= $end} {
                    set delay [expr {$time - $start}]
                    break
                }
            }
            if {$delay eq ""} {
                lappend decisions {none {}}
                continue
            }
            lappend decisions [list [expr {$high eq "sn" ? 1 : 0}] $delay]
        }
        dict set result x$comparator $decisions
    }
    return $result
}

# COMPARISON

# The entry of largest |error| among {comparator period error} entries
proc ::tafso::budget::worst {entries} {
    if {![llength $entries]} {
        error "no delay errors to pick from"
    }
    set result [lindex $entries 0]
    foreach entry [lrange $entries 1 end] {
        if {abs([lindex $entry 2]) > abs([lindex $result 2])} {
            set result $entry
        }
    }
    return $result
}

# The count periods of smallest |input| of each comparator, as {comparator
# period input} entries. inputs holds one list per comparator, as from inputs.
proc ::tafso::budget::nearest {inputs count} {
    if {![string is integer -strict $count] || $count < 1} {
        error "bad count of nearest-trip decisions: $count"
    }
    set result {}
    set comparator 0
    foreach values $inputs {
        if {[llength $values] < $count} {
            error "x$comparator has [llength $values] periods, fewer than $count"
        }
        set ranked {}
        set period 0
        foreach value $values {
            lappend ranked [list $period [expr {abs($value)}] $value]
            incr period
        }
        foreach entry [lrange [lsort -real -index 1 $ranked] 0 $count-1] {
            lappend result [list x$comparator [lindex $entry 0] [lindex $entry 2]]
        }
        incr comparator
    }
    return $result
}

# A run's record against the reference's. Every decision must match, and the
# reference must hold a decision in every period. nearest lists {comparator
# period input} entries. Delay errors are in seconds, run minus reference.
proc ::tafso::budget::compare {reference run nearest} {
    variable comparators
    if {[llength [dict get $reference edges]] != [llength [dict get $run edges]]} {
        error "the run holds [llength [dict get $run edges]] periods and the reference [llength [dict get $reference edges]]"
    }
    set differing {}
    set errors {}
    for {set comparator 0} {$comparator < $comparators} {incr comparator} {
        if {![dict exists $run x$comparator]} {
            error "the run has no decisions of x$comparator"
        }
        set period 0
        foreach expected [dict get $reference x$comparator] actual [dict get $run x$comparator] {
            lassign $expected decision delay
            if {$decision eq "none"} {
                error "the reference has no decision for x$comparator in period $period"
            }
            if {[lindex $actual 0] ne $decision} {
                set found [lindex $actual 0]
                lappend differing "x$comparator period $period ([expr {$found eq "none" ? "no decision" : $found}], reference $decision)"
            } else {
                set error [expr {[lindex $actual 1] - $delay}]
                lappend errors [list x$comparator $period $error]
                set index(x$comparator,$period) $error
            }
            incr period
        }
    }

    set near {}
    foreach entry $nearest {
        lassign $entry comparator period
        if {![info exists index($comparator,$period)]} {
            continue
        }
        lappend near [list $comparator $period $index($comparator,$period)]
    }
    set result [dict create differing $differing decisions [expr {$comparators * [llength [dict get $reference edges]]}] \
        compared [llength $errors] \
        near_compared [llength $near] near_wanted [llength $nearest]]
    if {[llength $errors]} {
        dict set result worst [worst $errors]
    }
    if {[llength $near]} {
        set sum 0.0
        foreach entry $near {
            set sum [expr {$sum + [lindex $entry 2] ** 2}]
        }
        dict set result near_worst [worst $near]
        dict set result near_rms [expr {sqrt($sum / [llength $near])}]
    }
    return $result
}

# A run passes with every decision the same as the reference's
proc ::tafso::budget::verdict {comparison} {
    set count [llength [dict get $comparison differing]]
    if {$count} {
        error "$count of [dict get $comparison decisions] decisions differ from the reference, first [lindex [dict get $comparison differing] 0]"
    }
    return pass
}
