package require tafso
package provide tafso::centroid 0.1

namespace eval ::tafso::centroid {
    variable kit sky130A
    variable max_offset 0.1        ;# pitch, group centroid to array centroid
    variable min_devices 8
    variable shown_gaps 4          ;# ring gaps named in a failure
    variable rail_candidates 4     ;# largest nets tried as rails

    # Device classes that form arrays, with the terminal that an array shares:
    # the gate of a transistor. A MIM capacitor (csubckt) would share its
    # bottom plate, terminal 1.
    variable kinds {msubckt 0}

    # Records of a flat extraction that carry nothing the check uses
    variable ignored {timestamp version style resistclasses parameters port node substrate equiv
        cap subcap attr killnode resist distance abstract properties}
}

# EXTRACTION

# Magic's scale line gives the length unit in 1e-8 um for the kit's ngspice
# style (lambda 1E6 in its tech file), which makes 500000 for 5 nm.
proc ::tafso::centroid::read_ext {path} {
    variable kit
    variable ignored
    if {![file exists $path]} {
        error "no extraction $path"
    }
    set text [::tafso::settings::slurp $path]
    if {[string trim $text] eq ""} {
        error "$path is empty"
    }

    set tech ""
    set unit ""
    set devices {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {"[^"]*"|\S+} $line]
        if {![llength $fields]} continue
        set word [lindex $fields 0]
        switch -- $word {
            tech {
                set tech [lindex $fields 1]
            }
            scale {
                set length [lindex $fields 3]
                if {[llength $fields] != 4 || ![::tafso::wrdata::number $length] || $length <= 0} {
                    error "$path line $number: garbled scale record '$line'"
                }
                set unit [expr {$length * 1e-8}]
            }
            device {
                lappend devices [device $fields $number $path]
            }
            use - merge {
                error "$path line $number: the extraction is not flat ($word record)"
            }
            default {
                if {$word ni $ignored} {
                    error "$path line $number: unknown record '$word'"
                }
            }
        }
    }
    if {$tech ne $kit} {
        error "$path was extracted with the technology '$tech', not $kit"
    }
    if {$unit eq ""} {
        error "$path has no scale record"
    }
    if {![llength $devices]} {
        error "$path holds no devices"
    }
    dict create path $path unit $unit devices $devices
}

