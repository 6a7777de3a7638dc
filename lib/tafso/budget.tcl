namespace eval ::tafso::budget {}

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
        iterations $figures(iterations)]
}
