namespace eval ::tafso::predict {
    # MIM capacitance of the kit at tt (area and perimeter terms) and its
    # corner factors, read from sky130_fd_pr__cap_mim_m3_1 at 1 MHz
    variable mim_area_f      2.0e-15
    variable mim_perimeter_f 0.15e-15
    variable mim_corner      {typ 1.0 high 1.1282 low 0.8796}

    # tables read so far, by path
    variable loaded [dict create]
}

# Read design/bias.tcl into a dict: cell -> name -> value
proc ::tafso::predict::bias {{path ""}} {
    if {$path eq ""} {
        set path [file join $::tafso::root design bias.tcl]
    }
    dict get [::tafso::sizes::data_file $path bias {set bias [dict create]} bias] bias
}

# The sizes and bias points, from the design files where none are given
proc ::tafso::predict::inputs {sizes bias} {
    if {$sizes eq ""} {
        set sizes [::tafso::sizes::load]
    }
    if {$bias eq ""} {
        set bias [bias]
    }
    return [list $sizes $bias]
}

proc ::tafso::predict::value {bias cell name} {
    if {![dict exists $bias $cell $name]} {
        error "no bias value $cell $name"
    }
    set value [dict get $bias $cell $name]
    if {![string is double -strict $value]} {
        error "bias value $cell $name is not a number: $value"
    }
    return $value
}

# A point of prediction from a corner and, where given, a supply and a
# temperature other than the corner's own. The corner sets the process, the
# resistors and the capacitors, and the temperature picks the tables.
proc ::tafso::predict::point {where} {
    if {[llength $where] != 1 && [llength $where] != 3} {
        error "a point is a corner, or a corner, vdd and temperature: $where"
    }
    lassign $where name vdd temp
    set corners [::tafso::gmid::corners]
    if {![dict exists $corners $name]} {
        error "unknown corner $name (the tables have [join [dict keys $corners] {, }])"
    }
    set point [dict get $corners $name]
    if {[llength $where] == 3} {
        if {![string is double -strict $vdd] || $vdd <= 0} {
            error "vdd is not a positive number: $vdd"
        }
        if {![string is double -strict $temp]} {
            error "temperature is not a number: $temp"
        }
        dict set point vdd $vdd
        dict set point temp $temp
    }
    set temperatures [::tafso::gmid::temperatures]
    set index [lsearch -exact -real $temperatures [dict get $point temp]]
    if {$index < 0} {
        error "no tables at [dict get $point temp] C (temperatures: [join $temperatures {, }])"
    }
    dict set point corner $name
    dict set point site [::tafso::gmid::site $name [lindex $temperatures $index]]
    dict set point name [join [list $name [dict get $point vdd] [dict get $point temp]]]
    return $point
}

# Current ratio of a mirror output to its reference. Both must share model and
# length, so that the ratio is one of widths.
proc ::tafso::predict::ratio {output reference} {
    foreach key {model l} {
        if {[dict get $output $key] != [dict get $reference $key]} {
            error "mirror devices differ in $key: [dict get $output $key] and [dict get $reference $key]"
        }
    }
    expr {[dict get $output w] * [dict get $output nf] / double([dict get $reference w] * [dict get $reference nf])}
}

# Iterate value = [step value] from start until it moves by less than 1 uV
proc ::tafso::predict::settle {what start step} {
    set value $start
    for {set count 0} {$count < 50} {incr count} {
        set next [{*}$step $value]
        if {abs($next - $value) < 1e-6} {
            return $next
        }
        set value $next
    }
    error "$what did not settle"
}

proc ::tafso::predict::load {path} {
    variable loaded
    if {![dict exists $loaded $path]} {
        dict set loaded $path [::tafso::gmid::load $path]
    }
    return [dict get $loaded $path]
}

proc ::tafso::predict::table {device point} {
    set family [dict get $device model]_w[string map {. p} [dict get $device w]]
    set path [::tafso::gmid::path $family [dict get $point site]]
    if {![file exists $path]} {
        error "no gm/ID table for [dict get $device model] w [dict get $device w] at [dict get $point site] ($path)"
    }
    return [load $path]
}

proc ::tafso::predict::mim {device corner} {
    variable mim_area_f
    variable mim_perimeter_f
    variable mim_corner
    set w [dict get $device w]
    set l [dict get $device l]
    set factor [dict get $mim_corner [dict get $corner cap]]
    expr {$factor * ($mim_area_f * $w * $l + $mim_perimeter_f * 2 * ($w + $l))}
}

