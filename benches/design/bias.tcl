#!/usr/bin/env tclsh

set root [file normalize [file join [file dirname [info script]] .. ..]]
lappend auto_path [file join $root lib]
package require tafso

set corners $::tafso::jobs::corners
set decks {
    wake benches/bias_wake.sp
    temperature benches/bias_wake.sp
    startup benches/design/bias_startup.sp
    gm benches/design/bias_gm.sp
    sleep benches/bias_wake.sp
    noise benches/design/bias_noise.sp
}

# Initial states of the start-up runs: pfet gate lines, nfet gate lines, k
set states {
    zero    {p 0 n 0 k 0}
    rails   {p vdd n 0 k vdd}
    reverse {p 0 n vdd k 0}
    half    {p 1.35 n 0.7 k vdd}
}
set pfet_lines {vpg v3 vz vpb x}
set nfet_lines {vng nz dn nt}

proc fail {message} {
    puts stderr "bias.tcl: $message"
    exit 1
}

interp alias {} slurp {} ::tafso::settings::slurp
interp alias {} spit {} ::tafso::settings::spit


# OPTIONS
set arguments [lassign $argv kind]
if {![dict exists $decks $kind]} {
    fail "usage: tclsh benches/design/bias.tcl [join [dict keys $decks] |] ?-corner tt|ss|ff|all? ?-netlist FILE? ?-unit FILE? ?-out DIR? ?-jobs N?"
}
set defaults [dict create -corner all -jobs 4 -netlist [file join $root cells bias.spice] \
    -unit [file join $root cells gm_unit.spice] -out [file join $root build design bias]]
if {[catch {::tafso::jobs::options $defaults $arguments} options]} {
    fail $options
}
if {![info exists ::env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
if {[catch {::tafso::jobs::chosen [dict get $options -corner]} chosen]} {
    fail $chosen
}
foreach key {-netlist -unit} {
    if {![file readable [dict get $options $key]]} {
        fail "no netlist [dict get $options $key]"
    }
}

# RUNS
# Each run is one folder with deck.sp: corner, temperature and for start-up the state.
set runs [dict create]
foreach corner $chosen {
    set setting [dict get $corners $corner]
    set temperatures [dict get $setting temp]
    if {$kind eq "temperature"} {
        set temperatures {-40 27 85}
    }
    if {$kind eq "sleep"} {
        set temperatures {-40 27 85}
    }
    foreach temperature $temperatures {
        if {$kind eq "startup"} {
            foreach state [dict keys $states] {
                dict set runs ${corner}_${temperature}_$state [list $corner $temperature $state]
            }
        } else {
            dict set runs ${corner}_$temperature [list $corner $temperature ""]
        }
    }
}

set template [slurp [file join $root [dict get $decks $kind]]]
set folders {}
dict for {name run} $runs {
    lassign $run corner temperature state
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]
    set lines [split $template \n]
    set body [lrange $lines 1 end]
    set text [join [list [lindex $lines 0] [::tafso::jobs::header $setting] ".temp $temperature" ".param vdd=$vdd" \
        ".include [file normalize [dict get $options -netlist]]" \
        ".include [file normalize [dict get $options -unit]]" {*}$body] \n]
    if {$kind eq "sleep"} {
        if {![regsub {(?n)^venable en 0 .*$} $text "venable en 0 0" text]} {
            fail "no enable source in [dict get $decks $kind]"
        }
        set report [join {
            "let supply_ua = -i(vsupply) * 1e6"
            "let reference_na = i(vdac) * 1e9"
            "let dac_p_na = i(vdacp) * 1e9"
            "print supply_ua reference_na dac_p_na"
        } \n]
        regsub {(?s)\.control.*\.endc} $text ".control\nop\n$report\n.endc" text
    }
    if {$state ne ""} {
        set conditions {}
        foreach {lines value} [list $pfet_lines [dict get $states $state p] $nfet_lines [dict get $states $state n] \
                k [dict get $states $state k]] {
            if {$value eq "vdd"} {
                set value $vdd
            }
            foreach net $lines {
                lappend conditions "v(xbias.$net)=$value"
            }
        }
        regsub {(?n)^\* INITIAL STATE$} $text "* INITIAL STATE\n.ic [join $conditions]" text
    }
    set folder [file join [dict get $options -out] $kind $name]
    file mkdir $folder
    spit [file join $folder deck.sp] $text
    ::tafso::jobs::spiceinit $folder
    lappend folders $folder
}
set status [::tafso::jobs::run $folders [dict get $options -jobs]]

# REPORT
set failed 0
foreach folder $folders {
    set log [::tafso::jobs::log $folder]
    set figures [dict create]
    set problem ""
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set figures $name $value
        }
        if {[regexp {^Error|failed} $line] && $problem eq ""} {
            set problem [string trim $line]
        }
    }
    if {$kind eq "noise" && $problem eq ""} {
        if {[catch {::tafso::noise::figures [::tafso::noise::spectrum [file join $folder noise_spectrum.txt]] [dict get $figures reference_ua]} found]} {
            set problem $found
        } else {
            set figures [dict merge $figures $found]
        }
    }
    if {[dict get $status $folder] != 0} {
        set problem "ngspice exited with an error"
    }
    if {![dict size $figures]} {
        set problem "no figures printed"
    }
    set line "$kind [file tail $folder]"
    dict for {name value} $figures {
        if {![string match t_* $name] && $name ni {reference dac_p shift ota_n ota_p gm_bias supply_mean matched_current at_ready half}} {
            append line " $name=[format %.4g $value]"
        }
    }
    if {$problem ne ""} {
        append line " FAILED: $problem"
        incr failed
    }
    puts $line
}
if {$failed} {
    fail "$failed of [llength $folders] runs failed"
}
