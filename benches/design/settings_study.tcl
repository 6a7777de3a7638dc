#!/usr/bin/env tclsh
# Usage: tclsh benches/design/settings_study.tcl ?-jobs N? ?-out DIR? ?-only PATTERNS? ?-closed 0|1? ?-cells 0|1? ?-netlists DIR?
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require tafso

set root $::tafso::root
set options [dict create -jobs 4 -out [file join $root build design settings_study] -only * -closed 1 -cells 1 -netlists [file join $root build extracted] \
    -codes [file join $root tests cases behavioural_codes.dat] \
    -states [file join $root tests cases behavioural_states.dat]]

proc fail {message} {
    puts stderr "settings_study: $message"
    exit 1
}

if {[llength $argv] % 2} {
    fail "options come in pairs"
}
foreach {option value} $argv {
    if {![dict exists $options $option]} {
        fail "unknown option $option (options: [join [dict keys $options] {, }])"
    }
    dict set options $option $value
}

# RECORD AND FILTER
set filter [file join $root benches design loop_filter.inc]
set text [::tafso::settings::slurp $filter]
foreach name {ts lsb} {
    if {![regexp -line "^\\.param $name=(\\S+)\$" $text -> value] || ![string is double -strict $value]} {
        fail "$filter gives no number for $name"
    }
    set $name $value
}
if {abs($ts - $::tafso::settings::period) > 1e-18} {
    fail "the filter's period $ts s is not the settings' $::tafso::settings::period s"
}
if {[catch {::tafso::sndr::codes [dict get $options -codes]} codes]} {
    fail $codes
}
set periods [llength $codes]
if {[catch {::tafso::settings::samples [dict get $options -states] $periods} exact]} {
    fail $exact
}
set amplitude [expr {3.5 * pow(10, -3 / 20.0) * $lsb}]
set frequency [expr {7 / 1024.0 / $ts}]

# SETTINGS
set settings [dict create]
foreach setting [concat [list [::tafso::settings::reference]] [::tafso::settings::grid]] {
    set name [::tafso::settings::name $setting]
    foreach pattern [dict get $options -only] {
        if {[string match $pattern $name]} {
            dict set settings $name $setting
        }
    }
}
if {![dict size $settings]} {
    fail "no setting matches [dict get $options -only]"
}
set reference [::tafso::settings::name [::tafso::settings::reference]]

# DECKS
proc template {name} {
    ::tafso::settings::slurp [file join $::root benches design $name]
}

proc write_deck {folder text} {
    file delete -force $folder
    file mkdir $folder
    ::tafso::settings::spit [file join $folder deck.sp] $text
    ::tafso::settings::spit [file join $folder .spiceinit] $::tafso::gmid::spiceinit
}

set pwl {}
foreach point [::tafso::settings::pwl $codes 4] {
    lappend pwl [format "+ %.12e %g" {*}$point]
}
set out [file normalize [dict get $options -out]]
set folders {}
dict for {name setting} $settings {
    set common [list @FILTER@ $filter @OPTIONS@ [::tafso::settings::options $setting] \
        @AMPLITUDE@ [format %.12g $amplitude] @FREQUENCY@ [format %.12g $frequency]]
    set folder [file join $out open $name]
    write_deck $folder [string map [concat $common [list @PWL@ [join $pwl \n] \
        @TRAN@ [::tafso::settings::tran $setting [expr {$periods * $ts}] $ts]]] [template loop_open.sp]]
    lappend folders $folder
    if {[dict get $options -closed]} {
        set folder [file join $out closed $name]
        write_deck $folder [string map [concat $common [list \
            @TRAN@ [::tafso::settings::tran $setting [expr {$periods * $ts}] $ts $ts]]] [template loop_behavioural.sp]]
        lappend folders $folder
    }
}

