#!/usr/bin/env tclsh

lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
package require tafso

namespace eval ::leakage {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable off_vgs 0.1
    variable transistor {^sky130_fd_pr__\w*[np]fet\w*$}
}

# A finite number. Tcl reads nan and inf as doubles, and abs fails on nan.
proc ::leakage::number {text} {
    return [expr {[string is double -strict $text] && ![catch {expr {abs($text) < 1e300}} finite] && $finite}]
}

interp alias {} ::leakage::slurp {} ::tafso::settings::slurp
interp alias {} ::leakage::spit {} ::tafso::settings::spit

# NETLIST

# Lines with comments dropped and continuations joined
proc ::leakage::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "continuation without a card: $line"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        lappend cards $line
    }
    return $cards
}

# Every subcircuit of the text as name and its cards
proc ::leakage::subcircuits {text} {
    set found [dict create]
    set name ""
    foreach card [cards $text] {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt"} {
            if {$name ne ""} {
                error "subcircuit [lindex $words 1] starts inside $name"
            }
            set name [string tolower [lindex $words 1]]
            dict set found $name {}
        } elseif {$keyword eq ".ends"} {
            set name ""
        } elseif {$name ne ""} {
            dict lappend found $name $card
        }
    }
    if {$name ne ""} {
        error "subcircuit $name has no .ends"
    }
    return $found
}

# Kit transistors of the cell, through its own subcircuits, each as a dict of
# instance (path as written), vector (ngspice's device name below the cell
# instance), model, count (m), w and l. The kit's inner device is named
# after its subcircuit, as in msky130_fd_pr__nfet_01v8.
proc ::leakage::devices {text cell} {
    set circuits [subcircuits $text]
    set cell [string tolower $cell]
    if {![dict exists $circuits $cell]} {
        error "the netlist has no subcircuit $cell"
    }
    set devices [walk $circuits $cell "" {}]
    if {![llength $devices]} {
        error "subcircuit $cell has no transistor"
    }
    return $devices
}

proc ::leakage::walk {circuits cell prefix stack} {
    variable transistor
    if {$cell in $stack} {
        error "subcircuit $cell instantiates itself"
    }
    set devices {}
    foreach card [dict get $circuits $cell] {
        if {![string match -nocase x* $card]} {
            continue
        }
        set positional {}
        set parameters [dict create]
        foreach word [regexp -all -inline {\S+} $card] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend positional $word
            }
        }
        set instance [lindex $positional 0]
        set model [string tolower [lindex $positional end]]
        set path [string tolower $prefix$instance]
        set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
        if {![string is integer -strict $count] || $count < 1} {
            error "$prefix$instance has a bad m: $count"
        }
        if {[dict exists $circuits $model]} {
            if {$count != 1} {
                error "$prefix$instance has m=$count on a subcircuit of the netlist, which is not counted"
            }
            lappend devices {*}[walk $circuits $model $path. [linsert $stack end $cell]]
            continue
        }
        if {![regexp $transistor $model]} {
            continue
        }
        set device [dict create instance $prefix$instance vector $path.m$model model $model count $count]
        foreach key {w l} {
            if {![dict exists $parameters $key]} {
                error "$prefix$instance has no $key"
            }
            set value [dict get $parameters $key]
            if {![number $value] || $value <= 0} {
                error "$prefix$instance has a bad $key: $value"
            }
            dict set device $key [format %g $value]
        }
        lappend devices $device
    }
    return $devices
}

# NGSPICE OUTPUT

# The operating point must be ngspice's DC solution. The fallback to a
# transient operating point is refused as well, because it settles a
# bistable cell by its ramp rather than by its bias.
proc ::leakage::op_check {log} {
    foreach {pattern meaning} {
        {Transient op started} {the DC operating point fell back to a transient operating point}
        {stepping failed} {gmin or source stepping failed}
        {singular matrix} {the matrix was singular}
        {operating point could not} {the operating point failed}
        {simulation\(s\) aborted} {the operating point was aborted}
    } {
        if {[regexp -nocase $pattern $log]} {
            error $meaning
        }
    }
    return ok
}

# Values of ngspice's 'print' as a dict of lowercase name and value
proc ::leakage::values {log} {
    set values [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        if {![regexp {^(@\S+|i\(\S+\)) = (.*)$} [string trim $line] -> name value]} {
            continue
        }
        if {![number $value]} {
            error "line $number has no number: $line"
        }
        dict set values [string tolower $name] $value
    }
    if {![dict size $values]} {
        error "ngspice printed no values"
    }
    return $values
}

