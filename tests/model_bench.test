source [file join [file dirname [info script]] common.tcl]

# ERROR FIGURE
test model-error-past-limit {a prediction 15.01 % over the measurement reads just past 15} -body {
    format %.4f [::tafso::modelbench::error_pct 115.01 100]
} -result 15.0100

test model-error-above {a prediction above the measurement} -body {
    format %.4f [::tafso::modelbench::error_pct 54 50]
} -result 8.0000

test model-error-below {a prediction below the measurement, against the measurement} -body {
    format %.4f [::tafso::modelbench::error_pct 46 50]
} -result 8.0000

test model-error-order {swapped values give a different error, so the measurement is the reference} -body {
    list [format %.4f [::tafso::modelbench::error_pct 40 50]] [format %.4f [::tafso::modelbench::error_pct 50 40]]
} -result {20.0000 25.0000}

test model-error-zero {a zero measurement fails} -body {
    list [catch {::tafso::modelbench::error_pct 50 0} message] $message
} -result {1 {measured value is not a positive finite number: 0}}

test model-error-negative {a negative prediction fails} -body {
    catch {::tafso::modelbench::error_pct -50 50}
} -result 1

test model-error-nan {a measurement of nan fails} -body {
    catch {::tafso::modelbench::error_pct 50 nan}
} -result 1

test model-error-text {a measurement that is not a number fails} -body {
    catch {::tafso::modelbench::error_pct 50 abc}
} -result 1

test model-worst-magnitude {the value of largest magnitude keeps its sign, in both orders} -body {
    list [::tafso::modelbench::worst_magnitude {2.1 -5.6 3.5}] [::tafso::modelbench::worst_magnitude {-3.5 5.6 -2.1}] \
        [catch {::tafso::modelbench::worst_magnitude {}}]
} -result {-5.6 5.6 1}

# NGSPICE OUTPUT
test model-figure {a printed value is read} -body {
    ::tafso::modelbench::figure "Doing analysis\ngm_measured = 5.124784e-05\n" gm_measured
} -result 5.124784e-05

test model-figure-missing {a value that was never printed fails} -body {
    list [catch {::tafso::modelbench::figure "gm_other = 1\n" gm_measured} message] $message
} -result {1 {ngspice printed no gm_measured}}

test model-figure-twice {a value printed twice fails} -body {
    list [catch {::tafso::modelbench::figure "gm_measured = 1\ngm_measured = 2\n" gm_measured} message] $message
} -result {1 {ngspice printed gm_measured 2 times}}

test model-figure-garbled {a value that is not a number fails} -body {
    catch {::tafso::modelbench::figure "gm_measured = 5.1e-05x\n" gm_measured}
} -result 1

test model-figure-nan {nan fails} -body {
    catch {::tafso::modelbench::figure "gbw_measured = nan\n" gbw_measured}
} -result 1

test model-simulate-error {an ngspice run that fails is an error, not a value} -body {
    set folder [file join [pwd] build tests model_bench_error]
    file delete -force $folder
    set deck "broken deck\nx1 a b nosuchcell\nv1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"
    list [catch {::tafso::modelbench::simulate $folder $deck} message] [string match "ngspice failed*" $message]
} -result {1 1}

test model-bench-outside-signoff {a bench run without the sign-off's environment fails} -body {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {
        unset ::env($name)
    }
    set status [catch {exec [info nameofexecutable] [file join $test_root benches model.tcl] gm} message]
    array set ::env $saved
    list $status [string match "*SIGNOFF_CORNER is not set*" $message]
} -result {1 1}

test model-bench-unknown-kind {a model bench other than gm or gbw fails} -body {
    list [catch {exec [info nameofexecutable] [file join $test_root benches model.tcl] noise} message] \
        [string match "*no model bench 'noise'*" $message]
} -result {1 1}

test model-settle {a fixed point that does not settle fails} -body {
    list [format %.5f [::tafso::predict::settle converging 1.0 {apply {{x} {expr {0.5 * $x + 0.25}}}}]] \
        [catch {::tafso::predict::settle swinging 1.0 {apply {{x} {expr {-$x}}}}} message] $message
} -result {0.50000 1 {swinging did not settle}}

