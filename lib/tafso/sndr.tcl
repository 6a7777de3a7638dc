package require math::fourier

namespace eval ::tafso::sndr {
    variable columns {time code}
    variable settle 64       ;# samples dropped while the loop settles
    variable length 1024     ;# samples in the FFT
    variable tone 7          ;# bin of the test tone
    variable band 32         ;# last in-band bin, 2 MHz at 62.5 kHz a bin
    variable midscale 3.5    ;# DAC level of the mid code, in code steps
    variable full_scale 3.5  ;# sine amplitude from code 0 to code 7
    variable pi [expr {acos(-1)}]
}

# Every code of the stream, in time order
proc ::tafso::sndr::codes {path} {
    variable columns
    variable settle
    variable length
    set data [::tafso::wrdata::read $path]
    set names [dict get $data names]
    if {$names ne $columns} {
        error "$path has the columns '[join $names]', not '[join $columns]'"
    }
    set rows [dict get $data rows]
    if {![llength $rows]} {
        error "$path has a header but no samples"
    }

    set codes {}
    set previous {}
    foreach row $rows {
        lassign $row number fields
        lassign $fields time code
        if {$previous ne "" && $time <= $previous} {
            error "$path line $number: time $time does not increase"
        }
        if {$code != round($code) || $code < 0 || $code > 7} {
            error "$path line $number: $code is not a code from 0 to 7"
        }
        set previous $time
        lappend codes [expr {int(round($code))}]
    }
    set needed [expr {$settle + $length}]
    if {[llength $codes] < $needed} {
        error "$path holds [llength $codes] samples, fewer than $needed ($settle settling and $length analysed)"
    }
    return $codes
}

# Power of bins 0 to N/2 under a periodic Hann window, scaled so that a
# coherent sine of amplitude A gives A^2/2 from its three bins
proc ::tafso::sndr::spectrum {levels} {
    variable pi
    set count [llength $levels]
    set windowed {}
    set energy 0.0
    set index 0
    foreach level $levels {
        set weight [expr {0.5 * (1.0 - cos(2.0 * $pi * $index / $count))}]
        lappend windowed [expr {$weight * $level}]
        set energy [expr {$energy + $weight * $weight}]
        incr index
    }

    set scale [expr {2.0 / ($count * $energy)}]
    set powers {}
    foreach bin [lrange [::math::fourier::dft $windowed] 0 [expr {$count / 2}]] {
        lassign $bin re im
        lappend powers [expr {$scale * ($re * $re + $im * $im)}]
    }
    return $powers
}

# sndr_db and signal_dbfs from the bin powers
proc ::tafso::sndr::figures {powers} {
    variable tone
    variable band
    variable full_scale
    set largest 3
    for {set bin 3} {$bin <= $band} {incr bin} {
        if {[lindex $powers $bin] > [lindex $powers $largest]} {
            set largest $bin
        }
    }
    if {$largest != $tone} {
        error "the largest in-band bin is $largest, not the tone's bin $tone"
    }

    set signal 0.0
    set noise 0.0
    for {set bin 3} {$bin <= $band} {incr bin} {
        if {abs($bin - $tone) <= 1} {
            set signal [expr {$signal + [lindex $powers $bin]}]
        } else {
            set noise [expr {$noise + [lindex $powers $bin]}]
        }
    }
    if {$noise <= 0} {
        error "there is no noise power in bins 3 to $band"
    }
    dict create sndr_db [expr {10.0 * log10($signal / $noise)}] \
        signal_dbfs [expr {10.0 * log10($signal / ($full_scale ** 2 / 2.0))}]
}

proc ::tafso::sndr::measure {path} {
    variable settle
    variable length
    variable midscale
    set levels {}
    foreach code [lrange [codes $path] $settle [expr {$settle + $length - 1}]] {
        lappend levels [expr {$code - $midscale}]
    }
    if {[catch {figures [spectrum $levels]} found]} {
        error "$path: $found"
    }
    return $found
}