# Each device with its id, vgs and vds from the printed values, where
# instance is the cell instance of the deck (xdut)
proc ::leakage::readings {devices values instance} {
    set read {}
    foreach device $devices {
        set base "@m.[string tolower $instance].[dict get $device vector]"
        foreach key {id vgs vds} {
            if {![dict exists $values "$base\[$key\]"]} {
                error "no $key for [dict get $device instance] ($base\[$key\])"
            }
            dict set device $key [dict get $values "$base\[$key\]"]
        }
        lappend read $device
    }
    return $read
}

proc ::leakage::supply_current {values supplies} {
    set total 0.0
    foreach supply $supplies {
        set name "i([string tolower $supply])"
        if {![dict exists $values $name]} {
            error "no current for supply $supply"
        }
        set total [expr {$total - [dict get $values $name]}]
    }
    return $total
}

# TALLY

# ngspice gives vgs and vds against the source as written, signed so that
# positive turns either type on. Magic writes drain and source in either order,
# so where vds is negative the written drain is the source and vgs is taken
# from it instead.
proc ::leakage::source_vgs {device} {
    set vgs [dict get $device vgs]
    set vds [dict get $device vds]
    return [expr {$vds < 0 ? $vgs - $vds : $vgs}]
}

proc ::leakage::off {device} {
    variable off_vgs
    return [expr {abs([source_vgs $device]) < $off_vgs}]
}

proc ::leakage::tally {devices} {
    set groups [dict create]
    foreach device $devices {
        set key [list [dict get $device model] [dict get $device w] [dict get $device l]]
        if {![dict exists $groups $key]} {
            dict set groups $key {devices 0 off 0 leakage 0.0}
        }
        set group [dict get $groups $key]
        dict incr group devices [dict get $device count]
        if {[off $device]} {
            dict incr group off [dict get $device count]
            dict set group leakage [expr {[dict get $group leakage] + abs([dict get $device id])}]
        }
        dict set groups $key $group
    }
    set sorted [dict create]
    foreach key [lsort -command compare_keys [dict keys $groups]] {
        dict set sorted $key [dict get $groups $key]
    }
    return $sorted
}

# Model by name, then w and l by value
proc ::leakage::compare_keys {first second} {
    set order [string compare [lindex $first 0] [lindex $second 0]]
    foreach index {1 2} {
        if {$order == 0} {
            set a [lindex $first $index]
            set b [lindex $second $index]
            set order [expr {$a < $b ? -1 : $a > $b ? 1 : 0}]
        }
    }
    return $order
}