# UNIT TRANSCONDUCTOR
# The shift current through the resistor, with the contacts of each of its
# segments, sets the core's gate voltage, and the
# core transconductance is the unit's: the sinks and cascodes pass the
# difference current whole.
proc ::tafso::predict::gm_unit {where {sizes ""} {bias ""}} {
    lassign [inputs $sizes $bias] sizes bias
    set point [point $where]
    set vdd [dict get $point vdd]

    set core [::tafso::sizes::device $sizes gm_unit core]
    set shift [::tafso::sizes::device $sizes gm_unit shift]
    set sink [::tafso::sizes::device $sizes gm_unit shift_sink]
    set reference [::tafso::sizes::device $sizes gm_unit bias_n]

    set shift_current [expr {[value $bias gm_unit it] * [ratio $sink $reference]}]
    set resistors [load [::tafso::gmid::path [dict get $shift model] [dict get $point site]]]
    set segments [dict get $shift nf]
    set resistance [expr {$segments * [::tafso::gmid::resistance $resistors [expr {[dict get $shift l] / double($segments)}]]}]
    set input_v [expr {[value $bias gm_unit input_cm_ratio] * $vdd}]
    set gate_v [expr {$input_v - $shift_current * $resistance}]

    set vsg [expr {$vdd - $gate_v}]
    set vsd [expr {$vdd - [value $bias gm_unit core_drain_v]}]
    set fets [table $core $point]
    set l [dict get $core l]
    set width [expr {[dict get $core w] * [dict get $core nf]}]
    set id [expr {[::tafso::gmid::lookup $fets id_w $l $vsd 0 $vsg] * $width}]
    set gm_id [::tafso::gmid::lookup $fets gm_id $l $vsd 0 $vsg]

    # The sink's output conductance in series with the resistor divides the
    # signal before it reaches the core gate. The sink lies above 7 um, where
    # there is no table, so its gds/ID comes from the 2 um table at the same
    # current density.
    set sinks [load [::tafso::gmid::path nfet_01v8_w2 [dict get $point site]]]
    set density [expr {$shift_current / ([dict get $sink w] * [dict get $sink nf])}]
    set sink_vgs [::tafso::gmid::vgs_for $sinks [dict get $sink l] $gate_v 0 $density]
    set sink_gds [expr {[::tafso::gmid::lookup $sinks gds_id [dict get $sink l] $gate_v 0 $sink_vgs] * $shift_current}]
    set divider [expr {1 / (1 + $resistance * $sink_gds)}]
    return [dict create point [dict get $point name] gm [expr {$divider * $gm_id * $id}] gm_id $gm_id id $id \
        vsg $vsg gate_v $gate_v shift_current $shift_current resistance $resistance divider $divider]
}

# FRONT-END OTA
# GBW is the pair's gm over the whole output capacitance: the load, CCP or CCN
# and the stated own capacitance. The tail copies the bias diode's gate-source
# voltage at its own drain voltage, and its fingers lie in another width bin
# than the diode, so its current comes from its own table and not from the
# width ratio. The pair's source sits one gate-source voltage under the input
# common mode, and its drain at the gate-source voltage of the n booster,
# which holds the cascode's source.
proc ::tafso::predict::ota_gbw {where {sizes ""} {bias ""}} {
    lassign [inputs $sizes $bias] sizes bias
    set point [point $where]

    set pair [::tafso::sizes::device $sizes ota pair]
    set tail [::tafso::sizes::device $sizes ota tail]
    set bias_n [::tafso::sizes::device $sizes ota bias_n]
    set booster [::tafso::sizes::device $sizes ota boost_n]
    set booster_load [::tafso::sizes::device $sizes ota boost_n_load]
    set bias_p [::tafso::sizes::device $sizes ota bias_p]
    set comp [::tafso::sizes::device $sizes ota comp]
    set fets [table $pair $point]
    set reference [table $bias_n $point]
    set tails [table $tail $point]

    # bias diode, drain on gate
    set reference_density [expr {[value $bias ota ibn] / ([dict get $bias_n w] * [dict get $bias_n nf])}]
    set bias_vgs [settle "the OTA's bias diode at [dict get $point name]" 0.6 [list apply {{table l density vgs} {
        ::tafso::gmid::vgs_for $table $l $vgs 0 $density
    }} $reference [dict get $bias_n l] $reference_density]]

    # booster gate-source voltage, from the pair's table in the same width bin
    set booster_current [expr {[value $bias ota ibp] * [ratio $booster_load $bias_p]}]
    set booster_width [expr {[dict get $booster w] * [dict get $booster nf]}]
    set drain_v [::tafso::gmid::vgs_for $fets [dict get $booster l] [value $bias ota booster_drain_v] 0 \
        [expr {$booster_current / $booster_width}]]

    # tail and pair by fixed point, since the tail's drain is the pair's source
    set input_v [value $bias ota input_cm_v]
    set l [dict get $pair l]
    set pair_width [expr {[dict get $pair w] * [dict get $pair nf]}]
    set tail_width [expr {[dict get $tail w] * [dict get $tail nf]}]
    set operating [list apply {{tails tail_l tail_width bias_vgs fets l pair_width drain_v input_v source_v} {
        set tail_current [expr {[::tafso::gmid::lookup $tails id_w $tail_l $source_v 0 $bias_vgs] * $tail_width}]
        set vds [expr {$drain_v - $source_v}]
        set vgs [::tafso::gmid::vgs_for $fets $l $vds $source_v [expr {$tail_current / 2 / $pair_width}]]
        dict create tail_current $tail_current vds $vds vgs $vgs source_v [expr {$input_v - $vgs}]
    }} $tails [dict get $tail l] $tail_width $bias_vgs $fets $l $pair_width $drain_v $input_v]
    set source_v [settle "the pair's source voltage at [dict get $point name]" 0.25 [list apply {{operating source_v} {
        dict get [{*}$operating $source_v] source_v
    }} $operating]]
    set solution [{*}$operating $source_v]
    set tail_current [dict get $solution tail_current]
    set id [expr {$tail_current / 2}]
    set vds [dict get $solution vds]
    set vgs [dict get $solution vgs]
    set gm_id [::tafso::gmid::lookup $fets gm_id $l $vds $source_v $vgs]

    set capacitance [expr {[value $bias ota load_f] + [mim $comp $point] + [value $bias ota output_f]}]
    set gm [expr {$gm_id * $id}]
    set pi [expr {acos(-1)}]
    return [dict create point [dict get $point name] gbw [expr {$gm / (2 * $pi * $capacitance)}] gm $gm gm_id $gm_id \
        id $id vgs $vgs vsb $source_v vds $vds capacitance $capacitance tail_current $tail_current bias_vgs $bias_vgs]
}
