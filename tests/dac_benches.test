source [file join [file dirname [info script]] common.tcl]

# The sign-off decks of the DAC run on behavioural stand-ins whose units,
# references, delay and planted charge are known (tests/cases/dac_standin.spice).

proc run_deck {bench} {
    set folder [file join $::test_root build tests dac_$bench]
    file delete -force $folder
    file mkdir $folder
    set handle [open [file join $::test_root benches dac_$bench.sp] r]
    set lines [split [read $handle] \n]
    close $handle
    set corner {process tt res nom cap nom rescap res_typical__cap_typical}
    set deck [join [list [lindex $lines 0] [::tafso::jobs::header $corner] \
        ".include [case_path dac_standin.spice]" ".param vdd=1.8" ".temp 27" {*}[lrange $lines 1 end]] \n]
    ::tafso::jobs::spiceinit $folder
    set ::env(SPICE_USERINIT_DIR) $folder
    ::tafso::modelbench::simulate $folder $deck
}

proc figures {text names} {
    lmap name $names {format %.4g [::tafso::modelbench::figure $text $name]}
}

test dac-static-units {the static deck reads every unit, the spread, the n ratio and the balance} -body {
    set text [run_deck static]
    figures $text {unit0_ua unit3_ua unit6_ua unit_ua unit_spread_pct dac2_unit_ua ratio_error_pct balance_pct reference_ua reference_p_ua}
} -result {2.8 2.81 2.8 2.801 0.306 2.703 3.464 0.4284 8.4 8.1}

test dac-static-full-scale {the full scale is fourteen units across the Rin stand-in} -body {
    set text [run_deck static]
    lassign [lmap name {unit_ua rin_kohm full_scale_v full_scale_ua} {::tafso::modelbench::figure $text $name}] \
        unit rin full_scale current
    list [format %.5f [expr {$full_scale / (14 * $unit * $rin * 1e-3)}]] [format %.5f [expr {$current / (7 * $unit)}]]
} -result {1.00000 1.00000}

# A 50 ps delay gives equal and opposite charges on both edges. The 0.35 fC
# planted on rising edges alone is the asymmetry, 0.35 / (11.24 uA x 15.625 ns),
# and it shifts the rising edge's charge only.
test dac-glitch-planted {the glitch deck finds the delay and the charge of the rising edges} -body {
    set text [run_deck glitch]
    figures $text {glitch_rise_fc glitch_fall_fc delay_ps asymmetry_pct step_ua}
} -result {0.212 -0.562 34.43 0.1993 11.24}

cleanupTests
