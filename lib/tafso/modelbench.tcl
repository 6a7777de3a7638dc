namespace eval ::tafso::modelbench {
    # The OTA's gain-bandwidth is read as |A| f at this frequency, far above the
    # dominant pole and below the non-dominant ones.
    variable gbw_frequency 10e6
}

proc ::tafso::modelbench::error_pct {predicted measured} {
    foreach {name value} [list predicted $predicted measured $measured] {
        if {![string is double -strict $value] || !($value > 0 && $value < 1e300)} {
            error "$name value is not a positive finite number: $value"
        }
    }
    expr {100.0 * abs($predicted - $measured) / $measured}
}

# The value of largest magnitude, with its sign
proc ::tafso::modelbench::worst_magnitude {values} {
    if {![llength $values]} {
        error "no values"
    }
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# The value printed once as 'NAME = number' in ngspice's output
proc ::tafso::modelbench::figure {text name} {
    set values [regexp -all -inline -line -nocase "^\\s*[string tolower $name]\\s*=\\s*(\\S+)" $text]
    if {![llength $values]} {
        error "ngspice printed no $name"
    }
    if {[llength $values] > 2} {
        error "ngspice printed $name [expr {[llength $values] / 2}] times"
    }
    set value [lindex $values 1]
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "ngspice printed $name as '$value', not a number"
    }
    return $value
}

proc ::tafso::modelbench::environment {} {
    set found [dict create]
    foreach name {CORNER DIR HEADER NETLIST PROCESS TEMP VDD} {
        if {![info exists ::env(SIGNOFF_$name)] || $::env(SIGNOFF_$name) eq ""} {
            error "SIGNOFF_$name is not set; run this bench through signoff"
        }
        dict set found [string tolower $name] $::env(SIGNOFF_$name)
    }
    foreach name {header netlist} {
        if {![file readable [dict get $found $name]]} {
            error "cannot read the $name file [dict get $found $name]"
        }
    }
    return $found
}

# Lines that void a run, as in any batch deck of the project
proc ::tafso::modelbench::errors {text} {
    regexp -all -inline -line -nocase {^.*(?:\yerror\y|simulation\(s\) aborted|timestep too small|singular matrix|no such vector|undefined).*$} $text
}

proc ::tafso::modelbench::simulate {folder deck} {
    file mkdir $folder
    set path [file join $folder deck.sp]
    set handle [open $path w]
    puts -nonewline $handle $deck
    close $handle
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} text]
    cd $here
    set handle [open [file join $folder deck.log] w]
    puts -nonewline $handle $text
    close $handle
    if {[llength [set found [errors $text]]]} {
        error "ngspice failed: [lindex $found 0]"
    }
    if {$status} {
        error "ngspice exited abnormally; see [file join $folder deck.log]"
    }
    return $text
}

# UNIT TRANSCONDUCTOR
# Outputs held at their common mode; the difference of the two output currents
# per volt of differential input at 1 kHz.
proc ::tafso::modelbench::gm_deck {header netlist bias} {
    set ratio_in [::tafso::predict::value $bias gm_unit input_cm_ratio]
    set ratio_out [::tafso::predict::value $bias gm_unit output_cm_ratio]
    set ib [::tafso::predict::value $bias gm_unit ib]
    set it [::tafso::predict::value $bias gm_unit it]
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @IN@ $ratio_in @OUT@ $ratio_out @IB@ $ib @IT@ $it] {Unit transconductance at the operating point
.include "@HEADER@"
.include "@NETLIST@"
.param input_cm={@IN@*vdd} output_cm={@OUT@*vdd}

vsupply vdd 0 {vdd}
xdut inp inn outp outn ib it vdd 0 gm_unit
iib vdd ib @IB@
iit vdd it @IT@
vinp inp 0 dc {input_cm} ac 0.5
vinn inn 0 dc {input_cm} ac 0.5 180
voutp outp 0 {output_cm}
voutn outn 0 {output_cm}

.control
set noaskquit
op
let supply_current = -i(vsupply)
print supply_current
ac lin 1 1k 1k
let gm_measured = real(i(voutp) - i(voutn))
print gm_measured
.endc
.end
}]
}