# One device record: device CLASS MODEL X1 Y1 X2 Y2 [PARAMETER=VALUE ...]
# "SUBSTRATE" then "NET" LENGTH ATTRIBUTES for each terminal. The box is one
# unit at the lower-left corner of the gate, which names the device in the
# file of gate boxes.
proc ::tafso::centroid::device {fields number path} {
    set garbled "$path line $number: garbled device record"
    lassign $fields - class model x1 y1 x2 y2
    if {[llength $fields] < 7 || [string match {"*} $model]} {
        error $garbled
    }
    foreach value [list $x1 $y1 $x2 $y2] {
        if {![string is entier -strict $value]} {
            error "$garbled, '$value' is not a coordinate"
        }
    }
    set rest [lrange $fields 7 end]

    # PARAMETERS
    set parameters [dict create]
    while {[llength $rest] && ![string match {"*} [lindex $rest 0]]} {
        set rest [lassign $rest parameter]
        if {[regexp {^([^=]+)=(.*)$} $parameter -> name value]} {
            dict set parameters $name $value
        }
    }
    foreach name {w l} {
        set $name ""
        if {[dict exists $parameters $name]} {
            set $name [dict get $parameters $name]
            if {![string is entier -strict [set $name]] || [set $name] <= 0} {
                error "$garbled, $name is '[set $name]'"
            }
        }
    }

    # TERMINALS
    set rest [lassign $rest substrate]
    if {![string match {"*"} $substrate] || ![llength $rest] || [llength $rest] % 3} {
        error "$garbled, its terminals are not whole"
    }
    set nets {}
    foreach {net length attributes} $rest {
        if {![string match {"*"} $net] || ![string is entier -strict $length] || [string match {"*} $attributes]} {
            error "$garbled, bad terminal $net $length $attributes"
        }
        lappend nets [string range $net 1 end-1]
    }
    if {$class eq "msubckt" && $w ne "" && $l ne "" && [llength $nets] < 2} {
        error "$garbled, a transistor with [llength $nets] terminal"
    }

    dict create line $number class $class model $model corner [list $x1 $y1] w $w l $l nets $nets
}

# Gate boxes written beside the extraction, one line X1 Y1 GX1 GY1 GX2 GY2 for
# the device whose corner is X1 Y1
proc ::tafso::centroid::read_gates {path} {
    if {![file exists $path]} {
        error "no gate boxes $path"
    }
    set boxes [dict create]
    set number 0
    foreach line [split [::tafso::settings::slurp $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} continue
        set words [lsearch -all -inline -not -regexp $fields {^-?[0-9]+$}]
        if {[llength $fields] != 6 || [llength $words]} {
            error "$path line $number: garbled gate box '$line'"
        }
        lassign $fields x y x1 y1 x2 y2
        if {$x2 <= $x1 || $y2 <= $y1} {
            error "$path line $number: an empty gate box"
        }
        dict set boxes [list $x $y] [list $x1 $y1 $x2 $y2]
    }
    return $boxes
}

# Every device of an array class gets its gate box and the centre of that box
proc ::tafso::centroid::place {devices boxes path} {
    variable kinds
    lmap device $devices {
        set corner [dict get $device corner]
        if {[dict exists $boxes $corner]} {
            set box [dict get $boxes $corner]
            lassign $box x1 y1 x2 y2
            dict set device box $box
            dict set device x [expr {($x1 + $x2) / 2.0}]
            dict set device y [expr {($y1 + $y2) / 2.0}]
        } elseif {[dict exists $kinds [dict get $device class]] && [dict get $device w] ne ""} {
            error "$path has no gate box for the device on line [dict get $device line] (at $corner)"
        }
        set device
    }
}

# Every terminal on one net, the substrate aside
proc ::tafso::centroid::dummy {device} {
    expr {[llength [lsort -unique [dict get $device nets]]] == 1}
}

# ARRAYS

# Devices of one class in kinds, one model, one size and one shared net, at
# least min_devices of them and not dummies. Two kinds of such sets are no
# matched array and come back as notes: devices that share no source or drain
# net, such as enable switches spread over a cell, and a set that forms a
# single unit group, which is one device drawn as fingers.
proc ::tafso::centroid::arrays {devices} {
    variable kinds
    variable min_devices
    set candidates [dict create]
    foreach device $devices {
        set class [dict get $device class]
        if {![dict exists $kinds $class] || [dict get $device w] eq "" || [dict get $device l] eq ""
                || [dummy $device]} continue
        set net [lindex [dict get $device nets] [dict get $kinds $class]]
        dict lappend candidates [list [dict get $device model] [dict get $device w] [dict get $device l] $net] $device
    }
    set found {}
    set notes {}
    dict for {signature members} $candidates {
        if {[llength $members] < $min_devices} continue
        lassign $signature model w l net
        set candidate [dict create model $model w $w l $l net $net devices $members]
        set touching [dict create]
        foreach device $members {
            foreach other [lsort -unique [dict get $device nets]] {
                if {$other ne $net} {dict incr touching $other}
            }
        }
        set joining [lmap count [dict values $touching] {
            if {$count < 2} continue
            set count
        }]
        if {![llength $joining]} {
            lappend notes [dict replace $candidate reason "share no source or drain net"]
            continue
        }
        set groups [groups $members $net]
        if {[llength $groups] < 2} {
            lappend notes [dict replace $candidate reason "form one unit group"]
            continue
        }
        lappend found [dict replace $candidate groups $groups]
    }
    dict create arrays $found notes $notes
}

# Unit groups of an array as {devices {INDEX ...} nets {PRIVATE ...}}. Devices
# join through every net except the shared ones, which are the array's own net
# and a choice among the largest other nets. A rail reaches every unit, so a
# choice counts only if each of its nets reaches every group, and the one that
# gives the most groups is taken. A rail may touch only half the devices, as
# the supply of units made of two devices in series does.
proc ::tafso::centroid::groups {members key} {
    variable rail_candidates
    set touching [dict create]
    set index 0
    foreach device $members {
        foreach net [lsort -unique [dict get $device nets]] {
            dict lappend touching $net $index
        }
        incr index
    }
    set count [llength $members]
    set sizes {}
    dict for {net on} $touching {
        if {$net ne $key && [llength $on] > 1} {
            lappend sizes [list $net [llength $on]]
        }
    }
    set largest [lmap entry [lrange [lsort -integer -decreasing -index 1 [lsort -index 0 $sizes]] 0 $rail_candidates-1] {
        lindex $entry 0
    }]

    # Choices with fewer nets come first and win a tie.
    set choices {}
    for {set mask 1} {$mask < (1 << [llength $largest])} {incr mask} {
        set choice {}
        for {set bit 0} {$bit < [llength $largest]} {incr bit} {
            if {$mask & (1 << $bit)} {lappend choice [lindex $largest $bit]}
        }
        lappend choices [list [llength $choice] $choice]
    }
    set choices [lmap entry [lsort -integer -index 0 $choices] {lindex $entry 1}]
    set shared [list $key]
    set parts [components $count $touching $shared]
    foreach choice $choices {
        set trial [concat [list $key] $choice]
        set trial_parts [components $count $touching $trial]
        if {[llength $trial_parts] <= [llength $parts]} continue
        set part_of [dict create]
        set number 0
        foreach part $trial_parts {
            foreach member $part {
                dict set part_of $member $number
            }
            incr number
        }
        set rails 1
        foreach net $choice {
            set reached [lsort -unique [lmap member [dict get $touching $net] {dict get $part_of $member}]]
            if {[llength $reached] < [llength $trial_parts]} {
                set rails 0
                break
            }
        }
        if {$rails} {
            set shared $trial
            set parts $trial_parts
        }
    }

    # Devices with no private net lie in parallel between shared nets, so
    # together they make one group.
    set groups {}
    set parallel {}
    foreach part $parts {
        set private {}
        foreach member $part {
            foreach net [dict get [lindex $members $member] nets] {
                if {$net ni $shared} {lappend private $net}
            }
        }
        if {![llength $private]} {
            lappend parallel {*}$part
            continue
        }
        lappend groups [dict create devices [lsort -integer $part] nets [lsort -unique $private]]
    }
    if {[llength $parallel]} {
        lappend groups [dict create devices [lsort -integer $parallel] nets {}]
    }
    return $groups
}

# Connected sets of devices through the nets that are not shared
proc ::tafso::centroid::components {count touching shared} {
    set parent {}
    for {set index 0} {$index < $count} {incr index} {
        lappend parent $index
    }
    dict for {net members} $touching {
        if {$net in $shared} continue
        set first [root $parent [lindex $members 0]]
        foreach member [lrange $members 1 end] {
            lset parent [root $parent $member] $first
        }
    }
    set parts [dict create]
    for {set index 0} {$index < $count} {incr index} {
        dict lappend parts [root $parent $index] $index
    }
    return [dict values $parts]
}

proc ::tafso::centroid::root {parent index} {
    while {[lindex $parent $index] != $index} {
        set index [lindex $parent $index]
    }
    return $index
}

# FIGURES

proc ::tafso::centroid::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Coordinates closer than tolerance to the previous one join its level
proc ::tafso::centroid::levels {values tolerance} {
    set levels {}
    set run {}
    foreach value [lsort -real $values] {
        if {[llength $run] && $value - [lindex $run end] > $tolerance} {
            lappend levels [mean $run]
            set run {}
        }
        lappend run $value
    }
    lappend levels [mean $run]
    return $levels
}

proc ::tafso::centroid::nearest {levels value} {
    set best 0
    set index 0
    foreach level $levels {
        if {abs($level - $value) < abs([lindex $levels $best] - $value)} {
            set best $index
        }
        incr index
    }
    return $best
}

proc ::tafso::centroid::spacing {levels} {
    set step ""
    foreach low [lrange $levels 0 end-1] high [lrange $levels 1 end] {
        if {$step eq "" || $high - $low < $step} {
            set step [expr {$high - $low}]
        }
    }
    return $step
}

# Offsets of the unit groups and the ring of one array, in ext units and pitches
proc ::tafso::centroid::measure {array devices} {
    set units [dict get $array devices]
    set size [dict create \
        x [tcl::mathfunc::min {*}[lmap unit $units {expr {[lindex [dict get $unit box] 2] - [lindex [dict get $unit box] 0]}}]] \
        y [tcl::mathfunc::min {*}[lmap unit $units {expr {[lindex [dict get $unit box] 3] - [lindex [dict get $unit box] 1]}}]]]

    # PITCH
    set steps [dict create]
    set places [dict create]
    foreach axis {x y} {
        set values [lmap unit $units {dict get $unit $axis}]
        dict set places $axis [levels $values [expr {[dict get $size $axis] / 2.0}]]
        dict set steps $axis [spacing [dict get $places $axis]]
    }
    set defined [lsearch -all -inline -not [dict values $steps] ""]
    if {![llength $defined]} {
        error "the units of array [dict get $array net] lie in one place"
    }
    set pitch [tcl::mathfunc::min {*}$defined]

    # CENTROIDS
    set centre_x [mean [lmap unit $units {dict get $unit x}]]
    set centre_y [mean [lmap unit $units {dict get $unit y}]]
    set offset -1
    set worst {}
    set offsets {}
    foreach group [dict get $array groups] {
        set members [lmap index [dict get $group devices] {lindex $units $index}]
        set distance [expr {hypot([mean [lmap unit $members {dict get $unit x}]] - $centre_x,
            [mean [lmap unit $members {dict get $unit y}]] - $centre_y) / $pitch}]
        lappend offsets $distance
        if {$distance > $offset} {
            set offset $distance
            set worst [dict get $group nets]
        }
    }

    # RING
    set dummies [lmap device $devices {
        if {[dict get $device model] ne [dict get $array model] || ![dummy $device]} continue
        set device
    }]
    set gaps [ring $units $dummies $places $steps $size $pitch]

    dict create pitch $pitch offset $offset worst $worst offsets $offsets gaps $gaps dummies [llength $dummies]
}

# Sites next to the units, each {X Y}, that no unit or dummy holds. The units'
# levels on each axis, with one step beyond each end, make the sites. A dummy
# holds a site when the site lies less than half a step beyond its gate box on
# both axes, the box being trimmed first by up to half a unit gate: a dummy of
# the unit's size then counts from its centre and holds the nearest site, and
# a long dummy holds every site along it. A single row has no step across it,
# so there the nearest dummy on each side sets the step if its gate box lies
# within one pitch of the units' boxes, and otherwise the sites on that side
# are open and never held.
proc ::tafso::centroid::ring {units dummies places steps size pitch} {
    set other [dict create x y y x]
    set low_edge [dict create x 0 y 1]
    set high_edge [dict create x 2 y 3]
    set sites [dict create]
    foreach axis {x y} {
        set levels [dict get $places $axis]
        set step [dict get $steps $axis]
        if {$step ne ""} {
            set low [expr {[lindex $levels 0] - $step}]
            set high [expr {[lindex $levels end] + $step}]
            dict set sites $axis [list [concat $low $levels $high] [lrepeat [expr {[llength $levels] + 2}] [expr {$step / 2.0}]]]
        }
    }
    foreach axis {x y} {
        if {[dict exists $sites $axis]} continue
        set level [lindex [dict get $places $axis] 0]
        set across [dict get $other $axis]
        lassign [dict get $sites $across] positions windows
        set first [expr {[lindex $positions 0] - [lindex $windows 0]}]
        set last [expr {[lindex $positions end] + [lindex $windows end]}]
        set bottom [tcl::mathfunc::min {*}[lmap unit $units {lindex [dict get $unit box] [dict get $low_edge $axis]}]]
        set top [tcl::mathfunc::max {*}[lmap unit $units {lindex [dict get $unit box] [dict get $high_edge $axis]}]]
        set found [dict create low "" high ""]
        foreach dummy $dummies {
            set box [dict get $dummy box]
            if {[lindex $box [dict get $high_edge $across]] < $first || [lindex $box [dict get $low_edge $across]] > $last} continue
            set distance [expr {[dict get $dummy $axis] - $level}]
            set side [expr {$distance < 0 ? "low" : "high"}]
            set gap [expr {$side eq "low" ? $bottom - [lindex $box [dict get $high_edge $axis]]
                : [lindex $box [dict get $low_edge $axis]] - $top}]
            if {$gap < 0 || $gap > $pitch} continue
            if {[dict get $found $side] eq "" || abs($distance) < [dict get $found $side]} {
                dict set found $side [expr {abs($distance)}]
            }
        }
        lassign [dict values $found] low high
        set reach [lsearch -all -inline -not [list $low $high] ""]
        set window [expr {[llength $reach] ? [tcl::mathfunc::min {*}$reach] / 2.0 : [dict get $size $axis] / 2.0}]
        set open [dict get {x {left right} y {below above}} $axis]
        dict set sites $axis [list \
            [list [expr {$low eq "" ? "open [lindex $open 0]" : $level - $low}] $level \
                [expr {$high eq "" ? "open [lindex $open 1]" : $level + $high}]] \
            [list [expr {$low eq "" ? 0 : $low / 2.0}] $window [expr {$high eq "" ? 0 : $high / 2.0}]]]
    }

    lassign [dict get $sites x] columns column_windows
    lassign [dict get $sites y] rows row_windows
    set taken [dict create]
    foreach unit $units {
        set column [nearest [lrange $columns 1 end-1] [dict get $unit x]]
        set row [nearest [lrange $rows 1 end-1] [dict get $unit y]]
        dict set taken [list [incr column] [incr row]] 1
    }
    set gaps {}
    set seen [dict create]
    foreach place [dict keys $taken] {
        lassign $place column row
        foreach dx {-1 0 1} {
            foreach dy {-1 0 1} {
                set site [list [expr {$column + $dx}] [expr {$row + $dy}]]
                if {[dict exists $taken $site] || [dict exists $seen $site]} continue
                dict set seen $site 1
                lassign $site i j
                set x [lindex $columns $i]
                set y [lindex $rows $j]
                if {![string is double -strict $x] || ![string is double -strict $y]
                        || ![held $dummies $size $x $y [lindex $column_windows $i] [lindex $row_windows $j]]} {
                    lappend gaps [list $x $y]
                }
            }
        }
    }
    return $gaps
}

proc ::tafso::centroid::held {dummies size x y window_x window_y} {
    foreach dummy $dummies {
        lassign [dict get $dummy box] x1 y1 x2 y2
        set trim_x [expr {min([dict get $size x], $x2 - $x1) / 2.0}]
        set trim_y [expr {min([dict get $size y], $y2 - $y1) / 2.0}]
        if {$x > $x1 + $trim_x - $window_x && $x < $x2 - $trim_x + $window_x
                && $y > $y1 + $trim_y - $window_y && $y < $y2 - $trim_y + $window_y} {
            return 1
        }
    }
    return 0
}

# CHECK

# Arrays of a flat extraction with their figures, and the notes on sets that
# are no array
proc ::tafso::centroid::analyse {path gates} {
    variable min_devices
    set extraction [read_ext $path]
    set devices [place [dict get $extraction devices] [read_gates $gates] $gates]
    set unit [dict get $extraction unit]
    set found [arrays $devices]
    set notes [lmap note [dict get $found notes] {dict replace $note unit $unit}]
    if {![llength [dict get $found arrays]]} {
        set said [join [lmap note $notes {describe $note}] "; "]
        error "no matched array in $path: no $min_devices devices of one model and size share a gate\
            and form two or more unit groups[expr {$said eq "" ? "" : " ($said)"}]"
    }
    set arrays [lmap array [dict get $found arrays] {
        dict merge $array [measure $array $devices] [dict create unit $unit]
    }]
    dict create arrays $arrays notes $notes
}

proc ::tafso::centroid::describe {note} {
    format "%d %s w %s um l %s um on %s %s" [llength [dict get $note devices]] [dict get $note model] \
        [microns $note [dict get $note w]] [microns $note [dict get $note l]] [dict get $note net] [dict get $note reason]
}

proc ::tafso::centroid::figure {value} {
    format %.3f $value
}

proc ::tafso::centroid::microns {array value} {
    format %.3f [expr {$value * [dict get $array unit]}]
}

# A note for each set that is no array, then per array a line that names it
# and its figures as name = number
proc ::tafso::centroid::report {analysis} {
    set lines [lmap note [dict get $analysis notes] {string cat "note: " [describe $note]}]
    foreach array [dict get $analysis arrays] {
        lappend lines [format "array %s: %s w %s um l %s um, %d units in %d groups, %d dummies, pitch %s um" \
            [dict get $array net] [dict get $array model] [microns $array [dict get $array w]] \
            [microns $array [dict get $array l]] [llength [dict get $array devices]] \
            [llength [dict get $array groups]] [dict get $array dummies] [microns $array [dict get $array pitch]]]
        lappend lines "centroid_offset_pitch = [figure [dict get $array offset]]"
        lappend lines "ring_gaps = [llength [dict get $array gaps]]"
    }
    join $lines \n
}

# The limit applies to the printed figure, so that a sign-off row on the same
# figure gives the same verdict.
proc ::tafso::centroid::failures {analysis} {
    variable max_offset
    variable shown_gaps
    set messages {}
    foreach array [dict get $analysis arrays] {
        set net [dict get $array net]
        set offset [figure [dict get $array offset]]
        if {$offset > $max_offset} {
            set over [llength [lmap value [dict get $array offsets] {
                if {[figure $value] <= $max_offset} continue
                set value
            }]]
            set worst [dict get $array worst]
            set name [expr {[llength $worst] ? "the group on [join $worst {, }]" : "the group between shared nets only"}]
            lappend messages "array $net: $name is $offset pitch from the array's centroid, more than $max_offset\
                ($over of [llength [dict get $array groups]] groups are over)"
        }
        set gaps [dict get $array gaps]
        if {[llength $gaps]} {
            set places [lmap gap [lrange $gaps 0 $shown_gaps-1] {
                set coordinates [lmap value $gap {
                    if {[string is double -strict $value]} {
                        microns $array $value
                    } else {
                        set value
                    }
                }]
                string cat "([join $coordinates {, }]) um"
            }]
            if {[llength $gaps] > $shown_gaps} {
                lappend places "..."
            }
            set count [llength $gaps]
            lappend messages "array $net: the dummy ring has $count [expr {$count == 1 ? "gap" : "gaps"}], at [join $places {, }]"
        }
    }
    return $messages
}

# MAGIC

# Reads CELL from the GDS, flattens and extracts it into folder, which is
# emptied first so that an old extraction is never read. Returns the .ext file,
# beside which Magic leaves the gate boxes.
proc ::tafso::centroid::extract {gds cell folder} {
    variable kit
    if {![file exists $gds]} {
        error "no GDS $gds"
    }
    if {![file readable $gds] || [file isdirectory $gds]} {
        error "cannot read $gds"
    }
    if {[file size $gds] == 0} {
        error "$gds is empty"
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set rcfile [file join $::env(PDK_ROOT) $kit libs.tech magic $kit.magicrc]
    if {![file readable $rcfile]} {
        error "no Magic startup file $rcfile"
    }
    set script [file join $::tafso::root layout checks centroid_extract.tcl]

    file delete -force $folder
    file mkdir $folder
    set log [file join $folder magic.log]
    set saved [array get ::env CENTROID_*]
    array set ::env [list CENTROID_GDS [file normalize $gds] CENTROID_CELL $cell CENTROID_FOLDER [file normalize $folder]]
    set status [catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > $log 2>@1} message]
    foreach name {CENTROID_GDS CENTROID_CELL CENTROID_FOLDER} {
        unset -nocomplain ::env($name)
    }
    array set ::env $saved

    set text [expr {[file exists $log] ? [::tafso::settings::slurp $log] : ""}]
    # Magic reports a damaged GDS and reads on, so its log is searched.
    set damage [lsearch -inline [split $text \n] "Error while reading*"]
    if {$damage ne ""} {
        regsub {[:\s]+$} $damage "" damage
        error "Magic could not read $gds: $damage"
    }
    if {$status} {
        set said [lsearch -all -inline [split $text \n] "centroid extract: *"]
        if {![llength $said]} {
            set said [list [string trim $message]]
        }
        error "Magic failed on $cell: [join $said {; }] (log in $log)"
    }
    set path [file join $folder ${cell}_flat.ext]
    if {![file exists $path] || [file size $path] == 0} {
        error "Magic wrote no extraction of $cell (log in $log)"
    }
    if {![file exists [file rootname $path].gates]} {
        error "Magic wrote no gate boxes of $cell (log in $log)"
    }
    return $path
}

proc ::tafso::centroid::check {gds cell {folder ""}} {
    if {$folder eq ""} {
        set folder [file join $::tafso::root build centroid $cell]
    }
    set path [extract $gds $cell $folder]
    analyse $path [file rootname $path].gates
}