# DECKS
test model-gm-deck {the Gm deck includes the header and netlist and biases both pins} -body {
    set deck [::tafso::modelbench::gm_deck /h.spice /n.spice [::tafso::predict::bias]]
    list [regexp -line {^\.include "/h\.spice"$} $deck] [regexp -line {^\.include "/n\.spice"$} $deck] \
        [regexp -line {^iib vdd ib 2e-6$} $deck] [regexp -line {^iit vdd it 2e-6$} $deck]
} -result {1 1 1 1}

test model-gbw-deck {the GBW deck loads each output with the bias file's load} -body {
    set deck [::tafso::modelbench::gbw_deck /h.spice /n.spice [::tafso::predict::bias]]
    list [regexp -line {^\.param input_cm=0.9 load=2.5e-12$} $deck] [regexp -line {^ac lin 1 10e6 10e6$} $deck]
} -result {1 1}

# PREDICTION
test model-ratio {a mirror ratio is one of widths, and unequal lengths fail} -body {
    list [::tafso::predict::ratio {model nfet_01v8 w 16 l 2 nf 1} {model nfet_01v8 w 8 l 2 nf 1}] \
        [catch {::tafso::predict::ratio {model nfet_01v8 w 16 l 1 nf 1} {model nfet_01v8 w 8 l 2 nf 1}} message] $message
} -result {2.0 1 {mirror devices differ in l: 1 and 2}}

test model-mim {the 16 by 16 um MIM capacitor at tt and at the high and low corners} -body {
    lmap cap {typ high low} {
        format %.1f [expr {1e15 * [::tafso::predict::mim {w 16 l 16} [dict create cap $cap]]}]
    }
} -result {521.6 588.5 458.8}

test model-unknown-corner {a corner that the tables do not have fails} -body {
    list [catch {::tafso::predict::gm_unit nocorner} message] [string match "unknown corner nocorner*" $message]
} -result {1 1}

test model-missing-table {a device width without a table fails with its name} -body {
    set sizes [::tafso::sizes::load]
    dict set sizes gm_unit core w 3.3
    list [catch {::tafso::predict::gm_unit tt $sizes} message] [string match "no gm/ID table for pfet_01v8_lvt w 3.3 at tt_27c*" $message]
} -result {1 1}

test model-point {a corner alone keeps its supply and temperature, and a crossing takes the tables of its temperature} -body {
    set corner [::tafso::predict::point ss]
    set crossing [::tafso::predict::point {ss 1.95 -40}]
    list [dict get $corner vdd] [dict get $corner temp] [dict get $corner site] \
        [dict get $crossing vdd] [dict get $crossing temp] [dict get $crossing site] [dict get $crossing cap]
} -result {1.62 85 ss_85c 1.95 -40 ss_m40c high}

test model-point-temperature {a temperature without tables fails} -body {
    list [catch {::tafso::predict::gm_unit {tt 1.8 0}} message] $message
} -result {1 {no tables at 0 C (temperatures: -40, 27, 85)}}

test model-point-garbled {a point of two words, or with a supply that is not a number, fails} -body {
    list [catch {::tafso::predict::point {tt 1.8}} message] $message \
        [catch {::tafso::predict::point {tt high 27}} message] $message
} -result {1 {a point is a corner, or a corner, vdd and temperature: tt 1.8} 1 {vdd is not a positive number: high}}

test model-gm-unit-supply {at one corner and temperature the unit's Gm rises with the supply, in both orders of asking} -body {
    set low [dict get [::tafso::predict::gm_unit {tt 1.62 27}] gm]
    set high [dict get [::tafso::predict::gm_unit {tt 1.95 27}] gm]
    list [expr {$high > $low}] [expr {[dict get [::tafso::predict::gm_unit {tt 1.62 27}] gm] == $low}]
} -result {1 1}

test model-gbw-temperature {the OTA's GBW falls from -40 C to 85 C at every corner} -body {
    lmap corner {tt ss ff} {
        expr {[dict get [::tafso::predict::ota_gbw [list $corner 1.8 -40]] gbw] > [dict get [::tafso::predict::ota_gbw [list $corner 1.8 85]] gbw]}
    }
} -result {1 1 1}

