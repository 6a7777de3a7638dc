# Writes the code streams tests/cases/sndr_*.dat and their figures in
# tests/cases/sndr_known.txt, read by tests/sndr.test.
# Run it again after any change: tclsh tests/cases/sndr_generate.tcl
set folder [file dirname [file normalize [info script]]]
set note "# Written by tests/cases/sndr_generate.tcl; do not edit."
set pi [expr {acos(-1)}]
set period 15.625e-9   ;# s, fs 64 MHz
set settle 64
set length 1024
set amplitude 2.25     ;# code steps, leaves the quantizer 0.25 steps of headroom
set phase 0.3          ;# rad at sample 0
set seed 58

# Multitone cases
# The tones sit on the shaper's in-band zeros, so the quantization error left
# in their main lobes is small and adds little to their power through the
# cross term. At a peak gain of 1.5 the in-band error is about a quarter
# of the multitone power at 58 dB, so the gain is raised to 2.5 and the sine
# lowered to 2 steps to keep the quantizer input inside its range.
set multitone_amplitude 2.0  ;# code steps
set multitone_bins {18 29}
set multitone_seed 29
set shaper_gain 2.5          ;# peak NTF gain out of band

# One unit-variance Gaussian value per sample, the same sequence on every call
proc gaussians {count} {
    expr {srand($::seed)}
    set values {}
    while {[llength $values] < $count} {
        set radius [expr {sqrt(-2.0 * log(1.0 - rand()))}]
        set angle [expr {2.0 * $::pi * rand()}]
        lappend values [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]
    }
    lrange $values 0 $count-1
}

proc sine {bin index} {
    expr {$::amplitude * sin(2.0 * $::pi * $bin * $index / $::length + $::phase)}
}

# Codes of the sine plus noise through a second-order error-feedback quantizer,
# and the rounding error of each. The code minus 3.5 minus the input is
# (1 - z^-1)^2 applied to the rounding error, so the quantization error in band
# is small and counts as noise.
proc stream {bin scale} {
    set codes {}
    set rounding {}
    set last 0.0
    set before 0.0
    set index 0
    foreach noise [gaussians [expr {$::settle + $::length}]] {
        set input [expr {[sine $bin $index] + $scale * $noise}]
        set wanted [expr {$input + 3.5 - 2.0 * $last + $before}]
        set code [expr {max(0, min(7, int(round($wanted))))}]
        set before $last
        set last [expr {$code - $wanted}]
        lappend codes $code
        lappend rounding $last
        incr index
    }
    dict create codes $codes rounding $rounding
}

# SNDR from the time-domain error against the known sine, projected with a
# rectangular window onto bins 3 to 32 except the tone's 6 to 8.
# The shaping is applied circularly at the first two analysed samples, with
# the rounding errors from the end of the record. Without that the rectangular
# window sees the step where the shaped error wraps round, a flat floor near
# -57 dB a bin that the Hann window does not see.
proc known {generated bin} {
    set codes [dict get $generated codes]
    set rounding [dict get $generated rounding]
    set first $::settle
    set end [expr {$::settle + $::length - 1}]
    set errors {}
    for {set index $first} {$index <= $end} {incr index} {
        lappend errors [expr {[lindex $codes $index] - 3.5 - [sine $bin $index]}]
    }
    set wrap [expr {[lindex $rounding $end] - [lindex $rounding $first-1]}]
    set wrap_before [expr {[lindex $rounding $end-1] - [lindex $rounding $first-2]}]
    lset errors 0 [expr {[lindex $errors 0] - 2.0 * $wrap + $wrap_before}]
    lset errors 1 [expr {[lindex $errors 1] + $wrap}]

    set noise 0.0
    for {set other 3} {$other <= 32} {incr other} {
        if {abs($other - $bin) <= 1} {
            continue
        }
        set re 0.0
        set im 0.0
        set step [expr {2.0 * $::pi * $other / $::length}]
        set index 0
        foreach error $errors {
            set re [expr {$re + $error * cos($step * $index)}]
            set im [expr {$im - $error * sin($step * $index)}]
            incr index
        }
        set noise [expr {$noise + 2.0 * ($re * $re + $im * $im) / ($::length ** 2)}]
    }
    expr {10.0 * log10($::amplitude ** 2 / 2.0 / $noise)}
}

# Final bracket {low high} of the noise scale for a known SNDR, by bisection.
# The known figure jumps where a change of scale flips a quantizer decision, so
# the bracket can close on such a step rather than on the target.
proc bracket {target} {
    set low 0.0
    set high 0.1
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[known [stream 7 $middle] 7] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $low $high
}

# Product of two polynomials in z^-1
proc multiply {first second} {
    set product [lrepeat [expr {[llength $first] + [llength $second] - 1}] 0.0]
    set i 0
    foreach x $first {
        set j 0
        foreach y $second {
            set term [expr {$i + $j}]
            lset product $term [expr {[lindex $product $term] + $x * $y}]
            incr j
        }
        incr i
    }
    return $product
}