# FRONT-END OTA
# Open loop with the real load, closed for DC through inductors and an ideal
# level shift (bench elements) that holds the inputs at their common mode.
proc ::tafso::modelbench::gbw_deck {header netlist bias} {
    variable gbw_frequency
    set values [list @HEADER@ $header @NETLIST@ $netlist @FREQUENCY@ $gbw_frequency]
    foreach name {ibn ibp input_cm_v load_f} {
        lappend values @[string toupper $name]@ [::tafso::predict::value $bias ota $name]
    }
    return [string map $values {Front-end OTA gain-bandwidth with its real load
.include "@HEADER@"
.include "@NETLIST@"
.param input_cm=@INPUT_CM_V@ load=@LOAD_F@

vsupply vdd 0 {vdd}
xdut inp inn outp outn ibn ibp vdd 0 ota
iibn vdd ibn @IBN@
iibp ibp 0 @IBP@
cloadp outp 0 {load}
cloadn outn 0 {load}

bshiftp shiftp outn v = input_cm - 0.5*(v(outp) + v(outn))
bshiftn shiftn outp v = input_cm - 0.5*(v(outp) + v(outn))
lfeedbackp shiftp inp 1g
lfeedbackn shiftn inn 1g
cdrivep drivep inp 1
cdriven driven inn 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

.control
set noaskquit
op
let input_cm_v = 0.5*(v(inp) + v(inn))
print input_cm_v
ac lin 1 @FREQUENCY@ @FREQUENCY@
let gbw_measured = abs((v(outp) - v(outn))/(v(drivep) - v(driven))) * @FREQUENCY@
print gbw_measured
.endc
.end
}]
}

# Prediction, measurement and error as 'name = number' lines
proc ::tafso::modelbench::report {kind predicted measured unit scale} {
    set error [error_pct $predicted $measured]
    return [format "%s_predicted_%s = %.6g\n%s_measured_%s = %.6g\nerror_pct = %.4f" \
        $kind $unit [expr {$predicted * $scale}] $kind $unit [expr {$measured * $scale}] $error]
}

# One run of a model bench: predict, simulate, and the lines to print
proc ::tafso::modelbench::bench {kind} {
    switch -- $kind {
        gm {
            set figures {gm_measured supply_current}
            set prediction {::tafso::predict::gm_unit gm}
            set scale {uav 1e6}
        }
        gbw {
            set figures {gbw_measured input_cm_v}
            set prediction {::tafso::predict::ota_gbw gbw}
            set scale {mhz 1e-6}
        }
        default {
            error "no model bench '$kind' (gm or gbw)"
        }
    }
    set place [environment]
    set point [::tafso::predict::point [list [dict get $place corner] [dict get $place vdd] [dict get $place temp]]]
    if {[dict get $point process] ne [dict get $place process]} {
        error "corner [dict get $place corner] has process [dict get $point process] in the tables, not [dict get $place process]"
    }
    lassign $prediction command figure
    set predicted [dict get [$command [dict get $point name]] $figure]
    set deck [${kind}_deck [dict get $place header] [dict get $place netlist] [::tafso::predict::bias]]
    set text [simulate [file join [dict get $place dir] $kind] $deck]
    set measured [figure $text [lindex $figures 0]]
    set extra [figure $text [lindex $figures 1]]
    set lines [report $kind $predicted $measured {*}$scale]
    if {$kind eq "gm"} {
        append lines [format "\nsupply_ua = %.4g" [expr {$extra * 1e6}]]
    } else {
        append lines [format "\nvcm_in_v = %.4g" $extra]
    }
    return $lines
}