test model-gm-unit-trend {the unit's Gm at fixed bias is lowest at ss and highest at ff} -body {
    set values [lmap corner {ss tt ff} {dict get [::tafso::predict::gm_unit $corner] gm}]
    expr {[lindex $values 0] < [lindex $values 1] && [lindex $values 1] < [lindex $values 2]}
} -result 1

test model-missing-bias {a bias file without the shift current fails} -body {
    set bias [::tafso::predict::bias]
    dict unset bias gm_unit it
    list [catch {::tafso::predict::gm_unit tt "" $bias} message] $message
} -result {1 {no bias value gm_unit it}}

# COMMAND LINE
test model-predict-command {tafso predict prints both figures at every corner, supply and temperature} -body {
    set output [exec [info nameofexecutable] [file join $test_root bin tafso] predict]
    list [regexp -all -line {^(tt|ss|ff) (1.62|1.8|1.95) (-40|27|85) gm_unit gm_uav=[0-9.]+ } $output] \
        [regexp -all -line {^(tt|ss|ff) (1.62|1.8|1.95) (-40|27|85) ota gbw_mhz=[0-9.]+ } $output]
} -result {27 27}

test model-predict-option {tafso predict with an unknown option or one without its value fails} -body {
    list [catch {exec [info nameofexecutable] [file join $test_root bin tafso] predict -process ss} message] \
        [string match "*unknown option '-process'*" $message] \
        [catch {exec [info nameofexecutable] [file join $test_root bin tafso] predict -temp} message] \
        [string match "*option '-temp' has no value*" $message]
} -result {1 1 1 1}

test model-predict-unknown-corner {tafso predict at a corner the tables lack fails} -body {
    list [catch {exec [info nameofexecutable] [file join $test_root bin tafso] predict -corner nokit} message] \
        [string match "*unknown corner nokit*" $message]
} -result {1 1}

# A CROSSING OF SUPPLY AND TEMPERATURE
# The model rows hold at every crossing of supply and temperature with each
# corner's process. ss at 1.95 V and -40 C is none of the three sign-off
# corners, and the bench runs there on the committed schematic netlists, with
# the sign-off's ngspice settings in the start-up file of HOME.
proc crossing_bench {kind cell corner vdd temp {process ""}} {
    set folder [file join $::test_root build tests model_crossing_$kind]
    file delete -force $folder
    file mkdir $folder
    set site [dict get [::tafso::gmid::corners] $corner]
    lassign [::tafso::gmid::models $site] models
    set handle [open [file join $folder header.spice] w]
    puts $handle [join [list "* $corner temp=$temp vdd=$vdd" {*}$models ".temp $temp" ".param vdd=$vdd"] \n]
    close $handle
    ::tafso::jobs::spiceinit $folder
    set saved [array get ::env SIGNOFF_*]
    set home [array get ::env HOME]
    if {$process eq ""} {
        set process [dict get $site process]
    }
    array set ::env [list SIGNOFF_CORNER $corner SIGNOFF_PROCESS $process SIGNOFF_VDD $vdd \
        SIGNOFF_TEMP $temp SIGNOFF_SEED 1 SIGNOFF_DIR $folder SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $::test_root cells $cell.spice] HOME $folder]
    try {
        set here [pwd]
        cd $::test_root
        set output [exec [info nameofexecutable] [file join $::test_root benches model.tcl] $kind]
    } finally {
        cd $here
        foreach name [array names ::env SIGNOFF_*] {
            unset ::env($name)
        }
        array set ::env $saved
        unset ::env(HOME)
        array set ::env $home
    }
    return $output
}

test model-predict-crossing {tafso predict gives both figures at ss, 1.95 V, -40 C} -body {
    set output [exec [info nameofexecutable] [file join $test_root bin tafso] predict -corner ss -vdd 1.95 -temp -40]
    list [regexp -all -line {^ss 1.95 -40 gm_unit gm_uav=[0-9.]+ } $output] \
        [regexp -all -line {^ss 1.95 -40 ota gbw_mhz=[0-9.]+ } $output]
} -result {1 1}

test model-bench-crossing-gm {the Gm bench at ss, 1.95 V, -40 C predicts there and agrees within 15 %} -body {
    set output [crossing_bench gm gm_unit ss 1.95 -40]
    set predicted [::tafso::modelbench::figure $output gm_predicted_uav]
    set expected [expr {1e6 * [dict get [::tafso::predict::gm_unit {ss 1.95 -40}] gm]}]
    list [expr {abs($predicted / $expected - 1) < 1e-5}] [expr {[::tafso::modelbench::figure $output error_pct] <= 15}]
} -result {1 1}

