namespace eval ::tafso::gmid {
    variable quantities {id_w gm_id gds_id gmb_id cgg_w}
    variable products {gm_w gm_id gds_w gds_id gmb_w gmb_id}
    variable fet_header {l vds vsb vgs id_w gm_id gds_id gmb_id cgg_w}
    variable resistor_header {l r}
    variable library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
    variable resistor_bias 0.1    ;# V
    variable tolerance 1e-9       ;# V or um, grid matches
    variable resolution 1e-6      ;# V, vgs_for

    # The sign-off's ngspice settings. They are written to .spiceinit in the
    # run folder, because ngbehavior must be set before the deck is read.
    variable spiceinit "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"

    # runner state
    variable queue {}
    variable active 0
    variable written {}
    variable failures {}
}

# SWEEPS

proc ::tafso::gmid::read_sweeps {path} {
    if {$path eq ""} {
        set path [file join $::tafso::root gmid sweeps.tcl]
    }
    ::tafso::sizes::data_file $path sweeps {set corners [dict create]; set families {}} \
        {corners supplies temperatures families vds vsb vgs_step}
}

proc ::tafso::gmid::positive {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what is not a positive number: $value"
    }
}

proc ::tafso::gmid::corners {{path ""}} {
    set corners [dict get [read_sweeps $path] corners]
    if {![dict size $corners]} {
        error "the sweeps name no corner"
    }
    dict for {name corner} $corners {
        foreach key {process vdd temp res cap} {
            if {![dict exists $corner $key]} {
                error "corner $name has no $key"
            }
        }
        positive "vdd of corner $name" [dict get $corner vdd]
        if {![string is double -strict [dict get $corner temp]]} {
            error "temp of corner $name is not a number: [dict get $corner temp]"
        }
        foreach key {res cap} {
            if {[dict get $corner $key] ni {typ low high}} {
                error "$key of corner $name is not typ, low or high: [dict get $corner $key]"
            }
        }
    }
    return $corners
}

proc ::tafso::gmid::supplies {{path ""}} {
    set supplies [dict get [read_sweeps $path] supplies]
    if {![llength $supplies]} {
        error "the sweeps name no supply"
    }
    foreach vdd $supplies {
        positive "supply" $vdd
    }
    return $supplies
}

proc ::tafso::gmid::temperatures {{path ""}} {
    set temperatures [dict get [read_sweeps $path] temperatures]
    if {![llength $temperatures]} {
        error "the sweeps name no temperature"
    }
    foreach temp $temperatures {
        if {![string is double -strict $temp]} {
            error "temperature is not a number: $temp"
        }
    }
    if {[llength [lsort -unique -real $temperatures]] != [llength $temperatures]} {
        error "a temperature is named twice: [join $temperatures {, }]"
    }
    return $temperatures
}

# A temperature as it appears in a table's name: -40 gives m40c
proc ::tafso::gmid::label {temp} {
    if {![string is double -strict $temp]} {
        error "temperature is not a number: $temp"
    }
    string map {- m . p} [format %gc $temp]
}

# The name of a corner's tables at one temperature, for example ss_m40c
proc ::tafso::gmid::site {corner temp} {
    return ${corner}_[label $temp]
}

# Every corner at every temperature, named as above, as a dict of the
# corner's keys with its temperature and the highest supply as vdd
proc ::tafso::gmid::sites {{path ""}} {
    set corners [corners $path]
    set vdd [tcl::mathfunc::max {*}[supplies $path] {*}[lmap {name corner} $corners {dict get $corner vdd}]]
    set sites [dict create]
    dict for {name corner} $corners {
        foreach temp [temperatures $path] {
            dict set sites [site $name $temp] [dict merge $corner [dict create corner $name vdd $vdd temp $temp]]
        }
    }
    return $sites
}