# Largest |N/D| on the unit circle, N and D in z^-1
proc peak_gain {numerator denominator} {
    set peak 0.0
    for {set point 0} {$point <= 1024} {incr point} {
        set omega [expr {$::pi * $point / 1024.0}]
        set gains {}
        foreach polynomial [list $numerator $denominator] {
            set re 0.0
            set im 0.0
            set power 0
            foreach coefficient $polynomial {
                set re [expr {$re + $coefficient * cos($omega * $power)}]
                set im [expr {$im - $coefficient * sin($omega * $power)}]
                incr power
            }
            lappend gains [expr {hypot($re, $im)}]
        }
        set peak [expr {max($peak, [lindex $gains 0] / [lindex $gains 1])}]
    }
    return $peak
}

# Denominator of a Butterworth high-pass of the given order, through the
# bilinear transform from the prewarped cutoff
proc butterworth {order cutoff} {
    set polynomial {1.0}
    for {set k 1} {$k <= $order} {incr k} {
        set angle [expr {$::pi * (2 * $k + $order - 1) / (2.0 * $order)}]
        set s_re [expr {$cutoff * cos($angle)}]
        set s_im [expr {-$cutoff * sin($angle)}]
        set scale [expr {(1.0 - $s_re) ** 2 + $s_im ** 2}]
        set z_re [expr {(1.0 - $s_re ** 2 - $s_im ** 2) / $scale}]
        set z_im [expr {2.0 * $s_im / $scale}]
        if {abs($z_im) < 1e-9} {
            set polynomial [multiply $polynomial [list 1.0 [expr {-$z_re}]]]
        } elseif {$z_im > 0} {
            set polynomial [multiply $polynomial [list 1.0 [expr {-2.0 * $z_re}] [expr {$z_re ** 2 + $z_im ** 2}]]]
        }
    }
    return $polynomial
}

# NTF {numerator denominator}: a zero at DC and a pair on each multitone bin,
# over Butterworth poles whose cutoff is bisected to the peak gain
proc shaper {} {
    set numerator {1.0 -1.0}
    foreach bin $::multitone_bins {
        set numerator [multiply $numerator [list 1.0 [expr {-2.0 * cos(2.0 * $::pi * $bin / $::length)}] 1.0]]
    }
    set order [expr {[llength $numerator] - 1}]

    set low 0.0
    set high 1.0
    if {[peak_gain $numerator [butterworth $order $high]] < $::shaper_gain} {
        error "no cutoff up to $high reaches a peak gain of $::shaper_gain"
    }
    for {set step 0} {$step < 40} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[peak_gain $numerator [butterworth $order $middle]] > $::shaper_gain} {
            set high $middle
        } else {
            set low $middle
        }
    }
    list $numerator [butterworth $order $low]
}

proc multitone_sine {index} {
    expr {$::multitone_amplitude * sin(2.0 * $::pi * 7 * $index / $::length + $::phase)}
}

proc multitone {index power} {
    set amplitude [expr {sqrt(2.0 * $power / [llength $::multitone_bins])}]
    set sum 0.0
    foreach bin $::multitone_bins phase $::multitone_phases {
        set sum [expr {$sum + $amplitude * sin(2.0 * $::pi * $bin * $index / $::length + $phase)}]
    }
    return $sum
}

# Codes of the sine plus a multitone of the given power through the
# error-feedback quantizer. The code minus 3.5 minus the input is the NTF
# applied to the rounding error.
proc shaped_stream {power} {
    lassign $::ntf numerator denominator
    set order [expr {[llength $numerator] - 1}]
    set errors [lrepeat $order 0.0]  ;# newest first
    set shaped [lrepeat $order 0.0]
    set codes {}
    for {set index 0} {$index < $::settle + $::length} {incr index} {
        set input [expr {[multitone_sine $index] + [multitone $index $power]}]
        set wanted $input
        for {set tap 1} {$tap <= $order} {incr tap} {
            set wanted [expr {$wanted + [lindex $numerator $tap] * [lindex $errors $tap-1]
                - [lindex $denominator $tap] * [lindex $shaped $tap-1]}]
        }
        set code [expr {max(0, min(7, int(round($wanted + 3.5))))}]
        set error [expr {$code - 3.5 - $wanted}]
        if {abs($error) > 0.5} {
            error "the quantizer clips at sample $index, wanted [expr {$wanted + 3.5}]"
        }
        set errors [lrange [linsert $errors 0 $error] 0 end-1]
        set shaped [lrange [linsert $shaped 0 [expr {$code - 3.5 - $input}]] 0 end-1]
        lappend codes $code
    }
    return $codes
}

