source [file join [file dirname [info script]] common.tcl]

# ngspice output of a DAC whose units are known: DAC1 unit k carries 2.8 uA
# plus k nA, DAC2 unit k 2.7 uA less k nA. With every bit low the DAC1 units
# sink from i1n and source into i1p; a high bit moves one unit each way.
proc output {{skip ""} {garble ""}} {
    set one [lmap bit {0 1 2 3 4 5 6} {expr {2.8e-6 + $bit * 1e-9}}]
    set two [lmap bit {0 1 2 3 4 5 6} {expr {2.7e-6 - $bit * 1e-9}}]
    set sum1 [tcl::mathop::+ {*}$one]
    set sum2 [tcl::mathop::+ {*}$two]
    set base [dict create i1p $sum1 i1n [expr {-$sum1}] i2p 1e-6 i2n [expr {1e-6 - $sum2}]]
    set lines {}
    foreach output {i1p i1n i2p i2n} {
        lappend lines "base_$output = [dict get $base $output]"
    }
    foreach bit {0 1 2 3 4 5 6} {
        set unit1 [lindex $one $bit]
        set unit2 [lindex $two $bit]
        set values [dict create \
            i1p [expr {[dict get $base i1p] - 2 * $unit1}] \
            i1n [expr {[dict get $base i1n] + 2 * $unit1}] \
            i2p [expr {[dict get $base i2p] - $unit2}] \
            i2n [expr {[dict get $base i2n] + $unit2}]]
        foreach output {i1p i1n i2p i2n} {
            set name bit${bit}_$output
            if {$name eq $skip} {
                continue
            }
            set value [dict get $values $output]
            if {$name eq $garble} {
                set value 2.8e-6x
            }
            lappend lines "$name = $value"
        }
    }
    join $lines \n
}

proc rounded {figures names} {
    lmap name $names {format %.4f [dict get $figures $name]}
}

# UNIT CURRENTS
test dac-units-known {each unit is read from its own bit's step} -body {
    set figures [::tafso::dacunits::units [::tafso::dacunits::currents [output]]]
    list [rounded $figures {unit0_ua unit3_ua unit6_ua unit_ua}] [rounded $figures {dac2_unit0_ua dac2_unit6_ua dac2_unit_ua}]
} -result {{2.8000 2.8030 2.8060 2.8030} {2.7000 2.6940 2.6970}}

test dac-units-spread {the spread is the largest deviation from the mean, of either sign} -body {
    set figures [::tafso::dacunits::units [::tafso::dacunits::currents [output]]]
    rounded $figures {unit_spread_pct dac2_unit_spread_pct unit3_error_pct dac2_unit3_error_pct}
} -result {0.1070 0.1112 0.0000 0.0000}

test dac-units-spread-order {a large unit and a small one give the worst deviation in both orders} -body {
    set results {}
    foreach values {{2.80 2.81 2.79 2.80 2.80 2.80 2.80} {2.80 2.79 2.81 2.80 2.80 2.80 2.80}
            {2.80 2.80 2.80 2.80 2.80 2.78 2.805}} {
        set currents [dict create base {i1p 0 i1n 0 i2p 0 i2n 0}]
        foreach bit {0 1 2 3 4 5 6} value $values {
            set step [expr {2 * $value * 1e-6}]
            dict set currents bit$bit [list i1p [expr {-$step}] i1n $step i2p -1e-6 i2n 1e-6]
        }
        lappend results [format %.4f [dict get [::tafso::dacunits::units $currents] unit_spread_pct]]
    }
    set results
} -result {0.3571 0.3571 0.6382}

test dac-units-error {unit 3's error is against its sample's mean} -body {
    set currents [dict create base {i1p 0 i1n 0 i2p 0 i2n 0}]
    foreach bit {0 1 2 3 4 5 6} value {2.8 2.8 2.8 2.807 2.8 2.8 2.8} {
        set step [expr {2 * $value * 1e-6}]
        dict set currents bit$bit [list i1p [expr {-$step}] i1n $step i2p -1e-6 i2n 1e-6]
    }
    format %.4f [dict get [::tafso::dacunits::units $currents] unit3_error_pct]
} -result 0.2142

