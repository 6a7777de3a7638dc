# Drawing procedures shared by the analog cells. Every coordinate is in Magic's
# internal units of 5 nm, so that all shapes stay on the manufacturing grid.

namespace eval draw {
    variable geometry [dict create]
    variable shapes [dict create]
    variable mag_dir build/mag

    # ROUTING GRID
    variable track_pitch 84        ;# met2 tracks, 0.42 um
    variable track_half 28         ;# met2 track half width, covers via2
    variable track_first 60        ;# row edge to the first track
    variable track_facing 92       ;# between the last tracks of two facing sub-channels
    variable track_end 38          ;# met2 beyond the outermost via
    variable track_space 28        ;# met2 spacing
    variable column_pitch 126      ;# met3 columns, 0.63 um
    variable column_half 33
    variable column_space 60
    variable column_min 150        ;# met3 minimum area at the column width
    variable pin_half 23           ;# met1 risers and strip extensions
    variable row_gap 120           ;# rows with no track between them
    variable item_gap 60           ;# diffusion to diffusion inside a row
    variable rail_half 48
    variable tap_half 41           ;# tap strip between rows
    variable well_inset 40         ;# n-tap ends inside the cell's n-well
    variable edge_margin 40
    variable split_below 0.26      ;# the kit alternates gate contacts on shorter fingers
}

proc draw::microns {value} {
    return [format %.3f [expr {$value * 0.005}]]
}

# SHAPES
# Shapes are collected by layer and painted in a fixed order at the end, so that
# a contact is never painted over by one of its own metals.

proc draw::rect {layer x1 y1 x2 y2} {
    variable shapes
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    dict lappend shapes $layer [list $x1 $y1 $x2 $y2]
}