# Operating points of the extracted cells. Step cap and trtol do not enter an
# operating point, so one run per solver and bypass, at the first setting of
# each pair that the selection holds.
set cells [dict create]
if {[dict get $options -cells]} {
    set extracted [file normalize [dict get $options -netlists]]
    foreach cell {ota gm_unit comparator} {
        if {![file readable [file join $extracted $cell.spice]]} {
            fail "no [file join $extracted $cell.spice] (run signoff extract signoff/modulator.toml $cell)"
        }
    }
    lassign [::tafso::gmid::models [dict get [::tafso::gmid::corners] tt]] models
    dict for {name setting} $settings {
        set pair [dict get $setting solver]_bypass[dict get $setting bypass]
        if {[dict exists $cells $pair]} {
            continue
        }
        dict set cells $pair $name
        set folder [file join $out cells $pair]
        write_deck $folder [string map [list @MODELS@ "[join $models \n]\n.temp 27\n.param vdd=1.8" \
            @OPTIONS@ [::tafso::settings::options $setting] \
            @OTA@ [file join $extracted ota.spice] @GM_UNIT@ [file join $extracted gm_unit.spice] \
            @COMPARATOR@ [file join $extracted comparator.spice]] [template op_cells.sp]]
        lappend folders $folder
    }
}

# RUNS
puts "[llength $folders] runs in $out, [dict get $options -jobs] at a time"
set status [::tafso::jobs::run $folders [dict get $options -jobs]]

# FIGURES
proc cost {folder setting periods} {
    set log [::tafso::jobs::log $folder]
    if {[dict get $::status $folder]} {
        error "ngspice exited with an error"
    }
    ::tafso::settings::op_check $log $setting
    ::tafso::budget::parse $log $periods {}
}

set results [dict create]
dict for {name setting} $settings {
    set folder [file join $out open $name]
    if {[catch {cost $folder $setting $periods} figures]} {
        dict set results $name open [dict create failure $figures]
    } elseif {[catch {::tafso::settings::samples [file join $folder states.dat] $periods} samples]} {
        dict set results $name open [dict create failure $samples]
    } else {
        dict set figures samples $samples
        dict set figures exact [::tafso::settings::compare $samples $exact $lsb]
        dict set results $name open $figures
    }
    if {![dict get $options -closed]} {
        continue
    }
    set folder [file join $out closed $name]
    if {[catch {cost $folder $setting $periods} figures]} {
        dict set results $name closed [dict create failure $figures]
        continue
    }
    if {[catch {exec [info nameofexecutable] [file join $root benches sndr_post.tcl] [file join $folder codes.dat]} post]} {
        dict set figures sndr "failed: $post"
    } elseif {[regexp -line {^sndr_db = (\S+)$} $post -> sndr]} {
        dict set figures sndr $sndr
    }
    dict set results $name closed $figures
}

# Each setting against the reference run as well, for error that the open
# filter accumulates against the exact loop whatever the setting
if {[dict exists $results $reference open samples]} {
    set base [dict get $results $reference open samples]
    dict for {name result} $results {
        if {[dict exists $result open samples]} {
            dict set results $name open tightest [::tafso::settings::compare [dict get $result open samples] $base $lsb]
        }
    }
}

# The operating points against the one without KLU and bypass
set points [dict create]
dict for {pair name} $cells {
    set folder [file join $out cells $pair]
    if {[catch {
        if {[dict get $status $folder]} {
            error "ngspice exited with an error"
        }
        ::tafso::settings::op_values [file join $folder op.txt]
    } values]} {
        dict set points $pair failure $values
    } else {
        dict set points $pair values $values
    }
}
if {[dict exists $points sparse_bypass0 values]} {
    set base [dict get $points sparse_bypass0 values]
    dict for {pair point} $points {
        if {[dict exists $point values]} {
            dict set points $pair difference [::tafso::settings::op_difference [dict get $point values] $base]
        }
    }
}