# BAD INPUT
test dac-units-missing {a state that ngspice did not print fails} -body {
    ::tafso::dacunits::currents [output bit4_i2n]
} -returnCodes error -match glob -result {*printed no bit4_i2n*}

test dac-units-garbled {a current that is not a number fails} -body {
    ::tafso::dacunits::currents [output "" bit2_i1p]
} -returnCodes error -match glob -result {*bit2_i1p*not a number*}

test dac-units-dead {a DAC with no current fails} -body {
    set currents [dict create base {i1p 0 i1n 0 i2p 0 i2n 0}]
    foreach bit {0 1 2 3 4 5 6} {
        dict set currents bit$bit {i1p 0 i1n 0 i2p -1e-6 i2n 1e-6}
    }
    ::tafso::dacunits::units $currents
} -returnCodes error -result {the DAC1 units carry no current}

# DECK
test dac-units-deck {the deck sets each bit alone and restores it} -body {
    set deck [::tafso::dacunits::deck /h.inc /n.spice {8u 8.1u}]
    list [regexp -all {alter vd\d dc = \$&supply} $deck] [regexp -all {alter vd\d dc = 0} $deck] \
        [regexp -all -line {^op$} $deck] [regexp {iref_n vdd ref_n 8u} $deck] [regexp {iref_p vdd ref_p 8.1u} $deck]
} -result {7 7 8 1 1}

test dac-units-bench-outside {the command bench fails outside signoff} -body {
    set code [catch {exec env -u SIGNOFF_HEADER -u SIGNOFF_NETLIST -u SIGNOFF_DIR [info nameofexecutable] \
        [file join $test_root benches dac_units.tcl] 2>@1} message]
    list $code [string match *SIGNOFF_* $message]
} -result {1 1}

# SECOND CALCULATION
# By hand: an nfet of 6/20 um has 3.356 mV / sqrt(120) times 1.00047 of
# geometry factor, 0.30650 mV. With gate sensitivities of 4, 3, 2 and 1 uA/V
# on 2.8 uA the n source spreads by sqrt(30) uA/V x 0.30650 mV, 0.05996 %. A
# pfet of 30/20 um has 5.856 mV / sqrt(600) x 0.96763, 0.23133 mV, so 8 and
# 4 uA/V give 0.07390 %. The unit is half their root sum of squares, times
# sqrt(6/7) against its sample's mean: 0.04405 %.
test dac-second-threshold {the threshold sigma of an n device by hand} -body {
    format %.5f [expr {1e3 * [::tafso::dacunits::threshold_sigma 3.356e-3 6 20]}]
} -result 0.30650

test dac-second-predicted {the predicted spreads by hand} -body {
    set spread [::tafso::dacunits::predicted {n_ua 2.8 n_a 4e-6 n_b 3e-6 n_c 2e-6 n_d 1e-6 p_ua -2.8 p_a 8e-6 p_b 4e-6}]
    lmap name {nfet_pct pfet_pct unit_pct} {format %.5f [dict get $spread $name]}
} -result {0.05996 0.07390 0.04405}

test dac-second-missing {a missing sensitivity fails} -body {
    ::tafso::dacunits::predicted {n_ua 2.8 n_a 4e-6 n_b 3e-6 n_c 2e-6 p_ua 2.8 p_a 8e-6 p_b 4e-6}
} -returnCodes error -result {no n_d}

test dac-second-dead {a source with no current fails} -body {
    ::tafso::dacunits::predicted {n_ua 0 n_a 4e-6 n_b 3e-6 n_c 2e-6 n_d 1e-6 p_ua 2.8 p_a 8e-6 p_b 4e-6}
} -returnCodes error -result {the nfet source carries no current}

test dac-second-bad-size {a width that is not positive fails} -body {
    ::tafso::dacunits::threshold_sigma 3.356e-3 -6 20
} -returnCodes error -result {w must be a positive number, not '-6'}

test dac-second-deviation {the sample deviation, and too few or garbled values} -body {
    list [format %.4f [::tafso::dacunits::deviation {1 2 3 4}]] \
        [catch {::tafso::dacunits::deviation {1}}] [catch {::tafso::dacunits::deviation {1 x 3}}]
} -result {1.2910 1 1}

cleanupTests
