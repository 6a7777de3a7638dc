source [file join [file dirname [info script]] common.tcl]

set tafso [file join $test_root bin tafso]
set small [::tafso::gmid::load [case_path gmid_small.tbl]]

proc close_to {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc run_tafso {args} {
    set status [catch {exec [info nameofexecutable] $::tafso {*}$args} output options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] end] : 0}]
    return [list $code $output]
}

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# An op run of ngspice on its own deck, in a fresh folder, with the kit's
# library section loaded by ngspice itself. Returns the printed values.
proc spot {name lines names} {
    set folder [file join $::test_root build tests gmid_spot $name]
    file delete -force $folder
    file mkdir $folder
    set library [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set deck [list "* gm/ID spot check $name" {*}[string map [list LIBRARY $library] $lines] \
        ".control" "set numdgt=10" "op" {*}[lmap probe $names {format "echo value %s \$&%s" $probe $probe}] ".endc" ".end"]
    set handle [open [file join $folder deck.sp] w]
    puts $handle [join $deck \n]
    close $handle
    set here [pwd]
    cd $folder
    try {
        set log [exec ngspice -b deck.sp 2>@1]
    } finally {
        cd $here
    }
    set values {}
    foreach probe $names {
        if {![regexp -line "^value [string map {[ \\[ ] \\] ( \\( ) \\) . \\.} $probe] (\\S+)\$" $log -> value]} {
            error "ngspice printed no $probe:\n$log"
        }
        lappend values $value
    }
    return $values
}

# The [[corner]] blocks of a TOML specification, each as a dict
proc limit_corners {path} {
    set corners {}
    set inside 0
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string match #* $line]} continue
        if {$line eq {[[corner]]}} {
            lappend corners [dict create res typ cap typ]
            set inside 1
        } elseif {[string match {\[*} $line]} {
            set inside 0
        } elseif {$inside} {
            if {![regexp {^(\w+)\s*=\s*(?:"([^"]*)"|(-?[0-9.]+))$} $line -> key text number_value]} {
                error "$path line $number is not a key and a string or number: $line"
            }
            set corner [lindex $corners end]
            dict set corner $key [expr {$text ne "" ? $text : $number_value}]
            lset corners end $corner
        }
    }
    if {![llength $corners]} {
        error "$path has no \[\[corner\]\] block"
    }
    return $corners
}

# Differences between the corners of a specification and those of gmid/sweeps.tcl
proc corner_differences {path} {
    set sweeps [::tafso::gmid::corners]
    set differences {}
    set names {}
    foreach corner [limit_corners $path] {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "a corner of $path has no $key"
            }
        }
        set name [dict get $corner name]
        lappend names $name
        if {![dict exists $sweeps $name]} {
            lappend differences "$name is not in gmid/sweeps.tcl"
            continue
        }
        set ours [dict get $sweeps $name]
        foreach key {process res cap} {
            if {[dict get $corner $key] ne [dict get $ours $key]} {
                lappend differences "$name $key [dict get $corner $key], not [dict get $ours $key]"
            }
        }
        foreach key {vdd temp} {
            if {[dict get $corner $key] != [dict get $ours $key]} {
                lappend differences "$name $key [dict get $corner $key], not [dict get $ours $key]"
            }
        }
    }
    foreach name [dict keys $sweeps] {
        if {$name ni $names} {
            lappend differences "$name is only in gmid/sweeps.tcl"
        }
    }
    return $differences
}

# The temperatures and supplies of a row's at, as {temp {...} vdd {...}}
proc limit_at {path row} {
    set inside 0
    set found ""
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {[regexp {^\[\[?(\w+)\]\]?$} $line]} {
            set inside 0
            set name ""
        } elseif {[regexp {^name\s*=\s*"([^"]*)"$} $line -> name]} {
            set inside [expr {$name eq $row}]
        } elseif {$inside && [regexp {^at\s*=\s*\{(.*)\}$} $line -> body]} {
            set found [dict create]
            foreach {- key values} [regexp -all -inline {(\w+)\s*=\s*\[([^\]]*)\]} $body] {
                dict set found $key [lmap value [split $values ,] {string trim $value}]
            }
        }
    }
    if {$found eq ""} {
        error "$path gives $row no at"
    }
    return $found
}