proc ::leakage::table {groups} {
    set rows [list {model {w (um)} {l (um)} devices off {off leakage (pA)}}]
    set totals {devices 0 off 0 leakage 0.0}
    dict for {key group} $groups {
        set leakage [format %.2f [expr {[dict get $group leakage]*1e12}]]
        lappend rows [list {*}$key [dict get $group devices] [dict get $group off] $leakage]
        dict incr totals devices [dict get $group devices]
        dict incr totals off [dict get $group off]
        dict set totals leakage [expr {[dict get $totals leakage] + [dict get $group leakage]}]
    }
    lappend rows [list total "" "" [dict get $totals devices] [dict get $totals off] \
        [format %.2f [expr {[dict get $totals leakage]*1e12}]]]

    set widths [lrepeat [llength [lindex $rows 0]] 0]
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rules {}
    foreach width $widths {
        lappend rules [string repeat - $width]
    }
    set rows [linsert $rows 1 $rules]
    set lines {}
    foreach row $rows {
        set cells {}
        foreach cell $row width $widths {
            lappend cells [format %-*s $width $cell]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# DECK

# The template with the cell netlist in place of its own include (unless it
# defines the cell itself) and a control block that prints every device's
# vectors and the supply currents
proc ::leakage::deck {template cell netlist instance devices supplies} {
    set pattern "(?n)^\\.include \\S*[string tolower $cell]\\.spice$"
    set replacement ".include [string map {\\ \\\\ & \\&} $netlist]"
    set includes [regsub -all -nocase $pattern $template $replacement text]
    set own [regexp -nocase "(?n)^\\.subckt\\s+$cell\\s" $template]
    if {!($includes == 1 && !$own) && !($includes == 0 && $own)} {
        error "the deck must include $cell.spice once or define $cell itself"
    }
    if {[regexp -nocase {(?n)^\.control} $text]} {
        error "the deck must not carry a control block"
    }
    set control {.control op}
    foreach device $devices {
        foreach key {id vgs vds} {
            lappend control "print @m.[string tolower $instance].[dict get $device vector]\[$key\]"
        }
    }
    foreach supply $supplies {
        lappend control "print i([string tolower $supply])"
    }
    lappend control .endc .end
    if {![regsub -nocase {(?n)^\.end\s*$} $text "[join $control \n]\n" text]} {
        error "the deck has no .end line"
    }
    return $text
}

# The deck's one instance of the cell
proc ::leakage::instance {template cell} {
    set found {}
    foreach card [cards $template] {
        set words [lsearch -all -inline -not [regexp -all -inline {\S+} $card] *=*]
        if {[string match -nocase x* $card] && [string equal -nocase [lindex $words end] $cell]} {
            lappend found [lindex $words 0]
        }
    }
    if {[llength $found] != 1} {
        error "the deck must instantiate $cell exactly once, found [llength $found]"
    }
    return [lindex $found 0]
}

# MAIN

proc ::leakage::main {arguments} {
    variable root
    set options [dict create -cell "" -netlist "" -deck "" -out "" -supply vdd]
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    set cell [dict get $options -cell]
    if {$cell eq ""} {
        error "usage: tclsh benches/design/leakage.tcl -cell CELL ?-netlist FILE? ?-deck FILE? ?-out DIR? ?-supply {SOURCE ...}?"
    }
    set defaults [list -netlist [file join $root cells $cell.spice] \
        -deck [file join $root benches design ${cell}_sleep_leakage.sp] \
        -out [file join $root build design leakage $cell]]
    foreach {name value} $defaults {
        if {[dict get $options $name] eq ""} {
            dict set options $name $value
        }
    }
    set netlist [file normalize [dict get $options -netlist]]
    set deck [file normalize [dict get $options -deck]]
    set supplies [dict get $options -supply]
    set folder [file normalize [dict get $options -out]]

    set devices [devices [slurp $netlist] $cell]
    set template [slurp $deck]
    set instance [instance $template $cell]
    file mkdir $folder
    spit [file join $folder leakage.sp] [deck $template $cell $netlist $instance $devices $supplies]
    spit [file join $folder .spiceinit] [join {
        {set num_threads=1}
        {set ng_nomodcheck}
        {set norefvalue}
        {set numdgt=10}
        {set ngbehavior=hsa}
    } \n]\n

    # RUN
    # ngspice reads .spiceinit from its working folder, so it runs in the run folder.
    set ::env(OMP_NUM_THREADS) 1
    cd $folder
    set status [catch {exec ngspice -b leakage.sp 2>@1} log]
    regsub {\n?child process exited abnormally$} $log {} log
    spit [file join $folder leakage.out] $log
    if {$status} {
        set first [lsearch -inline -glob [split $log \n] Error*]
        error "ngspice failed ([expr {$first eq "" ? "no error line" : $first}]), see $folder/leakage.out"
    }
    if {[catch {op_check $log} message]} {
        error "$message, see $folder/leakage.out"
    }
    set values [values $log]
    set devices [readings $devices $values $instance]
    foreach line [split $log \n] {
        if {[string match Error* $line]} {
            error "ngspice error: $line"
        }
    }
    set supply [supply_current $values $supplies]

    # REPORT
    set lines [list [format "%-24s %-28s %10s %10s %10s %10s %s" instance model id_pa vgs vds source_vgs off]]
    foreach device $devices {
        lappend lines [format "%-24s %-28s %10.4g %10.4f %10.4f %10.4f %d" [dict get $device instance] \
            [dict get $device model] [expr {[dict get $device id]*1e12}] [dict get $device vgs] \
            [dict get $device vds] [source_vgs $device] [off $device]]
    }
    spit [file join $folder devices.txt] [join $lines \n]\n
    set report "cell $cell netlist $netlist deck $deck\n"
    append report "off: |vgs| < $::leakage::off_vgs V, from the conducting source\n"
    append report [table [tally $devices]]\n
    append report [format "supply_current_pa = %.2f (%s)" [expr {$supply*1e12}] [join $supplies ", "]]\n
    spit [file join $folder table.txt] $report
    return $report
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {puts -nonewline [::leakage::main $argv]} message]} {
        puts stderr "leakage.tcl: $message"
        exit 1
    }
}