# Every family as a dict: name, kind (fet or res), model, w, the lengths l and,
# for a transistor, the bias grid vds, vsb and vgs_step.
proc ::tafso::gmid::sweeps {{path ""}} {
    set data [read_sweeps $path]
    set families {}
    foreach family [dict get $data families] {
        foreach key {model w l} {
            if {![dict exists $family $key]} {
                error "family '$family' has no $key"
            }
        }
        set model [dict get $family model]
        positive "w of $model" [dict get $family w]
        if {![llength [dict get $family l]]} {
            error "family $model has no length"
        }
        foreach length [dict get $family l] {
            positive "l of $model" $length
        }
        if {[regexp {^[np]fet_} $model]} {
            dict set family kind fet
            dict set family name ${model}_w[string map {. p} [dict get $family w]]
            foreach key {vds vsb vgs_step} {
                dict set family $key [dict get $data $key]
            }
            foreach value [concat [dict get $data vds] [dict get $data vgs_step]] {
                positive "vds or vgs_step" $value
            }
            foreach value [dict get $data vsb] {
                if {![string is double -strict $value] || $value < 0} {
                    error "vsb is not a number at or above 0: $value"
                }
            }
        } elseif {[string match res_* $model]} {
            dict set family kind res
            dict set family name $model
        } else {
            error "no sweep for model $model"
        }
        lappend families $family
    }
    return $families
}

proc ::tafso::gmid::vgs_grid {vdd step} {
    set last [expr {int(floor($vdd / $step + 1e-9))}]
    set grid {}
    for {set index 0} {$index <= $last} {incr index} {
        lappend grid [expr {$index * $step}]
    }
    if {$vdd - [lindex $grid end] > $::tafso::gmid::tolerance} {
        lappend grid [expr {double($vdd)}]
    }
    return $grid
}

# MODELS