# Differences between the model rows' supplies and temperatures and those of
# gmid/sweeps.tcl
proc crossing_differences {path} {
    set differences {}
    foreach row {gm_model gbw_model} {
        set at [limit_at $path $row]
        foreach key {temp vdd} ours [list [::tafso::gmid::temperatures] [::tafso::gmid::supplies]] {
            set theirs [expr {[dict exists $at $key] ? [dict get $at $key] : {}}]
            if {[lsort -real $theirs] ne [lsort -real $ours]} {
                lappend differences "$row $key [join $theirs {, }], not [join $ours {, }]"
            }
        }
    }
    return $differences
}

# SWEEPS
test gmid-families {the sweeps name the table families after model and width} -body {
    lmap family [::tafso::gmid::sweeps] {dict get $family name}
} -result {nfet_01v8_w2 pfet_01v8_w2 nfet_01v8_lvt_w19 pfet_01v8_lvt_w2p7 nfet_01v8_w2p5 nfet_01v8_w25 res_high_po_0p35}

test gmid-sweeps-missing {a missing sweeps file fails} -body {
    ::tafso::gmid::sweeps [case_path gmid_no_sweeps.tcl]
} -returnCodes error -match glob -result {sweeps file not found: *}

test gmid-sweeps-garbled {a width that is not a number fails} -body {
    ::tafso::gmid::sweeps [case_path gmid_sweeps_garbled.tcl]
} -returnCodes error -result {w of nfet_01v8 is not a positive number: two}

test gmid-vgs-grid {the gate grid ends at vdd, added when the step misses it} -body {
    set tt [::tafso::gmid::vgs_grid 1.8 0.02]
    set ff [::tafso::gmid::vgs_grid 1.95 0.02]
    list [llength $tt] [lindex $tt end] [llength $ff] [lrange $ff end-1 end]
} -result {91 1.8 99 {1.94 1.95}}

# CORNERS
test gmid-corners {gmid/sweeps.tcl has the corners of signoff/modulator.limits.toml} -body {
    corner_differences [file join $test_root signoff modulator.limits.toml]
} -result {}

test gmid-corners-differ {another vdd and a missing corner are reported} -body {
    corner_differences [case_path gmid_limits_vdd.toml]
} -result {{ss vdd 1.6, not 1.62} {ff is only in gmid/sweeps.tcl}}

test gmid-corners-none {a specification without corners fails} -body {
    corner_differences [case_path gmid_limits_none.toml]
} -returnCodes error -match glob -result {*has no \[\[corner\]\] block}

# SUPPLIES AND TEMPERATURES
test gmid-crossings {gmid/sweeps.tcl has the supplies and temperatures of both model rows} -body {
    crossing_differences [file join $test_root signoff modulator.limits.toml]
} -result {}

test gmid-crossings-differ {another supply and a missing temperature are reported} -body {
    crossing_differences [case_path gmid_limits_at.toml]
} -result {{gm_model temp -40, 27, not -40, 27, 85} {gbw_model vdd 1.62, 1.8, 1.9, not 1.62, 1.8, 1.95}}

test gmid-crossings-no-at {a model row without at fails} -body {
    crossing_differences [case_path gmid_limits_no_at.toml]
} -returnCodes error -match glob -result {*gmid_limits_no_at.toml gives gbw_model no at}

test gmid-temperature-garbled {a temperature that is not a number fails} -body {
    ::tafso::gmid::temperatures [case_path gmid_sweeps_temperature.tcl]
} -returnCodes error -result {temperature is not a number: hot}

test gmid-temperature-twice {a temperature named twice fails} -body {
    ::tafso::gmid::temperatures [case_path gmid_sweeps_temperature_twice.tcl]
} -returnCodes error -result {a temperature is named twice: 27, -40, 27.0}

test gmid-supply-zero {a supply of zero fails} -body {
    ::tafso::gmid::supplies [case_path gmid_sweeps_supply.tcl]
} -returnCodes error -result {supply is not a positive number: 0}

test gmid-no-temperatures {sweeps without temperatures fail} -body {
    ::tafso::gmid::temperatures [case_path gmid_sweeps_no_temperatures.tcl]
} -returnCodes error -match glob -result {*gmid_sweeps_no_temperatures.tcl sets no temperatures}