test model-bench-crossing-gbw {the GBW bench at ss, 1.95 V, -40 C predicts there and agrees within 15 %} -body {
    set output [crossing_bench gbw ota ss 1.95 -40]
    set predicted [::tafso::modelbench::figure $output gbw_predicted_mhz]
    set expected [expr {1e-6 * [dict get [::tafso::predict::ota_gbw {ss 1.95 -40}] gbw]}]
    list [expr {abs($predicted / $expected - 1) < 1e-5}] [expr {[::tafso::modelbench::figure $output error_pct] <= 15}]
} -result {1 1}

test model-bench-process {a bench whose corner and process disagree fails} -body {
    list [catch {crossing_bench gm gm_unit ss 1.95 -40 ff} message] \
        [string match "*corner ss has process ss in the tables, not ff*" $message]
} -result {1 1}

# SECOND CALCULATION
# numpy interpolates the same table entries on its own and forms gm = (gm/ID) x ID
# with the shift sink's divider 1 / (1 + R gds), and GBW = gm / (2 pi C) with C
# summed from its stated parts.
test model-checker {numpy agrees with tafso predict on the unit Gm and the OTA GBW at tt} -body {
    set unit [::tafso::predict::gm_unit tt]
    set ota [::tafso::predict::ota_gbw tt]
    set sizes [::tafso::sizes::load]
    set core [dict get $sizes gm_unit core]
    set vsd [expr {[dict get [::tafso::gmid::corners] tt vdd] - [::tafso::predict::value [::tafso::predict::bias] gm_unit core_drain_v]}]
    set checker [file join $test_root tests checker model_check.py]
    set table [::tafso::gmid::path [dict get $core model]_w[string map {. p} [dict get $core w]] tt_27c]
    set sink [dict get $sizes gm_unit shift_sink]
    set status [catch {exec python3 $checker $table [dict get $core l] $vsd [dict get $unit vsg] \
        [expr {[dict get $core w] * [dict get $core nf]}] [::tafso::gmid::path nfet_01v8_w2 tt_27c] [dict get $sink l] \
        [dict get $unit gate_v] [expr {[dict get $unit shift_current] / ([dict get $sink w] * [dict get $sink nf])}] \
        [dict get $unit shift_current] [dict get $unit resistance] [dict get $unit gm] \
        [dict get $ota gm] [dict get $ota capacitance] [dict get $ota gbw]} output]
    puts $output
    set status
} -result 0

# The same at ss, 1.95 V, -40 C, with the tables named and the core's VSD and
# the MIM factor of the high capacitors written out
test model-checker-crossing {numpy agrees with tafso predict at ss, 1.95 V, -40 C} -body {
    set unit [::tafso::predict::gm_unit {ss 1.95 -40}]
    set ota [::tafso::predict::ota_gbw {ss 1.95 -40}]
    set sizes [::tafso::sizes::load]
    set core [dict get $sizes gm_unit core]
    set sink [dict get $sizes gm_unit shift_sink]
    set checker [file join $test_root tests checker model_check.py]
    set status [catch {exec python3 $checker [file join $test_root gmid pfet_01v8_lvt_w2p7_ss_m40c.tbl] \
        [dict get $core l] 1.35 [dict get $unit vsg] \
        [expr {[dict get $core w] * [dict get $core nf]}] [file join $test_root gmid nfet_01v8_w2_ss_m40c.tbl] [dict get $sink l] \
        [dict get $unit gate_v] [expr {[dict get $unit shift_current] / ([dict get $sink w] * [dict get $sink nf])}] \
        [dict get $unit shift_current] [dict get $unit resistance] [dict get $unit gm] \
        [dict get $ota gm] [dict get $ota capacitance] [dict get $ota gbw] 1.1282} output]
    puts $output
    set status
} -result 0

test model-checker-arguments {the checker with an argument missing fails} -body {
    catch {exec python3 [file join $test_root tests checker model_check.py] 1 2 3}
} -result 1

cleanupTests
