namespace eval ::tafso::dacunits {
    variable bits {0 1 2 3 4 5 6}
    variable outputs {i1p i1n i2p i2n}

    # Ideal references at the bias's tt values into the DAC's diodes. A
    # reference error scales every unit alike.
    variable references {8.24u 8.19u}

    # Threshold mismatch of the kit (sw_mm_vth0, V um) and the devices of a
    # source, drain first
    variable slopes {nfet 3.356e-3 pfet 5.856e-3}
    variable stacks {nfet {w 6 l 20 devices {a b c d}} pfet {w 30 l 20 devices {a b}}}
}

# Output currents with every bit low, then with each bit high alone. A unit of
# DAC1 moves its n source from one side to the other and its p source the other
# way, so the differential output steps by four units; a DAC2 unit steps by two.
proc ::tafso::dacunits::deck {header netlist references} {
    variable bits
    lassign $references reference_n reference_p
    set code {}
    foreach bit $bits {
        lappend code "vd$bit d$bit 0 0" "vb$bit db$bit 0 {vdd}"
    }
    set steps {}
    foreach bit $bits {
        lappend steps "alter vd$bit dc = \$&supply" "alter vb$bit dc = 0" "op" \
            "let bit${bit}_i1p = i(v1p)" "let bit${bit}_i1n = i(v1n)" \
            "let bit${bit}_i2p = i(v2p)" "let bit${bit}_i2n = i(v2n)" \
            "print bit${bit}_i1p bit${bit}_i1n bit${bit}_i2p bit${bit}_i2n" \
            "alter vd$bit dc = 0" "alter vb$bit dc = \$&supply"
    }
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @CODE@ [join $code \n] \
        @STEPS@ [join $steps \n] @REFN@ $reference_n @REFP@ $reference_p] {DAC unit currents of one sample
.include "@HEADER@"
.include "@NETLIST@"
.param vcm=0.9
.csparam supply={vdd}

vsupply vdd 0 {vdd}
venable en 0 {vdd}
vready ready 0 {vdd}
iref_n vdd ref_n @REFN@
iref_p vdd ref_p @REFP@
@CODE@
v1p i1p 0 {vcm}
v1n i1n 0 {vcm}
v2p i2p 0 {vcm}
v2n i2n 0 {vcm}
xdac en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd 0 dac

.control
set noaskquit
op
let base_i1p = i(v1p)
let base_i1n = i(v1n)
let base_i2p = i(v2p)
let base_i2n = i(v2n)
print base_i1p base_i1n base_i2p base_i2n
@STEPS@
.endc
.end
}]
}

# Currents of every state, read once each from ngspice's output
proc ::tafso::dacunits::currents {text} {
    variable bits
    variable outputs
    set currents [dict create]
    foreach state [concat base [lmap bit $bits {string cat bit $bit}]] {
        foreach output $outputs {
            dict set currents $state $output [::tafso::modelbench::figure $text ${state}_$output]
        }
    }
    return $currents
}

# Unit currents in uA from the currents of every state
proc ::tafso::dacunits::units {currents} {
    variable bits
    set base [dict get $currents base]
    set figures [dict create]
    set first {}
    set second {}
    foreach bit $bits {
        set state [dict get $currents bit$bit]
        set step1 [expr {([dict get $state i1p] - [dict get $state i1n]) - ([dict get $base i1p] - [dict get $base i1n])}]
        set step2 [expr {([dict get $state i2p] - [dict get $state i2n]) - ([dict get $base i2p] - [dict get $base i2n])}]
        lappend first [expr {abs($step1) / 4 * 1e6}]
        lappend second [expr {abs($step2) / 2 * 1e6}]
    }
    foreach name {first second} prefix {unit dac2_unit} {
        set values [set $name]
        set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        if {!($mean > 0)} {
            error "the [expr {$prefix eq "unit" ? "DAC1" : "DAC2"}] units carry no current"
        }
        foreach bit $bits value $values {
            dict set figures ${prefix}${bit}_ua $value
        }
        dict set figures ${prefix}_ua $mean
        set spread 0.0
        foreach value $values {
            set spread [expr {max($spread, abs($value / $mean - 1))}]
        }
        dict set figures ${prefix}_spread_pct [expr {100 * $spread}]
        dict set figures ${prefix}3_error_pct [expr {100 * ([lindex $values 3] / $mean - 1)}]
    }
    return $figures
}

# SECOND CALCULATION

# Sigma of a device's threshold: the kit's slope over sqrt(l w), times the
# geometry factor of the delvto of its subcircuit, l and w in um
proc ::tafso::dacunits::threshold_sigma {slope w l} {
    foreach {name value} [list slope $slope w $w l $l] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name must be a positive number, not '$value'"
        }
    }
    set geometry [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) * (0.001 * 56 / ($w * $l) + 0.999)}]
    expr {$slope / sqrt($l * $w) * $geometry}
}

# Predicted spread in percent, from the current of one n and one p source (in
# uA, n_ua and p_ua) and the sensitivity of that current to each device's gate
# (A/V, n_a to n_d and p_a to p_b). A DAC1 unit is the mean of its two sources,
# and the mean of seven units holds a seventh of each, hence sqrt(6/7) for a
# unit against its sample's mean.
proc ::tafso::dacunits::predicted {sensitivity} {
    variable slopes
    variable stacks
    set spread [dict create]
    foreach kind {nfet pfet} prefix {n p} {
        if {![dict exists $sensitivity ${prefix}_ua]} {
            error "no ${prefix}_ua"
        }
        set current [expr {abs([dict get $sensitivity ${prefix}_ua]) * 1e-6}]
        if {!($current > 0)} {
            error "the $kind source carries no current"
        }
        set squares 0.0
        foreach device [dict get $stacks $kind devices] {
            if {![dict exists $sensitivity ${prefix}_$device]} {
                error "no ${prefix}_$device"
            }
            set squares [expr {$squares + [dict get $sensitivity ${prefix}_$device] ** 2}]
        }
        set sigma [expr {sqrt($squares) * [threshold_sigma [dict get $slopes $kind] \
            [dict get $stacks $kind w] [dict get $stacks $kind l]]}]
        dict set spread ${kind}_pct [expr {100 * $sigma / $current}]
        dict set spread ${kind}_sigma $sigma
        dict set spread ${kind}_current $current
    }
    set unit [expr {([dict get $spread nfet_current] + [dict get $spread pfet_current]) / 2}]
    set sigma [expr {hypot([dict get $spread nfet_sigma], [dict get $spread pfet_sigma]) / 2}]
    dict set spread unit_pct [expr {100 * $sigma / $unit * sqrt(6.0 / 7)}]
    return $spread
}

# Sample standard deviation
proc ::tafso::dacunits::deviation {values} {
    set count [llength $values]
    if {$count < 2} {
        error "a spread needs two values or more"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "not a number: '$value'"
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}