test gmid-label {a temperature's label in a table name} -body {
    list [::tafso::gmid::label -40] [::tafso::gmid::label 27] [::tafso::gmid::label 85.0] [::tafso::gmid::label 2.5] \
        [catch {::tafso::gmid::label hot}]
} -result {m40c 27c 85c 2p5c 1}

test gmid-sites {each corner at each temperature, swept to the highest supply} -body {
    set sites [::tafso::gmid::sites]
    list [dict keys $sites] [dict get $sites ss_m40c]
} -result {{tt_m40c tt_27c tt_85c ss_m40c ss_27c ss_85c ff_m40c ff_27c ff_85c} {process ss vdd 1.95 temp -40 res high cap high corner ss}}

# MODEL SECTIONS
test gmid-section {a section's includes get whole paths, and a called section is written out} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [case_path gmid_pdk]
} -body {
    set folder [file join [case_path gmid_pdk] sky130A libs.tech combined]
    lassign [::tafso::gmid::models {process tt res typ cap typ}] lines note
    list [string map [list $folder FOLDER] $lines] $note
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {{{.param mc_mm_switch=0} {.include FOLDER/continuous/parameters_res_nom.spice} {.include FOLDER/continuous/parameters_cap_nom.spice} {.include FOLDER/models/fet.spice} {.include FOLDER/rescap/res_typical__cap_typical.spice}} {section tt of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}}

test gmid-section-swap {a passive corner swaps the nominal resistor and capacitor files} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [case_path gmid_pdk]
} -body {
    lassign [::tafso::gmid::models {process tt res high cap high}] lines note
    list [lmap line $lines {file tail [lindex $line end]}] $note
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {{mc_mm_switch=0 parameters_res_high.spice parameters_cap_high.spice fet.spice res_high__cap_high.spice} {section tt of $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice, res_nom and cap_nom swapped for res_high and cap_high}}

test gmid-section-no-res-nom {a passive corner on a section without res_nom fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [case_path gmid_pdk]
} -body {
    ::tafso::gmid::models {process ss res low cap low}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {section ss of */sky130.lib.spice has no res_nom to swap for res_low}

test gmid-section-missing {an unknown section fails} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [case_path gmid_pdk]
} -body {
    ::tafso::gmid::models {process ff res typ cap typ}
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {no section ff in */sky130.lib.spice}

# READER
test gmid-load {the reader gives the heading and the grids} -body {
    set table [::tafso::gmid::load [case_path gmid_small.tbl]]
    list [dict get $table kind] [dict get $table model] [dict get $table w] [dict get $table corner] \
        [dict get $table vdd] [dict get $table temp] [dict get $table l] [dict get $table vds] \
        [dict get $table vsb] [dict get $table vgs]
} -result {fet nfet_01v8 2 tt 1 27 {0.5 1.0} {0.2 0.6} {0.0 0.3} {0.0 0.5 1.0}}

test gmid-missing {a missing table fails} -body {
    ::tafso::gmid::load [case_path gmid_no_such.tbl]
} -returnCodes error -match glob -result {no gm/ID table */gmid_no_such.tbl}

test gmid-garbled {a value that is not a number fails} -body {
    ::tafso::gmid::load [case_path gmid_garbled.tbl]
} -returnCodes error -match glob -result {*gmid_garbled.tbl line 7: 'x1.5' is not a number}

test gmid-short-row {a short row fails} -body {
    ::tafso::gmid::load [case_path gmid_short_row.tbl]
} -returnCodes error -match glob -result {*gmid_short_row.tbl line 8 has 8 fields, not 9}

test gmid-no-header {a table without its header line fails} -body {
    ::tafso::gmid::load [case_path gmid_no_header.tbl]
} -returnCodes error -match glob -result {*gmid_no_header.tbl has no header line 'l vds vsb vgs id_w gm_id gds_id gmb_id cgg_w' or 'l r' after its comments}

test gmid-not-rectangular {a missing bias point fails} -body {
    ::tafso::gmid::load [case_path gmid_not_rectangular.tbl]
} -returnCodes error -match glob -result {*gmid_not_rectangular.tbl is not a rectangular grid: 23 rows for 2 x 2 x 2 x 3 points}

test gmid-repeated-point {a point given twice fails} -body {
    ::tafso::gmid::load [case_path gmid_repeated_point.tbl]
} -returnCodes error -match glob -result {*gmid_repeated_point.tbl is not a rectangular grid: line 10 repeats the point 0.5 0.2 0.3 0}

test gmid-no-corner {a table without its corner line fails} -body {
    ::tafso::gmid::load [case_path gmid_no_corner.tbl]
} -returnCodes error -match glob -result {*gmid_no_corner.tbl has no '# corner' line}

# LOOKUP
test gmid-grid-points {a lookup on grid points gives the table's values} -body {
    list [expr {[::tafso::gmid::lookup $small id_w 0.5 0.6 0.3 0.5] == 8e-7}] \
        [expr {[::tafso::gmid::lookup $small gm_id 1 0.2 0 1] == 5}] \
        [expr {[::tafso::gmid::lookup $small cgg_w 1 0.6 0.3 0] == 2e-15}] \
        [expr {[::tafso::gmid::lookup $small gmb_id 0.5 0.2 0.3 1] == 1.8}]
} -result {1 1 1 1}

test gmid-products {gm_w, gds_w and gmb_w are the ratios times id_w} -body {
    list [close_to [::tafso::gmid::lookup $small gm_w 0.5 0.2 0 1] 4e-4] \
        [close_to [::tafso::gmid::lookup $small gds_w 1 0.6 0 0.5] 1.5e-7] \
        [close_to [::tafso::gmid::lookup $small gmb_w 0.5 0.2 0 0.25] [expr {(5 * 1e-9 + 4 * 1e-6) / 2}]]
} -result {1 1 1}

test gmid-between-vgs {between vgs neighbours, a falling and a rising column} -body {
    list [close_to [::tafso::gmid::lookup $small gm_id 0.5 0.2 0 0.125] 22.5] \
        [close_to [::tafso::gmid::lookup $small id_w 0.5 0.2 0 0.75] 5.05e-5]
} -result {1 1}

test gmid-between-vds {between vds neighbours, a falling and a rising column} -body {
    list [close_to [::tafso::gmid::lookup $small gds_id 0.5 0.4 0 0] 1.5] \
        [close_to [::tafso::gmid::lookup $small id_w 0.5 0.3 0 0] 1.25e-9]
} -result {1 1}

test gmid-between-vsb {between vsb neighbours, a falling and a rising column} -body {
    list [close_to [::tafso::gmid::lookup $small id_w 0.5 0.2 0.1 1] [expr {1e-4 - 2e-5 / 3}]] \
        [close_to [::tafso::gmid::lookup $small gds_id 0.5 0.2 0.15 0] 2.1]
} -result {1 1}

test gmid-between-all {in the middle of a grid cell, the mean of its eight corners} -body {
    close_to [::tafso::gmid::lookup $small gm_id 1 0.4 0.15 0.25] [expr {(26 + 16 + 27 + 17 + 25 + 15 + 26 + 16) / 8.0}]
} -result 1

test gmid-outside-vgs {a vgs just past either end fails} -body {
    list [catch {::tafso::gmid::lookup $small id_w 0.5 0.2 0 1.001} message] $message \
        [catch {::tafso::gmid::lookup $small id_w 0.5 0.2 0 -0.001} message] $message
} -result {1 {vgs 1.001 is outside the table, 0 to 1} 1 {vgs -0.001 is outside the table, 0 to 1}}

test gmid-outside-vds {a vds just past either end fails} -body {
    list [catch {::tafso::gmid::lookup $small id_w 0.5 0.601 0 0.5} message] $message \
        [catch {::tafso::gmid::lookup $small id_w 0.5 0.199 0 0.5} message] $message
} -result {1 {vds 0.601 is outside the table, 0.2 to 0.6} 1 {vds 0.199 is outside the table, 0.2 to 0.6}}

test gmid-outside-vsb {a vsb just past either end fails} -body {
    list [catch {::tafso::gmid::lookup $small id_w 0.5 0.2 0.301 0.5} message] $message \
        [catch {::tafso::gmid::lookup $small id_w 0.5 0.2 -0.001 0.5} message] $message
} -result {1 {vsb 0.301 is outside the table, 0 to 0.3} 1 {vsb -0.001 is outside the table, 0 to 0.3}}

test gmid-length-not-on-grid {a length between the grid lengths fails} -body {
    ::tafso::gmid::lookup $small id_w 0.7 0.2 0 0.5
} -returnCodes error -result {l 0.7 is not in the table, lengths 0.5 1}

test gmid-committed-outside {a committed table ends at the highest supply, 1.95 V} -body {
    ::tafso::gmid::lookup [::tafso::gmid::load [::tafso::gmid::path nfet_01v8_w2 tt_27c]] gm_id 0.5 0.9 0 1.951
} -returnCodes error -result {vgs 1.951 is outside the table, 0 to 1.95}

test gmid-quantity {an unknown quantity fails} -body {
    ::tafso::gmid::lookup $small gm 0.5 0.2 0 0.5
} -returnCodes error -result {no quantity gm (one of: id_w, gm_id, gds_id, gmb_id, cgg_w, gm_w, gds_w, gmb_w)}

test gmid-not-a-number {a bias that is not a number fails} -body {
    ::tafso::gmid::lookup $small gm_id 0.5 0.2 0 high
} -returnCodes error -result {vgs is not a number: high}

# VGS FOR A CURRENT
test gmid-vgs-for {vgs_for inverts lookup, on and between grid points} -body {
    set between [::tafso::gmid::lookup $small id_w 1 0.5 0.1 0.83]
    list [::tafso::gmid::vgs_for $small 0.5 0.2 0 1e-6] \
        [close_to [::tafso::gmid::vgs_for $small 0.5 0.2 0 5.05e-5] 0.75 2e-6] \
        [close_to [::tafso::gmid::vgs_for $small 1 0.5 0.1 $between] 0.83 2e-6]
} -result {0.5 1 1}

test gmid-vgs-for-committed {vgs_for inverts lookup on a committed table} -body {
    set table [::tafso::gmid::load [::tafso::gmid::path pfet_01v8_lvt_w2p7 ss_85c]]
    set id_w [::tafso::gmid::lookup $table id_w 1 0.75 0.1 0.437]
    expr {abs([::tafso::gmid::vgs_for $table 1 0.75 0.1 $id_w] - 0.437) <= 1e-6}
} -result 1

test gmid-vgs-for-outside {a current just past the range reached fails, above and below} -body {
    list [catch {::tafso::gmid::vgs_for $small 0.5 0.2 0 1.0001e-4} message] $message \
        [catch {::tafso::gmid::vgs_for $small 0.5 0.2 0 0.9999e-9} message] $message
} -result {1 {id_w 1.0001e-4 is outside the range reached at l 0.5 vds 0.2 vsb 0, 1e-09 to 0.0001 A/um} 1 {id_w 0.9999e-9 is outside the range reached at l 0.5 vds 0.2 vsb 0, 1e-09 to 0.0001 A/um}}

# RESISTORS
test gmid-resistance {resistance is linear between lengths and exact on them} -body {
    set table [::tafso::gmid::load [case_path gmid_resistor.tbl]]
    list [::tafso::gmid::resistance $table 10] [::tafso::gmid::resistance $table 15] \
        [::tafso::gmid::resistance $table 50] [close_to [::tafso::gmid::resistance $table 30] [expr {1800 + 3200 / 3.0}]]
} -result {1000.0 1400.0 5000.0 1}

test gmid-resistance-outside {a length just past either end fails} -body {
    set table [::tafso::gmid::load [case_path gmid_resistor.tbl]]
    list [catch {::tafso::gmid::resistance $table 9.99} message] $message \
        [catch {::tafso::gmid::resistance $table 50.01} message] $message
} -result {1 {l 9.99 is outside the table, 10 to 50} 1 {l 50.01 is outside the table, 10 to 50}}

test gmid-kind {a transistor lookup on a resistor table fails, and the other way round} -body {
    set table [::tafso::gmid::load [case_path gmid_resistor.tbl]]
    list [catch {::tafso::gmid::lookup $table id_w 10 0.2 0 0.5} message] [string match {*gmid_resistor.tbl is not a transistor table} $message] \
        [catch {::tafso::gmid::resistance $small 0.5} message] [string match {*gmid_small.tbl is not a resistor table} $message]
} -result {1 1 1 1}

# COMMITTED TABLES
test gmid-committed {every family, corner and temperature has a table on the sweeps' grid} -body {
    set problems {}
    set corners [::tafso::gmid::sites]
    foreach family [::tafso::gmid::sweeps] {
        dict for {corner_name corner} $corners {
            set table [::tafso::gmid::load [::tafso::gmid::path [dict get $family name] $corner_name]]
            set expected [dict create model [dict get $family model] w [dict get $family w] corner $corner_name \
                process [dict get $corner process] res [dict get $corner res] cap [dict get $corner cap] \
                vdd [dict get $corner vdd] temp [dict get $corner temp] l [dict get $family l]]
            if {[dict get $family kind] eq "fet"} {
                dict set expected vds [dict get $family vds]
                dict set expected vsb [dict get $family vsb]
                dict set expected vgs [::tafso::gmid::vgs_grid [dict get $corner vdd] [dict get $family vgs_step]]
            }
            dict for {key value} $expected {
                set found [dict get $table $key]
                if {[string is list $value] && [llength $value] > 1} {
                    set same [expr {[llength $found] == [llength $value]}]
                    foreach a $found b $value {
                        if {$same && abs($a - $b) > 1e-9} {
                            set same 0
                        }
                    }
                } elseif {[string is double -strict $value]} {
                    set same [expr {$found == $value}]
                } else {
                    set same [expr {$found eq $value}]
                }
                if {!$same} {
                    lappend problems "[dict get $family name] $corner_name $key: $found, not $value"
                }
            }
        }
    }
    set problems
} -result {}

test gmid-rebuild {the nfet_01v8_w2 table at tt, 27 C is what `tafso gmid` writes} -setup {
    set folder [file join $test_root build tests gmid_rebuild]
    file delete -force $folder
} -body {
    lassign [run_tafso gmid -family nfet_01v8_w2 -corner tt -temp 27 -out $folder] code output
    if {$code} {
        error $output
    }
    set committed [split [slurp [::tafso::gmid::path nfet_01v8_w2 tt_27c]] \n]
    set rebuilt [split [slurp [file join $folder nfet_01v8_w2_tt_27c.tbl]] \n]
    set differences {}
    if {[llength $committed] != [llength $rebuilt]} {
        lappend differences "[llength $rebuilt] lines, not [llength $committed]"
    }
    set number 0
    foreach old $committed new $rebuilt {
        incr number
        if {$old ne $new && [llength $differences] < 5} {
            lappend differences "line $number: '$new', committed '$old'"
        }
    }
    set differences
} -result {}

test gmid-rebuild-resistor {the resistor tables at ss are what `tafso gmid` writes, at every temperature} -setup {
    set folder [file join $test_root build tests gmid_rebuild]
    file delete -force $folder
} -body {
    lassign [run_tafso gmid -family res_high_po_0p35 -corner ss -out $folder] code output
    if {$code} {
        error $output
    }
    lmap label {m40c 27c 85c} {
        expr {[slurp [file join $folder res_high_po_0p35_ss_$label.tbl]] eq [slurp [::tafso::gmid::path res_high_po_0p35 ss_$label]]}
    }
} -result {1 1 1}

# SPOT CHECKS
# Each runs op on its own deck and loads the kit's section with ngspice's .lib.
test gmid-spot-nfet {nfet_01v8 w 2 l 0.5 at tt, vds 0.9, vsb 0, vgs 0.8: id/W and gm/id within 1 %} -body {
    set device @m.x1.msky130_fd_pr__nfet_01v8
    lassign [spot nfet [list ".lib LIBRARY tt" ".temp 27" \
        "x1 d g 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58" \
        "vd d 0 0.9" "vg g 0 0.8"] [list $device\[id\] $device\[gm\]]] id gm
    set table [::tafso::gmid::load [::tafso::gmid::path nfet_01v8_w2 tt_27c]]
    list [close_to [::tafso::gmid::lookup $table id_w 0.5 0.9 0 0.8] [expr {$id / 2}] 0.01] \
        [close_to [::tafso::gmid::lookup $table gm_id 0.5 0.9 0 0.8] [expr {$gm / $id}] 0.01]
} -result {1 1}

test gmid-spot-pfet {pfet_01v8_lvt w 2.7 l 1 at ss from a 1.62 V rail, vsd 0.6, vbs 0.3, vsg 0.9: magnitudes within 1 %} -body {
    set device @m.x1.msky130_fd_pr__pfet_01v8_lvt
    lassign [spot pfet [list ".lib LIBRARY ss" ".temp 85" \
        "x1 d g s b sky130_fd_pr__pfet_01v8_lvt w=2.7 l=1 nf=1 ad=0.783 as=0.783 pd=5.98 ps=5.98" \
        "vs s 0 1.62" "vd d 0 1.02" "vg g 0 0.72" "vb b 0 1.92"] \
        [list $device\[id\] $device\[gm\] $device\[gmbs\]]] id gm gmbs
    set id [expr {abs($id)}]
    set table [::tafso::gmid::load [::tafso::gmid::path pfet_01v8_lvt_w2p7 ss_85c]]
    list [close_to [::tafso::gmid::lookup $table id_w 1 0.6 0.3 0.9] [expr {$id / 2.7}] 0.01] \
        [close_to [::tafso::gmid::lookup $table gm_id 1 0.6 0.3 0.9] [expr {$gm / $id}] 0.01] \
        [close_to [::tafso::gmid::lookup $table gmb_id 1 0.6 0.3 0.9] [expr {$gmbs / $id}] 0.01]
} -result {1 1 1}

test gmid-spot-resistor {res_high_po_0p35 l 100 at tt within 0.01 %} -body {
    lassign [spot resistor [list ".lib LIBRARY tt" ".temp 27" \
        "x1 a 0 0 sky130_fd_pr__res_high_po_0p35 l=100" "va a 0 0.1"] {i(va)}] current
    set table [::tafso::gmid::load [::tafso::gmid::path res_high_po_0p35 tt_27c]]
    close_to [::tafso::gmid::resistance $table 100] [expr {0.1 / abs($current)}] 1e-4
} -result 1

# The ss and ff resistors have no section of the kit to compare with, because
# the kit's passive corners come with typical transistors and the poly width
# moves with the transistor corner. Their order is checked instead.
test gmid-resistor-corners {at every length and temperature the resistor is highest at ss and lowest at ff} -body {
    set out_of_order {}
    foreach label {m40c 27c 85c} {
        foreach corner {tt ss ff} {
            set $corner [::tafso::gmid::load [::tafso::gmid::path res_high_po_0p35 ${corner}_$label]]
        }
        foreach length [dict get $tt l] {
            set values [lmap table [list $ss $tt $ff] {::tafso::gmid::resistance $table $length}]
            if {!([lindex $values 0] > [lindex $values 1] && [lindex $values 1] > [lindex $values 2])} {
                lappend out_of_order "$label l $length: $values"
            }
        }
    }
    set out_of_order
} -result {}

# The kit's models give the high-resistance poly a positive temperature
# coefficient, so the 85 C tables must lie above the -40 C ones.
test gmid-resistor-temperature {at every corner and length the resistor is higher at 85 C than at -40 C} -body {
    set out_of_order {}
    foreach corner {tt ss ff} {
        set cold [::tafso::gmid::load [::tafso::gmid::path res_high_po_0p35 ${corner}_m40c]]
        set hot [::tafso::gmid::load [::tafso::gmid::path res_high_po_0p35 ${corner}_85c]]
        foreach length [dict get $cold l] {
            if {!([::tafso::gmid::resistance $hot $length] > [::tafso::gmid::resistance $cold $length])} {
                lappend out_of_order "$corner l $length"
            }
        }
    }
    set out_of_order
} -result {}

# COMMAND LINE
test gmid-cli-family {an unknown family fails and names the families} -body {
    lassign [run_tafso gmid -family nfet_01v8_w3] code output
    list $code [string match "*no family 'nfet_01v8_w3' (families: nfet_01v8_w2, *" $output]
} -result {1 1}

test gmid-cli-corner {an unknown corner fails} -body {
    lassign [run_tafso gmid -corner sf] code output
    list $code [string match "*no corner 'sf' (corners: tt, ss, ff)*" $output]
} -result {1 1}

test gmid-cli-temp {a temperature without tables fails} -body {
    lassign [run_tafso gmid -temp 0] code output
    list $code [string match "*no temperature '0' (temperatures: -40, 27, 85)*" $output]
} -result {1 1}

test gmid-cli-jobs {a job count below 1 fails} -body {
    lassign [run_tafso gmid -jobs 0] code output
    list $code [string match "*-jobs is not a positive whole number: 0*" $output]
} -result {1 1}

test gmid-cli-option {an unknown option fails} -body {
    lassign [run_tafso gmid -threads 2] code output
    list $code [string match "*unknown option -threads*" $output]
} -result {1 1}

cleanupTests