# TABLE
set bound 0.01      ;# LSB rms
set op_bound 1e-3   ;# V
set lines [list "# open loop against the exact loop and the reference run ($reference), y in % of an LSB over $periods samples" \
    [format "%-32s %8s %8s %8s %8s %8s %8s %8s %9s %8s %8s %9s %s" setting points/T iter/T cpu_ms/T \
        rms_exact worst rms_ref worst_ref closed_pts closed_it cpu_ms sndr_db verdict]]
dict for {name result} $results {
    set open [dict get $result open]
    set row [list $name]
    if {[dict exists $open failure]} {
        lappend row - - - - - - -
        set failures "open: [dict get $open failure]"
    } else {
        lappend row [format %.1f [dict get $open timepoints_per_period]] \
            [format %.1f [expr {[dict get $open iterations] / double($periods)}]] \
            [format %.3f [expr {1000 * [dict get $open cpu_s_per_period]}]] \
            [format %.3f [expr {100 * [dict get $open exact rms]}]] \
            [format %.3f [expr {100 * [dict get $open exact worst]}]]
        if {[dict exists $open tightest]} {
            lappend row [format %.4f [expr {100 * [dict get $open tightest rms]}]] \
                [format %.4f [expr {100 * [dict get $open tightest worst]}]]
        } else {
            lappend row - -
        }
        set failures ""
    }
    if {![dict exists $result closed]} {
        lappend row - - - -
    } elseif {[dict exists $result closed failure]} {
        lappend row - - - -
        append failures " closed: [dict get $result closed failure]"
    } else {
        set closed [dict get $result closed]
        lappend row [format %.1f [dict get $closed timepoints_per_period]] \
            [format %.1f [expr {[dict get $closed iterations] / double($periods)}]] \
            [format %.3f [expr {1000 * [dict get $closed cpu_s_per_period]}]] \
            [expr {[dict exists $closed sndr] ? [dict get $closed sndr] : "-"}]
    }
    # VERDICT
    # The open filter within 1 % of an LSB rms of the exact loop and of the
    # reference run, converged operating points, and the cells' operating
    # point within 1 mV of the one without KLU and bypass.
    set setting [dict get $settings $name]
    set pair [dict get $setting solver]_bypass[dict get $setting bypass]
    if {![dict exists $open failure]} {
        foreach key {exact tightest} {
            if {[dict exists $open $key] && ![::tafso::settings::within [dict get $open $key] $bound]} {
                append failures " open: [format %.3f [expr {100 * [dict get $open $key rms]}]] % of an LSB rms against the $key run"
            }
        }
    }
    if {[dict exists $points $pair difference] && [dict get $points $pair difference worst] > $op_bound} {
        append failures " operating point: [format %.3g [dict get $points $pair difference worst]] V at [dict get $points $pair difference node]"
    } elseif {[dict exists $points $pair failure]} {
        append failures " operating point: [dict get $points $pair failure]"
    }
    set verdict [expr {[string trim $failures] eq "" ? "pass" : "FAIL[string trimright $failures]"}]
    lappend lines [format "%-32s %8s %8s %8s %8s %8s %8s %8s %9s %8s %8s %9s %s" {*}$row $verdict]
}
if {[dict size $points]} {
    lappend lines "" "# operating points of the extracted ota, gm_unit and comparator against sparse without bypass"
    lappend lines [format "%-16s %12s  %s" solver_bypass worst_v node]
    dict for {pair point} $points {
        if {[dict exists $point difference]} {
            lappend lines [format "%-16s %12.3e  %s" $pair [dict get $point difference worst] [dict get $point difference node]]
        } elseif {[dict exists $point failure]} {
            lappend lines [format "%-16s %12s  %s" $pair - [dict get $point failure]]
        } else {
            lappend lines [format "%-16s %12s  %s" $pair - "no reference without KLU and bypass"]
        }
    }
}
::tafso::settings::spit [file join $out summary.txt] "[join $lines \n]\n"
puts [join $lines \n]