# Signal, multitone and error powers and the known SNDR of a multitone stream.
# The error is what the codes leave after the sine and the multitone, taken
# through the periodic Hann window onto bins 3 to 32 except 6 to 8 by direct
# DFT sums.
proc multitone_known {codes power} {
    set residuals {}
    set weights {}
    set energy 0.0
    for {set offset 0} {$offset < $::length} {incr offset} {
        set index [expr {$::settle + $offset}]
        set weight [expr {0.5 * (1.0 - cos(2.0 * $::pi * $offset / $::length))}]
        lappend weights $weight
        lappend residuals [expr {[lindex $codes $index] - 3.5 - [multitone_sine $index] - [multitone $index $power]}]
        set energy [expr {$energy + $weight * $weight}]
    }

    set error_power 0.0
    for {set bin 3} {$bin <= 32} {incr bin} {
        if {abs($bin - 7) <= 1} {
            continue
        }
        set re 0.0
        set im 0.0
        set step [expr {2.0 * $::pi * $bin / $::length}]
        set offset 0
        foreach weight $weights residual $residuals {
            set re [expr {$re + $weight * $residual * cos($step * $offset)}]
            set im [expr {$im - $weight * $residual * sin($step * $offset)}]
            incr offset
        }
        set error_power [expr {$error_power + 2.0 * ($re * $re + $im * $im) / ($::length * $energy)}]
    }
    set signal_power [expr {$::multitone_amplitude ** 2 / 2.0}]
    dict create signal $signal_power multitone $power error $error_power \
        sndr_db [expr {10.0 * log10($signal_power / ($power + $error_power))}]
}

proc rows {codes} {
    set lines {}
    set index 0
    foreach code $codes {
        lappend lines [format "%.8e %.8e" [expr {($index + 0.5) * $::period}] $code]
        incr index
    }
    return $lines
}

proc save {name lines {header " time code"}} {
    set handle [open [file join $::folder sndr_$name.dat] w]
    puts $handle $::note
    if {$header ne ""} {
        puts $handle $header
    }
    if {[llength $lines]} {
        puts $handle [join $lines \n]
    }
    close $handle
}

# KNOWN CASES
# The bracket for 57.7 dB closes on a step, and the stream on its upper side
# is kept as sndr_below_step.dat.
set known_lines [list $note]
proc keep {name scale} {
    set generated [stream 7 $scale]
    save $name [rows [dict get $generated codes]]
    lappend ::known_lines [format "sndr_%s.dat sndr_db %.4f amplitude %g noise_rms %.12g" \
        $name [known $generated 7] $::amplitude $scale]
}
foreach {name target} {above 58.3 below 57.7} {
    lassign [bracket $target] low high
    set upper [expr {[known [stream 7 $low] 7] - $target}]
    set lower [expr {$target - [known [stream 7 $high] 7]}]
    dict set scales $name [expr {$upper <= $lower ? $low : $high}]
    dict set brackets $name [list $low $high]
    keep $name [dict get $scales $name]
}
keep below_step [lindex [dict get $brackets below] 0]

# MULTITONE CASES
# The error power is taken from a first stream that puts the whole noise
# allowance in the multitone, and the multitone gets the rest. The second
# stream makes other decisions, so its known figure lands near the target.
expr {srand($multitone_seed)}
set multitone_phases [lmap bin $multitone_bins {expr {2.0 * $pi * rand()}}]
set ntf [shaper]
foreach {name target} {above 58.2 below 57.8} {
    set allowance [expr {$multitone_amplitude ** 2 / 2.0 / 10.0 ** ($target / 10.0)}]
    set trial [multitone_known [shaped_stream $allowance] $allowance]
    set power [expr {$allowance - [dict get $trial error]}]
    set codes [shaped_stream $power]
    save multitone_$name [rows $codes]
    set figures [multitone_known $codes $power]
    lappend known_lines [format "sndr_multitone_%s.dat sndr_db %.4f amplitude %g signal_power %.6e multitone_power %.6e error_power %.6e" \
        $name [dict get $figures sndr_db] $multitone_amplitude [dict get $figures signal] $power [dict get $figures error]]
}

set handle [open [file join $folder sndr_known.txt] w]
puts $handle [join $known_lines \n]
close $handle

# WRONG TONE
save tone_bin9 [rows [dict get [stream 9 [dict get $scales above]] codes]]

# BAD FILES
set good [rows [dict get [stream 7 [dict get $scales above]] codes]]
set time [lindex $good 500 0]
save empty {} ""
save header_only {}
save wrong_columns $good " time v(code)"
save garbled [lreplace $good 500 500 "$time 3.0000000e+0x"]
save three_fields [lreplace $good 500 500 "$time 3.00000000e+00 0.00000000e+00"]
save short [lrange $good 0 end-1]
save code_8 [lreplace $good 500 500 "$time 8.00000000e+00"]
save code_minus_1 [lreplace $good 500 500 "$time -1.00000000e+00"]
save code_half [lreplace $good 500 500 "$time 3.50000000e+00"]
save time_backwards [lreplace $good 500 500 "[lindex $good 498 0] [lindex $good 500 1]"]
save time_repeated [lreplace $good 500 500 "[lindex $good 499 0] [lindex $good 500 1]"]
