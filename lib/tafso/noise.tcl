namespace eval ::tafso::noise {}

# A density spectrum written by ngspice's wrdata: frequency and density a line,
# in increasing frequency
proc ::tafso::noise::spectrum {path} {
    if {![file readable $path]} {
        error "no noise spectrum $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set points {}
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2} {
            error "unreadable noise line: $line"
        }
        lassign $line frequency density
        if {![string is double -strict $frequency] || ![string is double -strict $density] || $density < 0} {
            error "unreadable noise line: $line"
        }
        if {[llength $points] && $frequency <= [lindex $points end 0]} {
            error "noise frequencies do not rise at $frequency"
        }
        lappend points [list $frequency $density]
    }
    if {[llength $points] < 2} {
        error "noise spectrum $path holds fewer than two points"
    }
    return $points
}

# Root of the integral of the squared density from low to high, by trapezoids,
# with the squared density interpolated linearly at the band's edges
proc ::tafso::noise::band {points low high} {
    if {[lindex $points 0 0] > $low || [lindex $points end 0] < $high} {
        error "the noise spectrum does not span [format %g $low] to [format %g $high] Hz"
    }
    set sum 0.0
    set previous {}
    foreach point $points {
        lassign $point frequency density
        if {$previous ne ""} {
            lassign $previous last_frequency last_density
            set from [expr {max($last_frequency, $low)}]
            set to [expr {min($frequency, $high)}]
            if {$to > $from} {
                set slope [expr {($density**2 - $last_density**2) / ($frequency - $last_frequency)}]
                set start [expr {$last_density**2 + $slope * ($from - $last_frequency)}]
                set end [expr {$last_density**2 + $slope * ($to - $last_frequency)}]
                set sum [expr {$sum + ($start + $end) / 2 * ($to - $from)}]
            }
        }
        set previous $point
    }
    return [expr {sqrt($sum)}]
}

# Figures of a current's noise spectrum in uA per root hertz: the densities at
# 1 kHz and 2 MHz in pA, and the rms from the bin width of a 1024-point record
# at 64 MHz to the 2 MHz band edge, in nA and in ppm of the current.
proc ::tafso::noise::figures {points current_ua} {
    if {![string is double -strict $current_ua] || $current_ua <= 0} {
        error "bad current $current_ua"
    }
    set figures [dict create]
    foreach {name frequency} {density_1k_pa 1e3 density_2meg_pa 2e6} {
        set nearest [lindex [lsort -real -index 0 [lmap point $points {
            list [expr {abs([lindex $point 0] - $frequency)}] [lindex $point 1]
        }]] 0 1]
        dict set figures $name [expr {$nearest * 1e6}]
    }
    set rms [band $points 62.5e3 2e6]
    dict set figures band_na [expr {$rms * 1e3}]
    dict set figures band_ppm [expr {$rms / $current_ua * 1e6}]
    return $figures
}