proc draw::via1 {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect metal2 [expr {$x - 32}] [expr {$y - 26}] [expr {$x + 32}] [expr {$y + 26}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

proc draw::via2 {x y} {
    rect metal2 [expr {$x - 37}] [expr {$y - 28}] [expr {$x + 37}] [expr {$y + 28}]
    rect metal3 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# The top plate of a MIM capacitor is met4, reached from a met3 column. The via
# keeps the column's width on the side of the next column, and widens by 0.1 um
# the other way (outward 1 to the right, -1 to the left), since met3 must cover
# it by 0.09 um on two adjacent edges.
proc draw::via3 {x y outward} {
    set left [expr {$outward < 0 ? 53 : 33}]
    set right [expr {$outward > 0 ? 53 : 33}]
    rect metal3 [expr {$x - $left}] [expr {$y - 60}] [expr {$x + $right}] [expr {$y + 60}]
    rect metal4 [expr {$x - 48}] [expr {$y - 48}] [expr {$x + 48}] [expr {$y + 48}]
    rect via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]
}

proc draw::flush {} {
    variable shapes
    foreach layer {nwell psubdiff nsubdiff locali metal1 metal2 metal3 metal4 psubdiffcont nsubdiffcont viali via1 via2 via3} {
        if {![dict exists $shapes $layer]} continue
        foreach area [dict get $shapes $layer] {
            box values {*}$area
            paint $layer
        }
    }
    set shapes [dict create]
}

proc draw::label_port {net layer area} {
    box values {*}$area
    label $net c $layer
    port make
}

# Tap strip from x1 to x2 centred on y, under a met1 strip of half height half.
proc draw::tap_layers {kind} {
    if {$kind eq "ptap"} {
        return {psubdiff psubdiffcont}
    }
    return {nsubdiff nsubdiffcont}
}

proc draw::tap {kind x1 x2 y half} {
    lassign [tap_layers $kind] diffusion contact
    rect $diffusion $x1 [expr {$y - 41}] $x2 [expr {$y + 41}]
    rect $contact [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    rect locali $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
    rect viali [expr {$x1 + 40}] [expr {$y - 17}] [expr {$x2 - 40}] [expr {$y + 17}]
    rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# The same strip standing from y1 to y2 at x, as a row item between devices.
proc draw::tap_column {kind x y1 y2} {
    variable pin_half
    lassign [tap_layers $kind] diffusion contact
    rect $diffusion [expr {$x - 41}] $y1 [expr {$x + 41}] $y2
    rect $contact [expr {$x - 17}] [expr {$y1 + 24}] [expr {$x + 17}] [expr {$y2 - 24}]
    rect locali [expr {$x - 17}] $y1 [expr {$x + 17}] $y2
    rect viali [expr {$x - 17}] [expr {$y1 + 40}] [expr {$x + 17}] [expr {$y2 - 40}]
    rect metal1 [expr {$x - $pin_half}] $y1 [expr {$x + $pin_half}] $y2
}

# DEVICE GEOMETRY

# Magic writes a cell in lambda (0.01 um) and leaves out the magscale line when
# every coordinate of it lies on that grid, as for a finger of 5.33 um, so the
# scale is read from the file rather than assumed.
proc draw::read_mag {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set layers [dict create]
    set layer ""
    set scale 2
    set divisor 1
    foreach line [split $text \n] {
        if {[regexp {^magscale (\d+) (\d+)} $line -> numerator denominator]} {
            set scale [expr {2 * $numerator}]
            set divisor $denominator
            continue
        }
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set area {}
            foreach value [list $x1 $y1 $x2 $y2] {
                if {$value * $scale % $divisor} {
                    error "$path: a coordinate falls off the 5 nm grid"
                }
                lappend area [expr {$value * $scale / $divisor}]
            }
            dict lappend layers $layer $area
        }
    }
    return $layers
}

proc draw::union {areas} {
    set x1 Inf; set y1 Inf; set x2 -Inf; set y2 -Inf
    foreach area $areas {
        lassign $area a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    if {$x1 == Inf} {return {}}
    return [list $x1 $y1 $x2 $y2]
}

# The kit's generator draws a cell for the parameters, and the probe instance is
# removed again; the cell name is the same for the same parameters.
proc draw::generated {model parameters} {
    set parameters [dict merge [sky130::sky130_fd_pr__${model}_defaults] $parameters]
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model draw_probe {*}$parameters
    set cell [instance list celldef draw_probe]
    select cell draw_probe
    delete
    select clear
    return $cell
}

proc draw::saved_layers {cell} {
    variable mag_dir
    cellname filepath $cell [file normalize $mag_dir]
    writeall force $cell
    return [read_mag [file join $mag_dir $cell.mag]]
}

# Generate one kit device and return its cell name. The first call for a set of
# parameters writes the cell to mag_dir and reads back its strips and gate pads.
proc draw::generate {model w l nf gate_side} {
    variable geometry
    set top [expr {$gate_side eq "top"}]
    set cell [generated $model [list w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]]]
    if {[dict exists $geometry $cell]} {
        return $cell
    }
    set layers [saved_layers $cell]

    set diffusion {}
    set extent {}
    set strips {}
    set pads {}
    dict for {layer areas} $layers {
        if {$layer eq "checkpaint"} continue
        if {[regexp {^(ndiff|pdiff|ndiffc|pdiffc|nmos|pmos|nmoslvt|pmoslvt|pmoshvt)$} $layer]} {
            lappend diffusion {*}$areas
        }
        if {$layer ni {nwell pwell}} {
            lappend extent {*}$areas
        }
    }
    foreach layer {ndiffc pdiffc} {
        if {![dict exists $layers $layer]} continue
        foreach area [dict get $layers $layer] {
            lassign $area x1 y1 x2 y2
            lappend strips [list [expr {($x1 + $x2) / 2}] [expr {$y1 - 12}] [expr {$y2 + 12}]]
        }
    }
    foreach area [dict get $layers polycont] {
        lassign $area x1 y1 x2 y2
        lappend pads [list [expr {($x1 + $x2) / 2}] [expr {$x1 - 12}] [expr {$y1 - 6}] [expr {$x2 + 12}] [expr {$y2 + 6}]]
    }
    if {[llength $strips] != $nf + 1 || [llength $pads] != $nf} {
        error "$cell: expected [expr {$nf + 1}] strips and $nf gate pads, found [llength $strips] and [llength $pads]"
    }
    dict set geometry $cell [dict create \
        diffusion [union $diffusion] extent [union $extent] \
        strips [lsort -integer -index 0 $strips] pads [lsort -integer -index 0 $pads]]
    return $cell
}

proc draw::place {name cell x y {orientation ""}} {
    getcell $cell {*}$orientation child 0 0 parent ${x}i ${y}i
    identify $name
    select clear
}

# ROW ITEMS
# An item is one generated cell: name, device {model w l nf}, gate net and one net per strip, left to right.
# A dummy item has its gate pads tied to its strips in met1 and joins no gate rail.
# A tap item is painted in place rather than generated.

proc draw::group_items {name device gate drain source {flip 0}} {
    variable split_below
    set nf [expr {int([dict get $device nf])}]
    set items {}
    if {$nf > 1 && [dict get $device l] < $split_below} {
        set single [dict replace $device nf 1]
        for {set finger 0} {$finger < $nf} {incr finger} {
            set strips [list $source $drain]
            if {($finger + $flip) % 2} {set strips [lreverse $strips]}
            lappend items [dict create name ${name}_$finger device $single gate $gate strips $strips]
        }
    } else {
        set strips {}
        for {set strip 0} {$strip <= $nf} {incr strip} {
            lappend strips [expr {($strip + $flip) % 2 ? $drain : $source}]
        }
        lappend items [dict create name $name device $device gate $gate strips $strips]
    }
    return $items
}

proc draw::dummy_items {name device net} {
    return [lmap item [group_items $name $device $net $net $net] {
        dict set item dummy 1
    }]
}

# The same items seen in a mirror: the right half of a symmetric row.
proc draw::mirrored {items} {
    return [lmap item [lreverse $items] {
        dict replace $item strips [lreverse [dict get $item strips]]
    }]
}

# A substrate or well tap standing between devices, as high as the tallest
# device of its row. Its one strip joins the channel on the strip side like a
# source, and it breaks the gate rail of its neighbours.
proc draw::tap_item {name kind net} {
    return [list [dict create name $name tap $kind gate "" strips [list $net]]]
}

proc draw::tap_cell {kind height} {
    variable geometry
    set cell ${kind}_column_$height
    if {![dict exists $geometry $cell]} {
        set area [list -41 0 41 $height]
        dict set geometry $cell [dict create diffusion $area extent $area \
            strips [list [list 0 0 $height]] pads {}]
    }
    return $cell
}

# Generate the row's cells and lay them out in x, centred on x = 0, with the
# diffusion edge on the gate side at y = 0. A row with an axis N puts x = 0 in
# the middle of the gap before item N instead, for a symmetric core with more
# items on one side, and one with a centre N in the middle of item N. A row
# with align strips levels the strip side instead, so that a short device
# keeps short strips and its gate pins run deeper.
proc draw::layout_row {row} {
    variable geometry
    variable item_gap
    set side [dict get $row gate_side]
    set cells {}
    set height 0
    foreach item [dict get $row items] {
        if {[dict exists $item tap]} {
            lappend cells ""
            continue
        }
        set device [dict get $item device]
        set cell [generate [dict get $device model] [dict get $device w] [dict get $device l] \
            [expr {int([dict get $device nf])}] $side]
        lappend cells $cell
        lassign [dict get $geometry $cell diffusion] x1 y1 x2 y2
        set height [expr {max($height, $y2 - $y1)}]
    }
    set index 0
    foreach item [dict get $row items] {
        if {[dict exists $item tap]} {
            lset cells $index [tap_cell [dict get $item tap] $height]
        }
        incr index
    }
    set width 0
    foreach cell $cells {
        lassign [dict get $geometry $cell diffusion] x1 y1 x2 y2
        incr width [expr {$x2 - $x1}]
    }
    incr width [expr {$item_gap * ([llength $cells] - 1)}]
    set x [expr {-$width / 2}]
    if {[dict exists $row axis]} {
        set x [expr {$item_gap / 2}]
        foreach cell [lrange $cells 0 [dict get $row axis]-1] {
            lassign [dict get $geometry $cell diffusion] x1 y1 x2 y2
            incr x [expr {$x1 - $x2 - $item_gap}]
        }
    }
    if {[dict exists $row centre]} {
        set x 0
        foreach cell [lrange $cells 0 [dict get $row centre]] {
            lassign [dict get $geometry $cell diffusion] x1 y1 x2 y2
            incr x [expr {$x1 - $x2 - $item_gap}]
        }
        incr x [expr {$item_gap + ($x2 - $x1) / 2}]
    }
    set strips_level [expr {[dict exists $row align] && [dict get $row align] eq "strips"}]
    set placed {}
    foreach item [dict get $row items] cell $cells {
        lassign [dict get $geometry $cell diffusion] x1 y1 x2 y2
        dict set item cell $cell
        dict set item x [expr {$x - $x1}]
        if {$strips_level} {
            dict set item y [expr {$side eq "top" ? -$height - $y1 : $height - $y2}]
        } else {
            dict set item y [expr {$side eq "top" ? -$y2 : -$y1}]
        }
        lappend placed $item
        incr x [expr {$x2 - $x1 + $item_gap}]
    }
    dict set row items $placed
    return $row
}

# Pins of a laid-out row, in row coordinates: {net x y_end kind}. Runs of
# neighbouring items on one gate net share a met1 rail over their pads.
proc draw::row_pins {row} {
    variable geometry
    set side [dict get $row gate_side]
    set gates {}
    set strips {}
    set rails {}
    set low Inf
    set high -Inf
    set run {}
    set run_net ""
    set ties {}
    set run_level ""
    foreach item [concat [dict get $row items] [list {}]] {
        set net [expr {$item eq "" ? "" : [dict get $item gate]}]
        if {$item ne "" && [dict exists $item dummy]} {set net ""}
        # Pads at another height, as in a row levelled on its strips, start a new rail.
        set level ""
        if {$net ne ""} {
            set level [expr {[dict get $item y] + [lindex [dict get $geometry [dict get $item cell] pads] 0 2]}]
        }
        if {($net ne $run_net || $level ne $run_level) && $run ne ""} {
            lappend rails [list $run_net $run]
            set run {}
        }
        set run_net $net
        set run_level $level
        if {$item eq ""} break
        set cell [dict get $item cell]
        set dx [dict get $item x]
        set dy [dict get $item y]
        lassign [dict get $geometry $cell extent] x1 y1 x2 y2
        set low [expr {min($low, $y1 + $dy)}]
        set high [expr {max($high, $y2 + $dy)}]
        if {[dict exists $item dummy]} {
            lappend ties [dummy_tie $cell $side $dx $dy]
        } else {
            foreach pad [dict get $geometry $cell pads] {
                lassign $pad px px1 py1 px2 py2
                lappend run [list [expr {$px + $dx}] [expr {$px1 + $dx}] [expr {$py1 + $dy}] [expr {$px2 + $dx}] [expr {$py2 + $dy}]]
            }
        }
        foreach strip [dict get $geometry $cell strips] net [dict get $item strips] {
            lassign $strip sx sy1 sy2
            set end [expr {$side eq "top" ? $sy1 + $dy : $sy2 + $dy}]
            lappend strips [list $net [expr {$sx + $dx}] $end strip]
        }
    }
    set rail_shapes {}
    foreach rail $rails {
        lassign $rail net pads
        set first [lindex $pads 0]
        set last [lindex $pads end]
        if {[lindex $first 2] != [lindex $last 2]} {
            error "gate pads of $net are not level"
        }
        lappend rail_shapes [list $net [lindex $first 1] [lindex $first 2] [lindex $last 3] [lindex $last 4]]
        set end [expr {$side eq "top" ? [lindex $first 4] : [lindex $first 2]}]
        lappend gates [list $net [lmap pad $pads {lindex $pad 0}] $end gate]
    }
    dict set row gate_pins $gates
    dict set row strip_pins $strips
    dict set row rails [concat $rail_shapes $ties]
    dict set row low $low
    dict set row high $high
    return $row
}

# One met1 plate from the gate pads over the gate-side ends of the strips.
proc draw::dummy_tie {cell side dx dy} {
    variable geometry
    variable pin_half
    set strips [dict get $geometry $cell strips]
    set pads [dict get $geometry $cell pads]
    set x1 [expr {[lindex $strips 0 0] - $pin_half}]
    set x2 [expr {[lindex $strips end 0] + $pin_half}]
    if {$side eq "top"} {
        set y1 [expr {[lindex $strips 0 2] - 2 * $pin_half}]
        set y2 [tcl::mathfunc::max {*}[lmap pad $pads {lindex $pad 4}]]
    } else {
        set y1 [tcl::mathfunc::min {*}[lmap pad $pads {lindex $pad 2}]]
        set y2 [expr {[lindex $strips 0 1] + 2 * $pin_half}]
    }
    return [list tie [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# PASSIVES
# Kit resistors and MIM capacitors are generated like the transistors, and their
# layers are kept as read back from the .mag file.

proc draw::generate_passive {model parameters} {
    variable geometry
    set cell [generated $model $parameters]
    if {![dict exists $geometry $cell]} {
        dict set geometry $cell [dict create layers [saved_layers $cell]]
    }
    return $cell
}

proc draw::layer_box {cell layer} {
    variable geometry
    return [union [dict get $geometry $cell layers $layer]]
}

# A MIM capacitor with its centre at x y, mirrored left to right when flip is
# set. Returns the bottom plate (met3) and the top plate contact in place.
proc draw::capacitor {name cell x y {flip 0}} {
    place $name $cell $x $y [expr {$flip ? "h" : ""}]
    set plates {}
    foreach layer {metal3 mimcapcontact} {
        lassign [layer_box $cell $layer] x1 y1 x2 y2
        if {$flip} {lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2}
        lappend plates [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $plates
}

# Resistors in series, drawn as horizontal lines of equal straight segments
# stacked upward from y, every line starting at x and the next line joined at
# the end where the last one stopped. resistors: {name l segments} each; nodes:
# the nets at both ends and between the resistors. Returns {nodes {NET {X Y}}
# box {X1 Y1 X2 Y2}}, with each node's place on the met1 of the line ends.
proc draw::divider {model resistors nodes x y} {
    variable geometry
    set pitch 166
    set line 0
    set side 0
    set ends {}
    set right $x
    set positions [dict create [lindex $nodes 0] {}]
    foreach resistor $resistors node [lrange $nodes 1 end] {
        lassign $resistor name length segments
        set cell [generate_passive $model [list l [expr {$length / double($segments)}] nx 1 guard 0]]
        lassign [layer_box $cell xpolycontact] - - - half
        set inner [tcl::mathfunc::min {*}[lmap area [dict get $geometry $cell layers metal1] {
            expr {[lindex $area 1] > 0 ? [lindex $area 1] : Inf}
        }]]
        for {set segment 0} {$segment < $segments} {incr segment} {
            set line_y [expr {$y + $line * $pitch}]
            set centre [expr {$x + $half}]
            # The kit draws the resistor upright, so it is turned a quarter to lie along the line.
            place ${name}_$segment $cell $centre $line_y 90
            set pads [list [list [expr {$centre - $half}] [expr {$centre - $inner}]] \
                [list [expr {$centre + $inner}] [expr {$centre + $half}]]]
            set right [expr {max($right, $centre + $half)}]
            if {$ends ne ""} {
                lassign $ends previous_y previous_pad
                lassign [lindex $pads $side] a b
                set x1 [expr {min($a, [lindex $previous_pad 0])}]
                set x2 [expr {max($b, [lindex $previous_pad 1])}]
                rect metal1 $x1 [expr {$previous_y - 25}] $x2 [expr {$line_y + 25}]
                if {$segment == 0} {
                    dict set positions $previous_node [list [expr {($x1 + $x2) / 2}] [expr {($previous_y + $line_y) / 2}]]
                }
            } else {
                lassign [lindex $pads $side] a b
                dict set positions [lindex $nodes 0] [list [expr {($a + $b) / 2}] $line_y]
            }
            set side [expr {1 - $side}]
            set ends [list $line_y [lindex $pads $side]]
            incr line
        }
        set previous_node $node
    }
    lassign $ends last_y last_pad
    dict set positions $previous_node [list [expr {([lindex $last_pad 0] + [lindex $last_pad 1]) / 2}] $last_y]
    return [dict create nodes $positions box [list $x [expr {$y - 35}] $right [expr {$y + ($line - 1) * $pitch + 35}]]]
}

# CHANNEL ROUTING
# A sub-channel holds the pins that one side of a row turns to it. Each net gets
# one met2 segment on a track, reaching its pins and its met3 column; tracks are
# filled left edge first, track 0 lying nearest the row.

proc draw::choose_pin {xs target} {
    set best [lindex $xs 0]
    foreach x $xs {
        if {abs($x - $target) < abs($best - $target)} {set best $x}
    }
    return $best
}

proc draw::fits {intervals x1 x2} {
    variable track_space
    foreach interval $intervals {
        lassign $interval a b
        if {$x1 < $b + $track_space && $a < $x2 + $track_space} {return 0}
    }
    return 1
}

# Left edge first; a segment whose mirror image (mirror: net -> net on the other
# side of x = 0) is also present takes the lowest track that holds both, so a
# symmetric row gets symmetric wiring. Nets in order take tracks 0, 1, ... to
# themselves, and a mirrored pair among them is stretched to equal spans. A net
# named more than once in order gets a track each time, joined at every pin: a
# common net on both sides of each half of a pair shields the halves alike.
proc draw::assign_tracks {pins columns mirror {order {}}} {
    variable track_end
    set points [dict create]
    foreach pin $pins {
        lassign $pin net xs
        dict lappend points $net {*}$xs
    }
    set spans {}
    dict for {net xs} $points {
        set vias $xs
        set column ""
        if {[dict exists $columns $net]} {
            set column [dict get $columns $net]
            lappend xs $column
        } elseif {[llength $xs] < 2} {
            continue
        }
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
        lappend spans [list $x1 $x2 $net $vias $column]
    }
    set spans [lsort -integer -index 0 $spans]
    set tracks {}
    set assigned [dict create]
    set segments {}
    set reach [dict create]
    foreach span $spans {
        lassign $span x1 x2 net
        dict set reach $net [expr {max(-$x1, $x2)}]
    }
    foreach net $order {
        set index [lsearch -index 2 $spans $net]
        if {$index < 0} {
            error "ordered net $net has no segment here"
        }
        set span [lindex $spans $index]
        if {[llength [lsearch -all -exact $order $net]] > 1} {
            set half [tcl::mathfunc::max {*}[dict values $reach]]
            lset span 0 -$half
            lset span 1 $half
        }
        if {[dict exists $mirror $net] && [dict get $mirror $net] ne $net
                && [dict exists $reach [dict get $mirror $net]]} {
            set half [expr {max([dict get $reach $net], [dict get $reach [dict get $mirror $net]])}]
            lset span 0 -$half
            lset span 1 $half
        }
        lappend tracks [list [lrange $span 0 1]]
        lappend segments [list [expr {[llength $tracks] - 1}] {*}$span]
        dict set assigned $net 1
    }

    # Pins of an ordered pair reach as deep as the deeper of the two, the shallower
    # ending in a stub, so that both pass the same tracks.
    set depth [dict create]
    foreach segment $segments {
        lassign $segment track x1 x2 net
        dict set depth $net [expr {max($track, [dict exists $depth $net] ? [dict get $depth $net] : 0)}]
    }
    foreach net $order {
        if {[dict exists $mirror $net] && [dict get $mirror $net] in $order} {
            dict set depth $net [expr {max([dict get $depth $net], [dict get $depth [dict get $mirror $net]])}]
        }
    }
    set segments [lmap segment $segments {
        set net [lindex $segment 3]
        if {$net in $order} {
            lappend segment [dict get $depth $net]
        } else {
            lappend segment [lindex $segment 0]
        }
    }]
    foreach span $spans {
        lassign $span x1 x2 net
        if {[dict exists $assigned $net]} continue
        set partner ""
        if {[dict exists $mirror $net]} {
            foreach other $spans {
                lassign $other a b other_net
                if {$other_net eq [dict get $mirror $net] && $other_net ne $net
                        && abs($a + $x2) <= 2 && abs($b + $x1) <= 2} {
                    set partner $other
                }
            }
        }
        set group [list $span]
        if {$partner ne "" && [fits [list [lrange $partner 0 1]] $x1 $x2]} {
            lappend group $partner
        }
        set track 0
        while {1} {
            set intervals [expr {$track < [llength $tracks] ? [lindex $tracks $track] : {}}]
            set ok 1
            foreach member $group {
                if {![fits $intervals {*}[lrange $member 0 1]]} {set ok 0}
            }
            if {$ok} break
            incr track
        }
        while {[llength $tracks] <= $track} {lappend tracks {}}
        foreach member $group {
            lset tracks $track [concat [lindex $tracks $track] [list [lrange $member 0 1]]]
            lappend segments [list $track {*}$member $track]
            dict set assigned [lindex $member 2] 1
        }
    }
    return [list [llength $tracks] $segments]
}

# Pins of one side of a row as the channel router takes them: {net {x ...}}.
# A gate pin is one x per rail, the pad nearest the net's column (or the cell's
# axis); a strip pin is its own x. Strips on the net of the rail or tap they
# face are left out. A net that is its own mirror image takes the pad nearest
# the axis even when its column is off centre, so that the rails of the two
# halves rise at mirrored places.
proc draw::side_pins {row side columns direct mirror} {
    set result {}
    if {$side eq [dict get $row gate_side]} {
        foreach pin [dict get $row gate_pins] {
            lassign $pin net xs end
            set target [expr {[dict exists $columns $net] ? [dict get $columns $net] : 0}]
            if {[dict exists $mirror $net] && [dict get $mirror $net] eq $net} {
                set target 0
            }
            lappend result [list $net [list [choose_pin $xs $target]] $end gate]
        }
    } else {
        foreach pin [dict get $row strip_pins] {
            lassign $pin net x end
            if {$net eq $direct} continue
            lappend result [list $net [list $x] $end strip]
        }
    }
    return $result
}

# CELL
# rows: bottom to top, each a dict {gate_side items ?well nwell? ?gap G? ?axis N?
# ?centre N? ?align strips? ?tap_below {KIND NET}? ?order_bottom NETS?
# ?order_top NETS?}, where gap is the least distance from the row below.
# columns: slots left to right, each a list of nets that share one met3 column
# at different heights.
# Strips on the net of a tap run straight to it in met1 when they face it.
# passives: a command prefix that draws what the rows do not hold, such as
# capacitors and resistors. It is called with the routed frame {column_x
# rail_low rail_high rail_half rows {{LOW HIGH} ...} taps {{KIND NET Y} ...}},
# before the columns are drawn, and returns {reach {NET {Y ...}} box {X1 Y1 X2
# Y2}}: the heights its columns must reach and the area of the cells it placed.

proc draw::column_positions {columns} {
    variable column_pitch
    set positions [dict create]
    set count [llength $columns]
    set slot 0
    foreach nets $columns {
        foreach net $nets {
            dict set positions $net [expr {($slot * 2 - ($count - 1)) * $column_pitch / 2}]
        }
        incr slot
    }
    return $positions
}

proc draw::build {cell rows columns rail_bottom rail_top ports mirror {passives ""}} {
    variable geometry
    variable shapes
    variable track_pitch
    variable track_half
    variable track_first
    variable track_facing
    variable column_half
    variable column_space
    variable column_min
    variable pin_half
    variable row_gap
    variable rail_half
    variable edge_margin
    variable tap_half
    variable well_inset
    variable mag_dir

    file mkdir $mag_dir
    load $cell -silent
    cellname filepath $cell [file normalize $mag_dir]
    units internal
    snap internal
    drc off
    set shapes [dict create]
    set column_x [column_positions $columns]

    # SUB-CHANNELS
    set laid [lmap row $rows {row_pins [layout_row $row]}]
    set last [expr {[llength $laid] - 1}]
    set places [dict create]
    set index 0
    foreach row $laid {
        foreach side {bottom top} {
            set direct ""
            if {$side eq "bottom" && $index == 0} {set direct $rail_bottom}
            if {$side eq "top" && $index == $last} {set direct $rail_top}
            if {$side eq "bottom" && $index > 0 && [dict exists $row tap_below]} {
                set direct [lindex [dict get $row tap_below] 1]
            }
            if {$side eq "top" && $index < $last && [dict exists [lindex $laid $index+1] tap_below]} {
                set direct [lindex [dict get [lindex $laid $index+1] tap_below] 1]
            }
            set pins [side_pins $row $side $column_x $direct $mirror]
            foreach pin $pins {dict set places [lindex $pin 0] "$index $side" 1}
            if {$direct ne ""} {
                foreach pin [dict get $row strip_pins] {
                    if {[lindex $pin 0] eq $direct && $side ne [dict get $row gate_side]} {
                        dict set places $direct rail 1
                    }
                }
            }
            set order [expr {[dict exists $row order_$side] ? [dict get $row order_$side] : {}}]
            lassign [assign_tracks [lmap pin $pins {lrange $pin 0 1}] $column_x $mirror $order] tracks segments
            if {[info exists ::env(DRAW_TRACE)]} {
                puts "row $index $side tracks: [lmap segment $segments {list [lindex $segment 0] [lindex $segment 3] [microns [lindex $segment 1]] [microns [lindex $segment 2]]}]"
            }
            dict set row $side [dict create pins $pins tracks $tracks segments $segments direct $direct]
        }
        lset laid $index $row
        incr index
    }
    dict for {net where} $places {
        if {[dict size $where] > 1 && ![dict exists $column_x $net]} {
            error "net $net reaches [dict size $where] sub-channels and has no column"
        }
    }

    # VERTICAL STACK
    set cursor [expr {2 * $rail_half}]
    set kind rail
    set previous_edge $cursor
    set taps {}
    set index 0
    foreach row $laid {
        if {[dict exists $row tap_below]} {
            lassign [dict get $row tap_below] tap_kind tap_net
            set tap_y [expr {$cursor + ($kind eq "track" ? $track_first : $row_gap) + $tap_half}]
            lappend taps [list $tap_kind $tap_net $tap_y]
            dict set row tap_y $tap_y
            set cursor [expr {$tap_y + $tap_half}]
            set kind rail
        }
        set count [dict get $row bottom tracks]
        set ys {}
        if {$count > 0} {
            set lowest [expr {$cursor + ($kind eq "track" ? $track_facing : $track_first)}]
            for {set track 0} {$track < $count} {incr track} {
                lappend ys [expr {$lowest + ($count - 1 - $track) * $track_pitch}]
            }
            set edge [expr {[lindex $ys 0] + $track_first}]
        } else {
            set edge [expr {$cursor + ($kind eq "track" ? $track_first : $row_gap)}]
        }
        if {[dict exists $row gap]} {
            set edge [expr {max($edge, $previous_edge + [dict get $row gap])}]
        }
        dict set row bottom ys $ys
        set base [expr {$edge - [dict get $row low]}]
        dict set row base $base
        set top_edge [expr {$base + [dict get $row high]}]
        set count [dict get $row top tracks]
        set ys {}
        for {set track 0} {$track < $count} {incr track} {
            lappend ys [expr {$top_edge + $track_first + $track * $track_pitch}]
        }
        dict set row top ys $ys
        if {$count > 0} {
            set cursor [lindex $ys end]
            set kind track
        } else {
            set cursor $top_edge
            set kind edge
        }
        set previous_edge $top_edge
        if {[info exists ::env(DRAW_TRACE)]} {
            puts "row $index from [microns $edge] to [microns $top_edge] um"
        }
        lset laid $index $row
        incr index
    }
    set rail_low_y $rail_half
    set rail_high_y [expr {$cursor + ($kind eq "track" ? $track_first : $row_gap) + $rail_half}]
    set height [expr {$rail_high_y + $rail_half}]

    # DEVICES AND GATE RAILS
    set column_ys [dict create]
    set above 0
    foreach row $laid {
        incr above
        set base [dict get $row base]
        foreach item [dict get $row items] {
            set x [dict get $item x]
            set y [expr {$base + [dict get $item y]}]
            if {[dict exists $item tap]} {
                lassign [dict get $geometry [dict get $item cell] diffusion] x1 y1 x2 y2
                tap_column [dict get $item tap] $x [expr {$y + $y1}] [expr {$y + $y2}]
            } else {
                place [dict get $item name] [dict get $item cell] $x $y
            }
        }
        foreach rail [dict get $row rails] {
            lassign $rail net x1 y1 x2 y2
            rect metal1 $x1 [expr {$y1 + $base}] $x2 [expr {$y2 + $base}]
        }

        # TRACKS, PINS AND VIAS
        foreach side {bottom top} {
            set channel [dict get $row $side]
            set ends [dict create]
            foreach pin [dict get $channel pins] {
                lassign $pin net xs end
                foreach x $xs {dict set ends $net $x [expr {$end + $base}]}
            }
            foreach segment [dict get $channel segments] {
                lassign $segment track x1 x2 net xs column depth
                set y [lindex [dict get $channel ys] $track]
                set deep [lindex [dict get $channel ys] $depth]
                rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
                foreach x $xs {
                    set end [dict get $ends $net $x]
                    set tip [expr {$side eq "top" ? $deep + 32 : $deep - 32}]
                    rect metal1 [expr {$x - $pin_half}] $end [expr {$x + $pin_half}] $tip
                    via1 $x $y
                }
                if {$column ne ""} {
                    via2 $column $y
                    dict lappend column_ys $net $y
                }
            }
            set direct [dict get $channel direct]
            if {$direct ne "" && $side ne [dict get $row gate_side]} {
                set rail_y [expr {$side eq "bottom" ? $rail_low_y : $rail_high_y}]
                if {$side eq "bottom" && [dict exists $row tap_y]} {
                    set rail_y [dict get $row tap_y]
                }
                if {$side eq "top" && $above < [llength $laid]} {
                    set rail_y [dict get [lindex $laid $above] tap_y]
                }
                foreach pin [dict get $row strip_pins] {
                    lassign $pin net x end
                    if {$net ne $direct} continue
                    rect metal1 [expr {$x - $pin_half}] [expr {$end + $base}] [expr {$x + $pin_half}] $rail_y
                }
            }
        }
    }

    # COLUMNS
    set stacks [list $rail_bottom $rail_low_y $rail_top $rail_high_y]
    foreach tap $taps {
        lassign $tap tap_kind tap_net tap_y
        if {![dict exists $column_x $tap_net]} {
            error "tap on $tap_net has no column to reach it"
        }
        lappend stacks $tap_net $tap_y
        dict lappend column_ys $tap_net $tap_y
    }
    foreach {net rail_y} $stacks {
        if {[dict exists $column_ys $net] && [dict exists $column_x $net]} {
            set x [dict get $column_x $net]
            via1 $x $rail_y
            via2 $x $rail_y
            dict lappend column_ys $net $rail_y
        }
    }
    set box {}
    if {$passives ne ""} {
        set row_spans [lmap row $laid {
            list [expr {[dict get $row base] + [dict get $row low]}] [expr {[dict get $row base] + [dict get $row high]}]
        }]
        set frame [dict create column_x $column_x rail_low $rail_low_y rail_high $rail_high_y \
            rail_half $rail_half rows $row_spans taps $taps]
        set outside [{*}$passives $frame]
        dict for {net ys} [dict get $outside reach] {
            if {![dict exists $column_x $net]} {
                error "$net reaches outside the rows and has no column"
            }
            dict lappend column_ys $net {*}$ys
        }
        set box [dict get $outside box]
    }
    set spans [dict create]
    dict for {net ys} $column_ys {
        set x [dict get $column_x $net]
        set low [expr {[tcl::mathfunc::min {*}$ys] - $column_half}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + $column_half}]
        if {$high - $low < $column_min} {
            set middle [expr {($low + $high) / 2}]
            set low [expr {$middle - $column_min / 2}]
            set high [expr {$middle + $column_min / 2}]
        }
        dict for {other span} $spans {
            lassign $span other_x other_low other_high
            if {$other_x == $x && $low < $other_high + $column_space && $other_low < $high + $column_space} {
                error "columns of $net and $other overlap"
            }
        }
        dict set spans $net [list $x $low $high]
        rect metal3 [expr {$x - $column_half}] $low [expr {$x + $column_half}] $high
    }

    # RAILS, TAPS AND WELL
    set extent 0
    dict for {layer areas} $shapes {
        foreach area $areas {
            set extent [expr {max($extent, abs([lindex $area 0]), abs([lindex $area 2]))}]
        }
    }
    foreach row $laid {
        foreach item [dict get $row items] {
            lassign [dict get $geometry [dict get $item cell] extent] x1 y1 x2 y2
            set x [dict get $item x]
            set extent [expr {max($extent, abs($x1 + $x), abs($x2 + $x))}]
        }
    }
    set bottom 0
    set top $height
    if {$box ne ""} {
        lassign $box x1 y1 x2 y2
        set extent [expr {max($extent, abs($x1), abs($x2))}]
        set bottom [expr {min($bottom, $y1)}]
        set top [expr {max($top, $y2)}]
    }
    set half_width [expr {$extent + $edge_margin}]
    tap ptap -$half_width $half_width $rail_low_y $rail_half
    tap ntap [expr {-$half_width + $well_inset}] [expr {$half_width - $well_inset}] $rail_high_y $rail_half
    rect metal1 -$half_width [expr {$rail_high_y - $rail_half}] $half_width [expr {$rail_high_y + $rail_half}]
    # An n-tap between rows lies in the n-well, so it ends inside it like the vdd tap.
    foreach tap $taps {
        lassign $tap tap_kind tap_net tap_y
        set inset [expr {$tap_kind eq "ntap" ? $well_inset : 0}]
        tap $tap_kind [expr {-$half_width + $inset}] [expr {$half_width - $inset}] $tap_y $tap_half
    }
    # The n-well starts halfway between its first row and whatever lies below.
    set well_low ""
    set below_edge ""
    foreach row $laid {
        set base [dict get $row base]
        if {[dict exists $row well] && [dict get $row well] eq "nwell"} {
            if {[dict exists $row tap_y]} {
                set below_edge [expr {[dict get $row tap_y] + $tap_half}]
            }
            set well_low [expr {($below_edge + $base + [dict get $row low]) / 2}]
            break
        }
        set below_edge [expr {$base + [dict get $row high]}]
    }
    if {$well_low ne ""} {
        rect nwell -$half_width $well_low $half_width [expr {$height + 30}]
    }

    # PORTS
    foreach net $ports {
        if {$net eq $rail_bottom} {
            set area [list -$half_width 0 $half_width [expr {2 * $rail_half}]]
            set layer metal1
        } elseif {$net eq $rail_top} {
            set area [list -$half_width [expr {$height - 2 * $rail_half}] $half_width $height]
            set layer metal1
        } elseif {[dict exists $spans $net]} {
            lassign [dict get $spans $net] x low high
            set area [list [expr {$x - $column_half}] $low [expr {$x + $column_half}] $high]
            set layer metal3
        } else {
            error "port $net has no column"
        }
        lappend labels [list $net $layer $area]
    }
    flush
    foreach label $labels {label_port {*}$label}
    select top cell
    return [list [expr {2 * $half_width}] [expr {$top - $bottom}]]
}
