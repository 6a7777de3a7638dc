source [file join [file dirname [info script]] common.tcl]
package require tafso::centroid

set tafso [file join $test_root bin tafso]
set planted [file join $test_root build tests centroid_cases]
set scratch [file join $test_root build tests centroid]
file mkdir $scratch

# An extraction excerpt NAME_ext.txt with its gate boxes NAME_gates.txt
proc analyse {name} {
    ::tafso::centroid::analyse [case_path ${name}_ext.txt] [case_path ${name}_gates.txt]
}

# Per array: offset in pitches and the number of ring gaps
proc figures {name} {
    lmap array [dict get [analyse $name] arrays] {
        list [::tafso::centroid::figure [dict get $array offset]] [llength [dict get $array gaps]]
    }
}

proc failures {name} {
    ::tafso::centroid::failures [analyse $name]
}

# Private nets and size of each unit group of the one array in the case
proc groups {name} {
    set array [lindex [dict get [analyse $name] arrays] 0]
    lsort [lmap group [dict get $array groups] {
        list [dict get $group nets] [llength [dict get $group devices]]
    }]
}

# Exit code, standard output and standard error of tafso centroid
proc centroid {args} {
    set errors [file join $::scratch centroid.err]
    set code 0
    if {[catch {exec [info nameofexecutable] $::tafso centroid {*}$args 2> $errors} output]} {
        if {[lindex $::errorCode 0] ne "CHILDSTATUS"} {
            error $output
        }
        set code [lindex $::errorCode 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    list $code $output [string trim [::tafso::settings::slurp $errors]]
}

# PARSING
test centroid-parse {a device record gives its class, model, gate corner, size and terminal nets} -body {
    set extraction [::tafso::centroid::read_ext [case_path centroid_parallel_ext.txt]]
    set device [lindex [dict get $extraction devices] 0]
    list [llength [dict get $extraction devices]] [dict get $extraction unit] \
        [dict get $device class] [dict get $device model] [dict get $device corner] \
        [dict get $device w] [dict get $device l] [dict get $device nets]
} -result {24 0.005 msubckt sky130_fd_pr__nfet_01v8 {-50 -250} 500 100 {g vss da}}

test centroid-gate-boxes {each device gets the centre of its gate box} -body {
    set extraction [::tafso::centroid::read_ext [case_path centroid_lying_ext.txt]]
    set boxes [::tafso::centroid::read_gates [case_path centroid_lying_gates.txt]]
    set device [lindex [::tafso::centroid::place [dict get $extraction devices] $boxes centroid_lying_gates.txt] 0]
    list [dict get $device corner] [dict get $device box] [dict get $device x] [dict get $device y]
} -result {{-250 -50} {-250 -50 250 50} 0.0 0.0}

test centroid-dummies {devices with every terminal on one net are dummies} -body {
    set extraction [::tafso::centroid::read_ext [case_path centroid_parallel_ext.txt]]
    llength [lmap device [dict get $extraction devices] {
        if {![::tafso::centroid::dummy $device]} continue
        set device
    }]
} -result 16

# UNIT GROUPS
test centroid-groups-parallel {fingers on a private drain form one group} -body {
    groups centroid_parallel
} -result {{da 4} {db 4}}

test centroid-groups-series {two devices in series on a private middle net form one group, the supply and the shared output being rails} -body {
    groups centroid_series
} -result {{m0 2} {m1 2} {m2 2} {m3 2}}

test centroid-groups-binary {the drain of the largest binary group is no rail, although it is among the largest nets} -body {
    groups centroid_binary
} -result {{{d0 m0} 2} {{d1 m1} 2} {{d2 m2 m3} 4} {{d3 m4 m5 m6 m7} 8}}

test centroid-groups-mirror {diode fingers between shared nets only form one group} -body {
    groups centroid_mirror
} -result {{out 4} {{} 4}}

test centroid-fingers {one device of eight fingers is no matched array} -body {
    analyse centroid_fingers
} -returnCodes error -match glob -result {no matched array in *centroid_fingers_ext.txt: * (8 sky130_fd_pr__nfet_01v8 w 2.500 um l 0.500 um on g form one unit group)}

test centroid-switches {switches on one gate line that share no source or drain net are a note, not an array} -body {
    ::tafso::centroid::report [analyse centroid_switches]
} -result {note: 9 sky130_fd_pr__pfet_01v8_lvt w 2.000 um l 2.000 um on enb share no source or drain net
array g: sky130_fd_pr__nfet_01v8 w 2.500 um l 0.500 um, 8 units in 2 groups, 16 dummies, pitch 1.250 um
centroid_offset_pitch = 0.000
ring_gaps = 0}

test centroid-seven {seven units are no array} -body {
    analyse centroid_seven
} -returnCodes error -match glob -result {no matched array in *centroid_seven_ext.txt: no 8 devices *}

# CENTROIDS
test centroid-parallel {a common-centroid array with a closed ring passes} -body {
    list [figures centroid_parallel] [failures centroid_parallel]
} -result {{{0.000 0}} {}}

test centroid-series {point-symmetric series units pass} -body {
    list [figures centroid_series] [failures centroid_series]
} -result {{{0.000 0}} {}}

test centroid-limit-over {a group 0.102 pitch off centre fails} -body {
    list [figures centroid_limit_over] [failures centroid_limit_over]
} -result {{{0.102 0}} {{array g: the group on da is 0.102 pitch from the array's centroid, more than 0.1 (2 of 2 groups are over)}}}

test centroid-limit-under {a group 0.098 pitch off centre passes} -body {
    list [figures centroid_limit_under] [failures centroid_limit_under]
} -result {{{0.098 0}} {}}

test centroid-worst-first {the worse of two groups is reported when it comes first} -body {
    list [figures centroid_worst_first] [failures centroid_worst_first]
} -result {{{0.105 0}} {{array g: the group on da is 0.105 pitch from the array's centroid, more than 0.1 (1 of 2 groups are over)}}}

test centroid-worst-last {the worse of two groups is reported when it comes last} -body {
    list [figures centroid_worst_last] [failures centroid_worst_last]
} -result {{{0.105 0}} {{array g: the group on db is 0.105 pitch from the array's centroid, more than 0.1 (1 of 2 groups are over)}}}

# DUMMY RING
test centroid-ring-side {a dummy missing on a side opens the ring} -body {
    list [figures centroid_ring_side] [failures centroid_ring_side]
} -result {{{0.000 1}} {{array g: the dummy ring has 1 gap, at (2.500, 7.000) um}}}

test centroid-ring-corner {a dummy missing at a corner opens the ring} -body {
    list [figures centroid_ring_corner] [failures centroid_ring_corner]
} -result {{{0.000 1}} {{array g: the dummy ring has 1 gap, at (-1.250, -3.500) um}}}

test centroid-ring-near {a dummy 0.48 step off its place still holds it} -body {
    list [figures centroid_ring_near] [failures centroid_ring_near]
} -result {{{0.000 0}} {}}

test centroid-ring-far {a dummy 0.52 step off its place leaves a gap} -body {
    list [figures centroid_ring_far] [failures centroid_ring_far]
} -result {{{0.000 1}} {{array g: the dummy ring has 1 gap, at (5.000, 0.000) um}}}

test centroid-ring-model {dummies of another model do not close the ring} -body {
    figures centroid_ring_model
} -result {{0.000 16}}

test centroid-ring-unshorted {a ring device with its drain on another net is no dummy} -body {
    list [figures centroid_ring_unshorted] [failures centroid_ring_unshorted]
} -result {{{0.000 1}} {{array g: the dummy ring has 1 gap, at (1.250, 7.000) um}}}

test centroid-row {a single row passes with dummy rows 1.20 um from it, within the 1.25 um pitch} -body {
    list [figures centroid_row] [failures centroid_row]
} -result {{{0.000 0}} {}}

test centroid-row-far {a dummy row 1.30 um from the row, more than the 1.25 um pitch, leaves that side open} -body {
    list [figures centroid_row_far] [failures centroid_row_far]
} -result {{{0.000 10}} {{array g: the dummy ring has 10 gaps, at (-1.250, open above) um, (0.000, open above) um, (1.250, open above) um, (2.500, open above) um, ...}}}

test centroid-lying {units turned a quarter with long dummy rows above and below pass} -body {
    list [figures centroid_lying] [failures centroid_lying]
} -result {{{0.000 0}} {}}

test centroid-lying-short {a long dummy one place short leaves the corner open} -body {
    list [figures centroid_lying_short] [failures centroid_lying_short]
} -result {{{0.000 1}} {{array g: the dummy ring has 1 gap, at (14.000, 3.000) um}}}

# REPORT
test centroid-report {each array is named, then its figures} -body {
    ::tafso::centroid::report [analyse centroid_series]
} -result {array g: sky130_fd_pr__nfet_01v8 w 2.500 um l 0.500 um, 8 units in 4 groups, 16 dummies, pitch 1.250 um
centroid_offset_pitch = 0.000
ring_gaps = 0}

# BAD EXTRACTIONS
test centroid-garbled {a device record with a field missing fails} -body {
    analyse centroid_garbled
} -returnCodes error -match glob -result {*centroid_garbled_ext.txt line 8: garbled device record, its terminals are not whole}

test centroid-bad-coordinate {a device record with a coordinate that is no integer fails} -body {
    analyse centroid_bad_coordinate
} -returnCodes error -match glob -result {*centroid_bad_coordinate_ext.txt line 8: garbled device record, '45O' is not a coordinate}

test centroid-unknown-record {a record of no known kind fails} -body {
    analyse centroid_unknown_record
} -returnCodes error -match glob -result {*centroid_unknown_record_ext.txt line 9: unknown record 'fet'}

test centroid-not-flat {a hierarchical extraction fails} -body {
    analyse centroid_not_flat
} -returnCodes error -match glob -result {*centroid_not_flat_ext.txt line 6: the extraction is not flat (use record)}

test centroid-nokit {an extraction with another technology fails} -body {
    analyse centroid_nokit
} -returnCodes error -match glob -result {*centroid_nokit_ext.txt was extracted with the technology 'nokit', not sky130A}

test centroid-no-scale {an extraction without its scale fails} -body {
    analyse centroid_no_scale
} -returnCodes error -match glob -result {*centroid_no_scale_ext.txt has no scale record}

test centroid-no-devices {an extraction without devices fails} -body {
    analyse centroid_no_devices
} -returnCodes error -match glob -result {*centroid_no_devices_ext.txt holds no devices}

test centroid-no-gates {an extraction without its gate boxes fails} -body {
    analyse centroid_no_gates
} -returnCodes error -match glob -result {no gate boxes *centroid_no_gates_gates.txt}

test centroid-gate-missing {a unit without a gate box fails} -body {
    analyse centroid_gate_missing
} -returnCodes error -match glob -result {*centroid_gate_missing_gates.txt has no gate box for the device on line 11 (at 200 450)}

test centroid-gates-garbled {a gate box with a field missing fails} -body {
    analyse centroid_gates_garbled
} -returnCodes error -match glob -result {*centroid_gates_garbled_gates.txt line 25: garbled gate box '950 1150 950 1150 1050'}

test centroid-empty {an empty extraction fails} -body {
    analyse centroid_empty
} -returnCodes error -match glob -result {*centroid_empty_ext.txt is empty}

test centroid-missing {a missing extraction fails} -body {
    analyse centroid_no_such_file
} -returnCodes error -match glob -result {no extraction *centroid_no_such_file_ext.txt}

# PLANTED LAYOUTS
# The generator draws the arrays with the kit's device generator and writes
# their GDS into build/, where every case below reads it.
set generator [file join $test_root tests cases centroid_generate.tcl]
set rcfile [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : ""}] sky130A libs.tech magic sky130A.magicrc]
file delete -force $planted
set generated [catch {
    exec magic -dnull -noconsole -rcfile $rcfile $generator < /dev/null > [file join $scratch generate.log] 2>@1
} generation]

test centroid-planted-generate {the generator writes every planted GDS} -body {
    list $generated [lmap name {ok swapped no_corner no_side no_poly} {
        file size [file join $planted centroid_$name.gds]
    }]
} -match glob -result {0 {[1-9]* [1-9]* [1-9]* [1-9]* [1-9]*}}

test centroid-planted-ok {the common-centroid array with a closed ring passes} -body {
    centroid [file join $planted centroid_ok.gds] centroid_ok
} -result {0 {array g: sky130_fd_pr__nfet_01v8 w 2.000 um l 0.500 um, 8 units in 2 groups, 16 dummies, pitch 1.480 um
centroid_offset_pitch = 0.000
ring_gaps = 0} {}}

test centroid-planted-swapped {two units of the two groups exchanged, each moved by one pitch, fail} -body {
    centroid [file join $planted centroid_swapped.gds] centroid_swapped
} -result {1 {array g: sky130_fd_pr__nfet_01v8 w 2.000 um l 0.500 um, 8 units in 2 groups, 16 dummies, pitch 1.480 um
centroid_offset_pitch = 0.250
ring_gaps = 0} {tafso: array g: the group on da is 0.250 pitch from the array's centroid, more than 0.1 (2 of 2 groups are over)}}

test centroid-planted-no-corner {the array without a corner dummy fails} -body {
    centroid [file join $planted centroid_no_corner.gds] centroid_no_corner
} -result {1 {array g: sky130_fd_pr__nfet_01v8 w 2.000 um l 0.500 um, 8 units in 2 groups, 15 dummies, pitch 1.480 um
centroid_offset_pitch = 0.000
ring_gaps = 1} {tafso: array g: the dummy ring has 1 gap, at (0.000, -0.155) um}}

test centroid-planted-no-side {the array without a dummy on its upper side fails} -body {
    centroid [file join $planted centroid_no_side.gds] centroid_no_side
} -result {1 {array g: sky130_fd_pr__nfet_01v8 w 2.000 um l 0.500 um, 8 units in 2 groups, 15 dummies, pitch 1.480 um
centroid_offset_pitch = 0.000
ring_gaps = 1} {tafso: array g: the dummy ring has 1 gap, at (2.960, 8.755) um}}

test centroid-planted-no-poly {the array without its poly layer fails} -body {
    lassign [centroid [file join $planted centroid_no_poly.gds] centroid_no_poly] code output message
    list $code $output [string match {tafso: *centroid_no_poly_flat.ext holds no devices} $message]
} -result {1 {} 1}

test centroid-planted-truncated {a GDS cut short fails} -setup {
    set path [file join $scratch centroid_cut.gds]
    set handle [open [file join $planted centroid_ok.gds] rb]
    set data [read $handle]
    close $handle
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 [expr {[string length $data] / 2}]]
    close $handle
} -body {
    lassign [centroid $path centroid_ok] code output message
    list $code $output [string match {tafso: Magic could not read *centroid_cut.gds: Error while reading cell "centroid_ok"*} $message]
} -result {1 {} 1}

test centroid-planted-no-cell {a cell that the GDS does not hold fails} -body {
    lassign [centroid [file join $planted centroid_ok.gds] nocell] code output message
    list $code $output [string match {tafso: Magic failed on nocell: centroid extract: no cell nocell in *centroid_ok.gds*} $message]
} -result {1 {} 1}

test centroid-planted-empty {an empty GDS fails} -setup {
    set path [file join $scratch centroid_empty.gds]
    close [open $path w]
} -body {
    lassign [centroid $path centroid_ok] code output message
    list $code $output [string match {tafso: *centroid_empty.gds is empty} $message]
} -result {1 {} 1}

test centroid-planted-missing {a missing GDS fails} -body {
    lassign [centroid [file join $scratch no_such.gds] centroid_ok] code output message
    list $code $output [string match {tafso: no GDS *no_such.gds} $message]
} -result {1 {} 1}

test centroid-kit-nokit {a kit without its Magic startup file fails} -setup {
    set ::tafso::centroid::kit nokit
} -body {
    ::tafso::centroid::check [file join $planted centroid_ok.gds] centroid_ok [file join $scratch nokit]
} -cleanup {
    set ::tafso::centroid::kit sky130A
} -returnCodes error -match glob -result {no Magic startup file */nokit/libs.tech/magic/nokit.magicrc}

test centroid-arguments {centroid without its two arguments fails} -body {
    centroid [file join $planted centroid_ok.gds]
} -result {1 {} {tafso: centroid needs GDS and CELL}}

cleanupTests