# The cards of one section of a model library, with whole paths, and the
# sections that it calls written out.
proc ::tafso::gmid::section {path name} {
    if {![file readable $path]} {
        error "no model library $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set folder [file dirname $path]
    set lines {}
    set inside 0
    set found 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {!$inside} {
            if {[regexp -nocase "^\\.lib\\s+[string map {. \\.} $name]\$" $line]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {[regexp -nocase {^\.endl\y} $line]} {
            break
        }
        set words [lmap word [regexp -all -inline {\S+} $line] {string trim $word {"'}}]
        if {[regexp -nocase {^\.lib\s} $line]} {
            lappend lines {*}[section [file normalize [file join $folder [lindex $words 1]]] [lindex $words 2]]
        } elseif {[regexp -nocase {^\.include\s} $line]} {
            lappend lines ".include [file normalize [file join $folder [lindex $words 1]]]"
        } elseif {[string match .* $line] || [string match +* $line]} {
            lappend lines $line
        }
    }
    if {!$found} {
        error "no section $name in $path"
    }
    return $lines
}

# The model cards of a corner, as the sign-off loads them, and a note on where
# they come from. The kit pairs its passive corners with typical transistors
# only, so the section's nominal resistor and capacitor files are swapped.
proc ::tafso::gmid::models {corner} {
    variable library
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [string map [list {$PDK_ROOT} $::env(PDK_ROOT)] $library]
    set process [dict get $corner process]
    set text [join [section $path $process] \n]
    set note "section $process of $library"
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    if {$res ne "typ" || $cap ne "typ"} {
        if {[string first res_nom $text] < 0} {
            error "section $process of $path has no res_nom to swap for res_$res"
        }
        set text [string map [list res_typical__cap_typical res_${res}__cap_$cap \
            res_nom res_$res cap_nom cap_$cap] $text]
        append note ", res_nom and cap_nom swapped for res_$res and cap_$cap"
    }
    return [list [split $text \n] $note]
}

# DECKS

proc ::tafso::gmid::probe {instance model quantity} {
    return "@m.$instance.msky130_fd_pr__$model\[$quantity\]"
}

# One instance per length on common nodes, with the source at ground. A pfet
# takes negative drain and gate voltages and a positive body, so that the grid
# stays in magnitudes.
proc ::tafso::gmid::fet_deck {family name corner models} {
    set model [dict get $family model]
    set w [dict get $family w]
    set sign [expr {[string match p* $model] ? -1 : 1}]
    set area [format %.4g [expr {0.29 * $w}]]
    set perimeter [format %.4g [expr {2 * ($w + 0.29)}]]

    set lines [list "* gm/ID sweep of $name at corner [dict get $corner name]" {*}$models ".temp [dict get $corner temp]"]
    set vectors {v(d) v(b)}
    set index 0
    foreach length [dict get $family l] {
        incr index
        lappend lines "x$index d g 0 b sky130_fd_pr__$model w=$w l=$length nf=1 ad=$area as=$area pd=$perimeter ps=$perimeter"
        foreach quantity {id gm gds gmbs cgg} {
            lappend vectors [probe x$index $model $quantity]
        }
    }
    lappend lines "vd d 0 0" "vg g 0 0" "vb b 0 0"

    set step [dict get $family vgs_step]
    set grid [vgs_grid [dict get $corner vdd] $step]
    set last [expr {round(floor([dict get $corner vdd] / $step + 1e-9))}]
    set sweep [format "dc vg 0 %.6g %.6g" [expr {$sign * $last * $step}] [expr {$sign * $step}]]
    set write "wrdata sweep.dat [join $vectors]"
    set body [list "  $sweep" "  $write"]
    if {[llength $grid] > $last + 1} {
        set top [format %.6g [expr {$sign * [lindex $grid end]}]]
        lappend body [format "  dc vg %s %s %.6g" $top $top [expr {$sign * $step}]] "  $write"
    }
    set drains [lmap value [dict get $family vds] {format %.6g [expr {$sign * $value}]}]
    set bodies [lmap value [dict get $family vsb] {format %.6g [expr {-$sign * $value}]}]
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set appendwrite" "set numdgt=10" \
        "save [join $vectors]" \
        "foreach drain $drains" "alter vd dc = \$drain" "foreach body $bodies" "alter vb dc = \$body" \
        {*}$body "end" "end" ".endc" ".end"
    return "[join $lines \n]\n"
}

# Every length from one node through its own ammeter, at a small bias.
proc ::tafso::gmid::resistor_deck {family name corner models} {
    variable resistor_bias
    set lines [list "* resistance of $name at corner [dict get $corner name]" {*}$models ".temp [dict get $corner temp]"]
    lappend lines "va a 0 $resistor_bias"
    set vectors {}
    set index 0
    foreach length [dict get $family l] {
        incr index
        lappend lines "xr$index a n$index 0 sky130_fd_pr__[dict get $family model] l=$length" "vm$index n$index 0 0"
        lappend vectors i(vm$index)
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set numdgt=10" \
        "dc va $resistor_bias $resistor_bias $resistor_bias" "wrdata sweep.dat [join $vectors]" ".endc" ".end"
    return "[join $lines \n]\n"
}

# TABLES

proc ::tafso::gmid::heading {family name corner note} {
    variable resistor_bias
    set lines [list \
        "# Generated by `bin/tafso gmid -family $name -corner [dict get $corner corner] -temp [dict get $corner temp]` from gmid/sweeps.tcl; do not edit." \
        "# models: $note" \
        "# model [dict get $family model]" \
        "# w [dict get $family w]" \
        "# corner [dict get $corner name] process [dict get $corner process] vdd [dict get $corner vdd] temp [dict get $corner temp] res [dict get $corner res] cap [dict get $corner cap]"]
    if {[dict get $family kind] eq "fet"} {
        lappend lines "# One finger (nf 1). id_w is in A/um, cgg_w in F/um, gm_id, gds_id and gmb_id in 1/V."
        if {[string match p* [dict get $family model]]} {
            lappend lines "# pfet: vds, vsb and vgs hold VSD, VBS and VSG, and every value is a magnitude."
        }
    } else {
        lappend lines "# l in um, r in ohm at $resistor_bias V across."
    }
    return $lines
}

proc ::tafso::gmid::key {value} {
    format %.6g [expr {abs($value)}]
}

proc ::tafso::gmid::data_rows {path} {
    if {![file readable $path]} {
        error "ngspice wrote no $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set rows {}
    foreach line [split [string trim $text] \n] {
        set fields [regexp -all -inline {\S+} $line]
        foreach field $fields {
            if {![::tafso::wrdata::number $field]} {
                error "$path: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    return $rows
}

proc ::tafso::gmid::fet_table {family name corner note data} {
    variable fet_header
    set w [dict get $family w]
    set lengths [dict get $family l]
    set grids [list [dict get $family vds] [dict get $family vsb] \
        [vgs_grid [dict get $corner vdd] [dict get $family vgs_step]]]
    foreach grid $grids axis {vds vsb vgs} {
        set index 0
        foreach value $grid {
            dict set place $axis [key $value] $index
            incr index
        }
    }

    # POINTS
    set width [expr {3 + 5 * [llength $lengths]}]
    foreach fields [data_rows $data] {
        if {[llength $fields] != $width} {
            error "$data has a row of [llength $fields] fields, not $width"
        }
        lassign $fields gate drain body
        set coordinates {}
        foreach axis {vds vsb vgs} value [list $drain $body $gate] {
            if {![dict exists $place $axis [key $value]]} {
                error "$data has $axis [key $value], which is not on the grid"
            }
            lappend coordinates [dict get $place $axis [key $value]]
        }
        set coordinates [join $coordinates ,]
        if {[info exists point($coordinates)]} {
            error "$data holds the point vds vsb vgs [join [lrange $fields 0 2]] twice"
        }
        set point($coordinates) [lrange $fields 3 end]
    }
    set expected [expr {[llength [lindex $grids 0]] * [llength [lindex $grids 1]] * [llength [lindex $grids 2]]}]
    if {[array size point] != $expected} {
        error "$data holds [array size point] bias points, not $expected"
    }

    # ROWS
    set lines [heading $family $name $corner $note]
    lappend lines [join $fet_header]
    set offset 0
    foreach length $lengths {
        set at(vds) 0
        foreach vds [lindex $grids 0] {
            set at(vsb) 0
            foreach vsb [lindex $grids 1] {
                set at(vgs) 0
                foreach vgs [lindex $grids 2] {
                    lassign [lrange $point($at(vds),$at(vsb),$at(vgs)) $offset [expr {$offset + 4}]] id gm gds gmbs cgg
                    set id [expr {abs($id)}]
                    if {$id == 0} {
                        error "$name: no drain current at l $length vds $vds vsb $vsb vgs $vgs"
                    }
                    lappend lines [format "%.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g %.6g" $length $vds $vsb $vgs \
                        [expr {$id / $w}] [expr {$gm / $id}] [expr {$gds / $id}] [expr {$gmbs / $id}] [expr {$cgg / $w}]]
                    incr at(vgs)
                }
                incr at(vsb)
            }
            incr at(vds)
        }
        incr offset 5
    }
    return "[join $lines \n]\n"
}

proc ::tafso::gmid::resistor_table {family name corner note data} {
    variable resistor_header
    variable resistor_bias
    set rows [data_rows $data]
    set lengths [dict get $family l]
    if {[llength $rows] != 1 || [llength [lindex $rows 0]] != [llength $lengths] + 1} {
        error "$data does not hold one row of [llength $lengths] currents"
    }
    set lines [heading $family $name $corner $note]
    lappend lines [join $resistor_header]
    foreach length $lengths current [lrange [lindex $rows 0] 1 end] {
        if {$current <= 0} {
            error "$name: no current through l $length"
        }
        lappend lines [format "%.6g %.6g" $length [expr {$resistor_bias / $current}]]
    }
    return "[join $lines \n]\n"
}

# RUNS

# Writes the table of every family, corner and temperature named (all when
# empty), with at most JOBS ngspice runs at a time, and returns the tables
# written.
proc ::tafso::gmid::build {args} {
    variable queue
    variable active
    variable written
    variable failures
    variable spiceinit

    set options [dict create -corner "" -temp "" -family "" -jobs 4 -out [file join $::tafso::root gmid]]
    if {[llength $args] % 2} {
        error "options come in pairs"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option $option (options: [join [dict keys $options] {, }])"
        }
        dict set options $option $value
    }
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs is not a positive whole number: $jobs"
    }

    set sites [sites]
    set families [sweeps]
    set corner_names [dict keys [corners]]
    set temperatures [temperatures]
    set family_names [lmap family $families {dict get $family name}]
    if {[dict get $options -corner] ne ""} {
        if {[dict get $options -corner] ni $corner_names} {
            error "no corner '[dict get $options -corner]' (corners: [join $corner_names {, }])"
        }
        set corner_names [list [dict get $options -corner]]
    }
    if {[dict get $options -temp] ne ""} {
        set temp [dict get $options -temp]
        if {![string is double -strict $temp] || [lsearch -exact -real $temperatures $temp] < 0} {
            error "no temperature '$temp' (temperatures: [join $temperatures {, }])"
        }
        set temperatures [list $temp]
    }
    if {[dict get $options -family] ne ""} {
        if {[dict get $options -family] ni $family_names} {
            error "no family '[dict get $options -family]' (families: [join $family_names {, }])"
        }
        set family_names [list [dict get $options -family]]
    }

    # DECKS
    set out [file normalize [dict get $options -out]]
    file mkdir $out
    set queue {}
    foreach family $families {
        set name [dict get $family name]
        if {$name ni $family_names} continue
        foreach site_name [dict keys $sites] {
            set corner [dict get $sites $site_name]
            if {[dict get $corner corner] ni $corner_names
                || [lsearch -exact -real $temperatures [dict get $corner temp]] < 0} continue
            dict set corner name $site_name
            lassign [models $corner] models note
            set folder [file join $::tafso::root build gmid ${name}_$site_name]
            file delete -force $folder
            file mkdir $folder
            set writer [expr {[dict get $family kind] eq "fet" ? "fet" : "resistor"}]
            set handle [open [file join $folder deck.sp] w]
            puts -nonewline $handle [${writer}_deck $family $name $corner $models]
            close $handle
            set handle [open [file join $folder .spiceinit] w]
            puts -nonewline $handle $spiceinit
            close $handle
            lappend queue [dict create family $family name $name corner $corner note $note writer $writer \
                folder $folder table [file join $out ${name}_$site_name.tbl]]
        }
    }

    # NGSPICE
    set ::env(OMP_NUM_THREADS) 1
    set active 0
    set written {}
    set failures {}
    while {[llength $queue] || $active} {
        while {[llength $queue] && $active < $jobs} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::tafso::gmid::active
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    return $written
}

proc ::tafso::gmid::start {run} {
    variable active
    set here [pwd]
    cd [dict get $run folder]
    try {
        set channel [open |[list ngspice -b deck.sp 2>@1] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    dict set run started [clock milliseconds]
    dict set run output ""
    fileevent $channel readable [list ::tafso::gmid::collect $channel $run]
    incr active
}

proc ::tafso::gmid::collect {channel run} {
    variable active
    variable written
    variable failures
    set output [dict get $run output]
    append output [read $channel]
    if {![eof $channel]} {
        dict set run output $output
        fileevent $channel readable [list ::tafso::gmid::collect $channel $run]
        return
    }

    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    set folder [dict get $run folder]
    set name [dict get $run name]_[dict get [dict get $run corner] name]
    set log [file join $folder ngspice.log]
    try {
        set handle [open $log w]
        puts -nonewline $handle $output
        close $handle
        if {$status} {
            error "ngspice failed ($message)"
        }
        set text [[dict get $run writer]_table [dict get $run family] [dict get $run name] \
            [dict get $run corner] [dict get $run note] [file join $folder sweep.dat]]
        set handle [open [dict get $run table] w]
        puts -nonewline $handle $text
        close $handle
        lappend written [dict get $run table]
        set seconds [expr {([clock milliseconds] - [dict get $run started]) / 1000.0}]
        puts [format "%s  %.1f s" [dict get $run table] $seconds]
    } on error message {
        lappend failures "$name: $message (ngspice log $log)"
    } finally {
        incr active -1
    }
}

# READER

proc ::tafso::gmid::path {family site} {
    return [file join $::tafso::root gmid ${family}_$site.tbl]
}

# A table as a dict: kind (fet or res), model, w, corner, process, vdd, temp,
# res, cap, the sorted grids (l, and vds vsb vgs for a transistor) and values,
# a dict of one flat list per column, l outermost and vgs innermost.
proc ::tafso::gmid::load {path} {
    variable fet_header
    variable resistor_header
    if {![file readable $path]} {
        error "no gm/ID table $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    # HEADING
    set table [dict create path $path]
    set lines [split [string trimright $text] \n]
    set number 0
    foreach line $lines {
        if {![string match #* $line]} break
        incr number
        if {[regexp {^#\s*(model|w)\s+(\S+)\s*$} $line -> key value]} {
            dict set table $key $value
        } elseif {[regexp {^#\s*corner\s+(\S+)\s+(.*)$} $line -> corner rest]} {
            set pairs [regexp -all -inline {\S+} $rest]
            if {[llength $pairs] % 2} {
                error "$path line $number: the corner line does not hold pairs of key and value"
            }
            dict set table corner $corner
            foreach {key value} $pairs {
                dict set table $key $value
            }
        }
    }
    foreach key {model w corner process vdd temp} {
        if {![dict exists $table $key]} {
            error "$path has no '# $key' line"
        }
    }
    foreach key {w vdd temp} {
        if {![string is double -strict [dict get $table $key]]} {
            error "$path: $key is not a number: [dict get $table $key]"
        }
    }
    set columns [regexp -all -inline {\S+} [lindex $lines $number]]
    if {$columns eq $fet_header} {
        dict set table kind fet
        set axes {l vds vsb vgs}
    } elseif {$columns eq $resistor_header} {
        dict set table kind res
        set axes {l}
    } else {
        error "$path has no header line '[join $fet_header]' or '[join $resistor_header]' after its comments"
    }
    set width [llength $columns]
    set count [llength $axes]

    # ROWS
    set rows {}
    foreach line [lrange $lines [incr number] end] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} continue
        if {[catch {llength $line} length]} {
            error "$path line $number is not a row of numbers"
        }
        if {$length != $width} {
            error "$path line $number has $length fields, not $width"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        if {[regexp -nocase {nan|inf} $line]} {
            error "$path line $number holds a value that is not finite"
        }
        lappend rows $number $line
        foreach axis $axes field [lrange $line 0 $count-1] {
            set seen($axis,[expr {double($field)}]) 1
        }
    }
    if {![llength $rows]} {
        error "$path holds no rows"
    }

    # GRID
    set size 1
    set shape {}
    foreach axis $axes {
        set grid [lsort -real [lmap name [array names seen $axis,*] {string range $name [string length $axis,] end}]]
        dict set table $axis $grid
        set index 0
        foreach value $grid {
            set place($axis,$value) $index
            incr index
        }
        lappend shape [llength $grid]
        set size [expr {$size * [llength $grid]}]
    }
    if {[llength $rows] / 2 != $size} {
        error "$path is not a rectangular grid: [expr {[llength $rows] / 2}] rows for [join $shape { x }] points"
    }
    set quantities [lrange $columns $count end]
    foreach quantity $quantities {
        set column($quantity) [lrepeat $size {}]
    }
    set first [lindex $quantities 0]
    foreach {number line} $rows {
        set index 0
        foreach axis $axes length $shape field [lrange $line 0 $count-1] {
            set index [expr {$index * $length + $place($axis,[expr {double($field)}])}]
        }
        if {[lindex $column($first) $index] ne ""} {
            error "$path is not a rectangular grid: line $number repeats the point [lrange $line 0 $count-1]"
        }
        foreach quantity $quantities value [lrange $line $count end] {
            lset column($quantity) $index $value
        }
    }
    dict set table values [array get column]
    return $table
}

proc ::tafso::gmid::number {name value} {
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
}

proc ::tafso::gmid::kind {table kind} {
    if {[dict get $table kind] ne $kind} {
        set what [dict get {fet "a transistor" res "a resistor"} $kind]
        error "[dict get $table path] is not $what table"
    }
}

proc ::tafso::gmid::length_index {table l} {
    variable tolerance
    number l $l
    set index 0
    foreach length [dict get $table l] {
        if {abs($length - $l) <= $tolerance} {
            return $index
        }
        incr index
    }
    error "l $l is not in the table, lengths [join [lmap length [dict get $table l] {format %.6g $length}]]"
}

# The grid neighbours of a value and its weight on the upper one
proc ::tafso::gmid::bracket {name value grid} {
    variable tolerance
    number $name $value
    set low [lindex $grid 0]
    set high [lindex $grid end]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        error "$name $value is outside the table, [format %.6g $low] to [format %.6g $high]"
    }
    set last [expr {[llength $grid] - 1}]
    if {$last == 0} {
        return {0 0 0.0}
    }
    for {set index 0} {$index < $last - 1} {incr index} {
        if {$value < [lindex $grid $index+1]} break
    }
    set below [lindex $grid $index]
    set above [lindex $grid $index+1]
    set weight [expr {($value - $below) / ($above - $below)}]
    set weight [expr {min(1.0, max(0.0, $weight))}]
    return [list $index [expr {$index + 1}] $weight]
}

# id_w, gm_id, gds_id, gmb_id or cgg_w at a grid length, interpolated in vds,
# vsb and vgs. gm_w, gds_w and gmb_w are formed at the grid points, then
# interpolated.
proc ::tafso::gmid::lookup {table quantity l vds vsb vgs} {
    variable quantities
    variable products
    kind $table fet
    if {$quantity in $quantities} {
        set factor ""
    } elseif {[dict exists $products $quantity]} {
        set factor id_w
        set quantity [dict get $products $quantity]
    } else {
        error "no quantity $quantity (one of: [join [concat $quantities [dict keys $products]] {, }])"
    }
    set values [dict get $table values]
    set column [dict get $values $quantity]
    if {$factor ne ""} {
        set scale [dict get $values $factor]
    }

    set length [length_index $table $l]
    set sizes {}
    set brackets {}
    foreach axis {vds vsb vgs} value [list $vds $vsb $vgs] {
        set grid [dict get $table $axis]
        lappend sizes [llength $grid]
        lappend brackets [bracket $axis $value $grid]
    }
    lassign $sizes vds_count vsb_count vgs_count
    lassign $brackets vds_bracket vsb_bracket vgs_bracket

    set sum 0.0
    foreach {drain drain_weight} [corner_weights $vds_bracket] {
        foreach {body body_weight} [corner_weights $vsb_bracket] {
            foreach {gate gate_weight} [corner_weights $vgs_bracket] {
                set weight [expr {$drain_weight * $body_weight * $gate_weight}]
                if {$weight == 0} continue
                set index [expr {(($length * $vds_count + $drain) * $vsb_count + $body) * $vgs_count + $gate}]
                set value [lindex $column $index]
                if {$factor ne ""} {
                    set value [expr {$value * [lindex $scale $index]}]
                }
                set sum [expr {$sum + $weight * $value}]
            }
        }
    }
    return $sum
}

proc ::tafso::gmid::corner_weights {bracket} {
    lassign $bracket below above weight
    return [list $below [expr {1.0 - $weight}] $above $weight]
}

# The vgs at which id_w reaches ID_W on the interpolated table. The crossing is
# bracketed between vgs grid points first, so a curve that is not monotonic
# gives its lowest crossing.
proc ::tafso::gmid::vgs_for {table l vds vsb id_w} {
    variable resolution
    kind $table fet
    number id_w $id_w
    set gates [dict get $table vgs]
    set curve [lmap gate $gates {lookup $table id_w $l $vds $vsb $gate}]
    set least [tcl::mathfunc::min {*}$curve]
    set most [tcl::mathfunc::max {*}$curve]
    if {$id_w < $least || $id_w > $most} {
        error "id_w $id_w is outside the range reached at l $l vds $vds vsb $vsb, [format %.6g $least] to [format %.6g $most] A/um"
    }
    for {set index 0} {$index < [llength $gates] - 1} {incr index} {
        set low [lindex $curve $index]
        set high [lindex $curve $index+1]
        if {$low == $id_w} {
            return [lindex $gates $index]
        }
        if {($low - $id_w) * ($high - $id_w) <= 0} break
    }
    set below [lindex $gates $index]
    set above [lindex $gates $index+1]
    if {[lindex $curve $index+1] == $id_w} {
        return $above
    }
    set sign [expr {[lindex $curve $index] < $id_w ? 1 : -1}]
    while {$above - $below > $resolution} {
        set middle [expr {($below + $above) / 2.0}]
        if {$sign * ([lookup $table id_w $l $vds $vsb $middle] - $id_w) < 0} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return [expr {($below + $above) / 2.0}]
}

# Resistance in ohm of a length in um, linear between the grid lengths
proc ::tafso::gmid::resistance {table l} {
    kind $table res
    lassign [bracket l $l [dict get $table l]] below above weight
    set column [dict get [dict get $table values] r]
    return [expr {(1.0 - $weight) * [lindex $column $below] + $weight * [lindex $column $above]}]
}
