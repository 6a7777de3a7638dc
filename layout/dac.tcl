set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "dac layout: $message"
    exit 1
}

namespace eval dac {
    variable n_pitch 1400          ;# columns of the n array, 7 um
    variable n_centre -3800        ;# keeps the right side where the control block meets it
    variable n_channel 1400        ;# 15 tracks of middle nodes
    variable p_pitch 6200          ;# 31 um
    variable p_channel 1200        ;# five tracks over a tap
    variable tap_gap 100           ;# diffusion to the tap strips of an array
    variable tap_half 41
    variable track_pitch 84
    variable track_half 28
    variable track_end 38
    variable first_track 110       ;# diffusion edge to the nearest track
    variable p_offset 1400         ;# p drains beside their column centre
}

# LYING DEVICES
# Turned a quarter, width along x and gate pad to the left. A point (x, y) of
# the upright cell placed at X Y lands at (X - y, Y + x), and its first strip
# becomes the lower one.

proc dac::turned {area x y} {
    lassign $area x1 y1 x2 y2
    return [list [expr {$x - $y2}] [expr {$y + $x1}] [expr {$x - $y1}] [expr {$y + $x2}]]
}

# Extent, diffusion, gate pad and both strips {X1 X2 Y} of a lying cell at x y
proc dac::lying_geometry {cell x y} {
    set geometry [dict get $draw::geometry $cell]
    set placed [dict create \
        extent [turned [dict get $geometry extent] $x $y] \
        diffusion [turned [dict get $geometry diffusion] $x $y]]
    set lines [lmap strip [dict get $geometry strips] {
        lassign $strip sx sy1 sy2
        list [expr {$x - $sy2}] [expr {$x - $sy1}] [expr {$y + $sx}]
    }]
    dict set placed lower [lindex $lines 0]
    dict set placed upper [lindex $lines end]
    lassign [lindex [dict get $geometry pads] 0] - px1 py1 px2 py2
    dict set placed pad [turned [list $px1 $py1 $px2 $py2] $x $y]
    return $placed
}

proc dac::lying {name cell x y} {
    draw::place $name $cell $x $y 270
    return [lying_geometry $cell $x $y]
}

# Diffusion of a lying cell placed at x = 0, as {X1 X2}
proc dac::lying_span {cell} {
    lassign [turned [dict get $draw::geometry $cell diffusion] 0 0] x1 - x2
    return [list $x1 $x2]
}

# A dummy's gate pad and both strips in one met1 bar at its left end
proc dac::tie {placed} {
    lassign [dict get $placed pad] x1
    lassign [dict get $placed lower] strip_x1 - lower_y
    lassign [dict get $placed upper] - - upper_y
    draw::rect metal1 $x1 [expr {$lower_y - 23}] [expr {$strip_x1 + 40}] [expr {$upper_y + 23}]
}

# A tap strip along x with no metal, for channels that pins cross in met1
proc dac::bare_tap {kind x1 x2 y} {
    variable tap_half
    lassign [draw::tap_layers $kind] diffusion contact
    draw::rect $diffusion $x1 [expr {$y - $tap_half}] $x2 [expr {$y + $tap_half}]
    draw::rect $contact [expr {$x1 + 24}] [expr {$y - 17}] [expr {$x2 - 24}] [expr {$y + 17}]
    draw::rect locali $x1 [expr {$y - 17}] $x2 [expr {$y + 17}]
}

# ARRAYS

proc dac::column_xs {count pitch {centre 0}} {
    set xs [dict create]
    for {set column -1} {$column <= $count} {incr column} {
        dict set xs $column [expr {$centre + ($column * 2 - ($count - 1)) * $pitch / 2}]
    }
    return $xs
}

# Instance names by "row column". sources_by_row places the A devices, and
# each entry of places {LETTER ROWS MIRROR} one more device of every source,
# in the row that ROWS maps the A row to, and in the column mirrored through
# the centre when MIRROR is 1.
proc dac::names {sources_by_row places count_x} {
    set totals [dict create]
    dict for {row sources} $sources_by_row {
        foreach source $sources {dict incr totals $source}
    }
    set names [dict create]
    set fingers [dict create]
    dict for {row sources} $sources_by_row {
        set column 0
        foreach source $sources {
            dict incr fingers $source
            set suffix [expr {[dict get $totals $source] > 1 ? [dict get $fingers $source] - 1 : ""}]
            dict set names "$row $column" ${source}A$suffix
            foreach place $places {
                lassign $place letter rows mirror
                set place_column [expr {$mirror ? $count_x - 1 - $column : $column}]
                dict set names "[dict get $rows $row] $place_column" $source$letter$suffix
            }
            incr column
        }
    }
    return $names
}

# Units in rows 1 to count_y and columns 0 to count_x - 1, centred on x,
# with the lower outer tap on y and a ring of dummies one pitch out. A ring
# row is one long dummy for each entry of segments, which counts the places
# it covers, and each unit row ends in a dummy of unit size. joins gives for
# each channel, bottom up, how its tap meets the row below and the row above:
# plate, comb (a tooth to the right end of each strip) or none.
# A unit's strip lies 0.16 um from its gate pad, which is legal only while
# the strip is not part of met1 wider than 3 um, so unit rows get combs.
proc dac::array {prefix names model w l count_x count_y pitch_x channel kind segments joins x y} {
    variable tap_gap
    variable tap_half

    set unit [draw::generate $model $w $l 1 top]
    lassign [dict get $draw::geometry $unit extent] - extent_low - extent_high
    lassign [dict get $draw::geometry $unit diffusion] low - high
    set pitch_y [expr {$high - $low + $channel}]
    set rows [expr {$count_y + 2}]
    set xs [column_xs $count_x $pitch_x $x]
    set ys {}
    for {set row 0} {$row < $rows} {incr row} {
        lappend ys [expr {$y - $low + $tap_gap + $tap_half + $row * $pitch_y}]
    }

    # units and side dummies
    set units [dict create]
    set placed_rows [dict create]
    set sides {}
    for {set row 1} {$row <= $count_y} {incr row} {
        for {set column -1} {$column <= $count_x} {incr column} {
            set x [dict get $xs $column]
            if {$column < 0 || $column == $count_x} {
                set placed [lying ${prefix}S${row}_[expr {$column < 0 ? "L" : "R"}] $unit $x [lindex $ys $row]]
                lappend sides [list $column $placed]
            } else {
                set placed [lying [dict get $names "$row $column"] $unit $x [lindex $ys $row]]
                dict set units "$row $column" $placed
            }
            dict lappend placed_rows $row $placed
        }
    }

    # ring rows
    lassign [lying_span $unit] unit_left unit_right
    foreach row [list 0 [expr {$rows - 1}]] {
        set first -1
        set index 0
        foreach positions $segments {
            set last [expr {$first + $positions - 1}]
            set left [expr {[dict get $xs $first] + $unit_left}]
            set right [expr {[dict get $xs $last] + $unit_right}]
            if {$right - $left > 20000} {
                error "ring segment of [draw::microns [expr {$right - $left}]] um is wider than the models allow"
            }
            set cell [draw::generate $model [draw::microns [expr {$right - $left}]] $l 1 top]
            lassign [lying_span $cell] left_edge
            set placed [lying ${prefix}R${row}_$index $cell [expr {$left - $left_edge}] [lindex $ys $row]]
            tie $placed
            dict lappend placed_rows $row $placed
            set first [expr {$last + 1}]
            incr index
        }
        if {$first != $count_x + 1} {
            error "ring segments $segments do not cover [expr {$count_x + 2}] positions"
        }
    }

    # taps
    set frame_left [expr {[dict get $xs -1] - $extent_high - $tap_gap - $tap_half}]
    set frame_right [expr {[dict get $xs $count_x] - $extent_low + $tap_gap + $tap_half}]
    set bottom_tap [expr {[lindex $ys 0] + $low - $tap_gap - $tap_half}]
    set top_tap [expr {[lindex $ys end] + $high + $tap_gap + $tap_half}]
    set x1 [expr {$frame_left - 60}]
    set x2 [expr {$frame_right + 60}]
    set outer [expr {[lindex [dict get $draw::geometry $unit strips] end 0] + 23}]
    draw::tap $kind $x1 $x2 $bottom_tap $tap_half
    draw::rect metal1 $x1 $bottom_tap $x2 [expr {[lindex $ys 0] - $outer}]
    draw::tap $kind $x1 $x2 $top_tap $tap_half
    draw::rect metal1 $x1 [expr {[lindex $ys end] + $outer}] $x2 $top_tap
    foreach x [list $frame_left $frame_right] {
        draw::tap_column $kind $x [expr {$bottom_tap - $tap_half}] [expr {$top_tap + $tap_half}]
    }
    set index 0
    foreach join $joins {
        lassign $join below above
        set middle [expr {([lindex $ys $index] + [lindex $ys $index+1]) / 2}]
        if {$below eq "none" && $above eq "none"} {
            bare_tap $kind $x1 $x2 $middle
        } else {
            draw::tap $kind $x1 $x2 $middle $tap_half
        }
        foreach side {below above} row [list $index [expr {$index + 1}]] sign {1 -1} {
            set edge [expr {[lindex $ys $row] + $sign * $outer}]
            switch [set $side] {
                plate {
                    draw::rect metal1 $x1 $edge $x2 [expr {$middle - $sign * $tap_half}]
                }
                comb {
                    foreach placed [dict get $placed_rows $row] {
                        lassign [dict get $placed [expr {$sign > 0 ? "upper" : "lower"}]] - strip_x2
                        draw::rect metal1 [expr {$strip_x2 - 200}] $edge $strip_x2 $middle
                    }
                }
            }
        }
        incr index
    }
    foreach entry $sides {
        lassign $entry column placed
        tie $placed
        lassign [dict get $placed upper] - strip_x2 strip_y
        if {$column < 0} {
            lassign [dict get $placed pad] pad_x1
            draw::rect metal1 $frame_left [expr {$strip_y - 23}] $pad_x1 [expr {$strip_y + 23}]
        } else {
            draw::rect metal1 [expr {$strip_x2 - 40}] [expr {$strip_y - 23}] $frame_right [expr {$strip_y + 23}]
        }
    }

    return [dict create units $units xs $xs ys $ys bottom_tap $bottom_tap top_tap $top_tap \
        sides [list $frame_left $frame_right] \
        frame [list $x1 [expr {$bottom_tap - $tap_half}] $x2 [expr {$top_tap + $tap_half}]]]
}

# WIRING

proc dac::track {y xs} {
    variable track_end
    variable track_half
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - $track_end}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + $track_end}]
    draw::rect metal2 $x1 [expr {$y - $track_half}] $x2 [expr {$y + $track_half}]
}

# A met1 pin from a strip or pad at from to a via1 on the track at y. It is as
# wide as the via's met1, so that a short pin between two vias leaves no notch.
proc dac::riser {x from y} {
    set end [expr {$y > $from ? $y + 32 : $y - 32}]
    draw::rect metal1 [expr {$x - 26}] $from [expr {$x + 26}] $end
    draw::via1 $x $y
}

proc dac::stack {x y} {
    draw::via1 $x $y
    draw::via2 $x $y
}

proc dac::vertical {layer x y1 y2} {
    set half [expr {$layer eq "metal3" ? 33 : 28}]
    draw::rect $layer [expr {$x - $half}] [expr {min($y1, $y2) - $half}] [expr {$x + $half}] [expr {max($y1, $y2) + $half}]
}

# Height of a track of a channel, counted from the diffusion edge at edge
# up (direction 1) or down (-1)
proc dac::track_y {edge direction index} {
    variable first_track
    variable track_pitch
    return [expr {$edge + $direction * ($first_track + $index * $track_pitch)}]
}

# Tracks of one channel: nets in track order from the edge, pins by net as
# {X Y riser} (a met1 pin from a strip at Y) or {X - via2} (a met3 line
# passing through)
proc dac::channel {edge direction nets pins} {
    set index 0
    foreach net $nets {
        set y [track_y $edge $direction $index]
        set xs {}
        foreach pin [dict get $pins $net] {
            lassign $pin x strip_y kind
            if {$kind eq "riser"} {
                riser $x $strip_y $y
            } else {
                draw::via2 $x $y
            }
            lappend xs $x
        }
        track $y $xs
        incr index
    }
}

proc dac::middle {source} {
    return [string tolower $source]_m
}

proc dac::drain {source} {
    switch -glob $source {
        NU* {return na[string index $source end]}
        NV* {return nb[string index $source end]}
        PU* {return pa[string index $source end]}
        ND {return nd}
        PD {return pd}
    }
    error "no drain net for $source"
}

# N ARRAY
# Row 4 holds the A devices, next to the steering band, and row 3 the B
# devices under them. Rows 2 and 1 hold the C and D devices in the mirrored
# column, so only the second middle node changes column.
proc dac::n_routes {array sources drain_top gn_top trunk_x} {
    set units [dict get $array units]
    set xs [dict get $array xs]
    set ys [dict get $array ys]
    set count [llength $sources]
    set last [expr {$count - 1}]

    # gate lines and trunk
    foreach row {1 2 3 4} {
        set row_y [lindex $ys $row]
        lassign [dict get $units "$row 0" pad] x1
        lassign [dict get $units "$row $last" pad] - - x2
        draw::rect metal1 $x1 [expr {$row_y - 30}] $x2 [expr {$row_y + 30}]
        stack $trunk_x $row_y
    }
    vertical metal3 $trunk_x [lindex $ys 1] $gn_top

    # first and third middle nodes
    # The diode's fingers share theirs, through a bar across the channel.
    for {set column 0} {$column < $count} {incr column} {
        set x [dict get $xs $column]
        foreach {upper lower} {4 3 2 1} {
            draw::rect metal1 [expr {$x - 26}] [lindex [dict get $units "$lower $column" upper] 2] \
                [expr {$x + 26}] [lindex [dict get $units "$upper $column" lower] 2]
        }
    }
    set diode [lsearch -exact -all $sources ND]
    set left [dict get $xs [lindex $diode 0]]
    set right [dict get $xs [lindex $diode end]]
    foreach {upper lower} {4 3 2 1} {
        set y [expr {([lindex $ys $upper] + [lindex $ys $lower]) / 2}]
        draw::rect metal1 [expr {$left - 26}] [expr {$y - 26}] [expr {$right + 26}] [expr {$y + 26}]
    }

    # second middle nodes
    set nets {}
    for {set column 0} {$column <= $count / 2} {incr column} {
        foreach source [list [lindex $sources $column] [lindex $sources end-$column]] {
            if {[middle $source] ni $nets} {lappend nets [middle $source]}
        }
    }
    set pins [dict create]
    for {set column 0} {$column < $count} {incr column} {
        set mirror [expr {$last - $column}]
        dict lappend pins [middle [lindex $sources $column]] \
            [list [expr {[dict get $xs $column] - 150}] [lindex [dict get $units "3 $column" lower] 2] riser] \
            [list [expr {[dict get $xs $mirror] + 250}] [lindex [dict get $units "2 $mirror" upper] 2] riser]
    }
    channel [lindex [dict get $units "3 0" diffusion] 1] -1 $nets $pins

    # drains
    for {set column 0} {$column < $count} {incr column} {
        set x [dict get $xs $column]
        set strip_y [lindex [dict get $units "4 $column" upper] 2]
        draw::via1 $x $strip_y
        vertical metal2 $x $strip_y $drain_top
    }
}

# P ARRAY
# Rows 1 and 2 hold the A halves and rows 4 and 3 the B halves. The middle
# nodes of row 1 rise in met3 to the channel under row 4.
proc dac::p_routes {array sources_by_row drain_bottom gp_bottom trunk_x} {
    variable p_offset
    set units [dict get $array units]
    set xs [dict get $array xs]
    set ys [dict get $array ys]
    set count [llength [dict get $sources_by_row 1]]
    set last [expr {$count - 1}]

    # gate lines and trunk
    foreach row {1 2 3 4} {
        set row_y [lindex $ys $row]
        lassign [dict get $units "$row 0" pad] x1
        draw::rect metal1 $x1 [expr {$row_y - 30}] [expr {$trunk_x + 40}] [expr {$row_y + 30}]
        stack $trunk_x $row_y
    }
    vertical metal3 $trunk_x [lindex $ys 4] $gp_bottom

    # drains
    # A row 1 drain carries a stub up to row 2, so that all drain lines have
    # one length and load.
    foreach row {1 2} offset [list -$p_offset $p_offset] {
        for {set column 0} {$column < $count} {incr column} {
            set x [expr {[dict get $xs $column] + $offset}]
            draw::via1 $x [lindex [dict get $units "$row $column" lower] 2]
            vertical metal2 $x [lindex [dict get $units "2 $column" lower] 2] $drain_bottom
        }
    }

    # middle nodes
    set low_pins [dict create]
    set high_pins [dict create]
    set low_nets {}
    set high_nets {}
    set rising {}
    foreach column [list 0 $last 1 [expr {$last - 1}] 2] {
        set mirror [expr {$last - $column}]
        set net [middle [lindex [dict get $sources_by_row 2] $column]]
        if {$net ni $low_nets} {lappend low_nets $net}
        dict lappend low_pins $net \
            [list [expr {[dict get $xs $column] + 1000}] [lindex [dict get $units "2 $column" upper] 2] riser] \
            [list [expr {[dict get $xs $mirror] - 1200}] [lindex [dict get $units "3 $mirror" lower] 2] riser]
        set net [middle [lindex [dict get $sources_by_row 1] $column]]
        if {$net ni $high_nets} {lappend high_nets $net}
        set x [expr {[dict get $xs $column] - 800}]
        set strip_y [lindex [dict get $units "1 $column" upper] 2]
        stack $x $strip_y
        dict lappend high_pins $net [list $x - via2] \
            [list [expr {[dict get $xs $mirror] + 1200}] [lindex [dict get $units "4 $mirror" lower] 2] riser]
        lappend rising [list $x $strip_y $net]
    }
    # A middle node with A halves in both rows, as the diode's, joins both channels.
    foreach line $rising {
        lassign $line x - net
        if {[dict exists $low_pins $net]} {
            dict lappend low_pins $net [list $x - via2]
        }
    }
    set low_edge [lindex [dict get $units "3 0" diffusion] 1]
    set high_edge [lindex [dict get $units "4 0" diffusion] 1]
    channel $low_edge -1 $low_nets $low_pins
    channel $high_edge -1 $high_nets $high_pins
    foreach line $rising {
        lassign $line x strip_y net
        vertical metal3 $x $strip_y [track_y $high_edge -1 [lsearch -exact $high_nets $net]]
    }
}

# STEERING BAND
# The n pairs face the p pairs with their gates, so the code lines keep to
# the channel between them. Each pair stands on the column of its drain, and
# a p drain reaches its pair through the park switch lying over it. The n
# gates and the p gates take separate tracks, joined at the left end.
proc dac::steering {vss_y n_columns p_columns groups column_x left gn_x} {
    variable track_pitch
    dict with groups {}
    set n_cell [draw::generate [dict get $steer_n model] [dict get $steer_n w] [dict get $steer_n l] 1 top]
    set p_cell [draw::generate [dict get $steer_p model] [dict get $steer_p w] [dict get $steer_p l] 1 bottom]
    set park_cell [draw::generate [dict get $park_p model] [dict get $park_p w] [dict get $park_p l] 1 top]
    set n_geometry [dict get $draw::geometry $n_cell]
    set p_geometry [dict get $draw::geometry $p_cell]
    set codes {}
    foreach bit {0 1 2 3 4 5 6} {lappend codes d$bit db$bit}

    # HEIGHTS
    # A drain turns from met2 into met1 just clear of the tap it crossed.
    set n_from [expr {$vss_y + 101}]
    set tracks [dict create]
    set index 0
    foreach net {nd n2n n2p gn n1n n1p} {
        dict set tracks $net [expr {$vss_y + 185 + $index * $track_pitch}]
        incr index
    }
    set n_y [expr {[dict get $tracks n1p] + 100 - [lindex [dict get $n_geometry diffusion] 1]}]
    set n_strip [expr {$n_y + [lindex [dict get $n_geometry strips] 0 1]}]
    set code_low [expr {$n_y + [lindex [dict get $n_geometry pads] 0 4] + 100}]
    set code_high [expr {$code_low + 2 * 13 * $track_pitch + 400}]
    set p_y [expr {$code_high + 100 - [lindex [dict get $p_geometry pads] 0 2]}]
    set p_strip [expr {$p_y + [lindex [dict get $p_geometry strips] 0 2]}]
    dict set tracks i1p [expr {$p_strip + 100}]
    dict set tracks i1n [expr {$p_strip + 100 + $track_pitch}]
    set park_geometry [lying_geometry $park_cell 0 0]
    set park_y [expr {[dict get $tracks i1n] + 83 - [lindex [dict get $park_geometry lower] 2]}]
    dict set tracks enb $park_y
    dict set tracks pd [expr {$park_y + [lindex [dict get $park_geometry upper] 2] + 100}]
    set p_from [expr {[dict get $tracks pd] + 84}]
    set vdd_y [expr {$p_from + 101}]
    lassign [lying_span $park_cell] park_left park_right

    # PAIRS
    set pins [dict create]
    set code_pins [dict create]
    foreach side {n p} columns [list $n_columns $p_columns] sign {1 -1} {
        set cell [set ${side}_cell]
        set geometry [set ${side}_geometry]
        set y [set ${side}_y]
        set from [set ${side}_from]
        set strip [set ${side}_strip]
        set half [expr {[lindex [dict get $geometry diffusion] 2] + 47}]
        lassign [lindex [dict get $geometry pads] 0] - - pad_low - pad_high
        set pad_end [expr {$side eq "n" ? $y + $pad_high : $y + $pad_low}]
        foreach column $columns {
            lassign $column x source
            draw::via1 $x $from
            if {$source in {ND PD}} {
                set net [drain $source]
                riser $x $from [dict get $tracks $net]
                dict lappend pins $net $x
                continue
            }
            set bit [string index $source end]
            set kind [string range $source 0 1]
            set prefix [dict get {NU NS NV NT PU PS} $kind]
            set outer {}
            set inner {}
            foreach name [list ${prefix}P$bit ${prefix}N$bit] code [list d$bit db$bit] offset [list -$half $half] {
                set device_x [expr {$x + $offset}]
                draw::place $name $cell $device_x $y
                dict lappend code_pins $code [list $device_x $pad_end $side]
                set strips [lmap line [dict get $geometry strips] {expr {$device_x + [lindex $line 0]}}]
                lappend outer [expr {$offset < 0 ? [lindex $strips 0] : [lindex $strips end]}]
                lappend inner [expr {$offset < 0 ? [lindex $strips end] : [lindex $strips 0]}]
            }
            foreach outer_x $outer net [dict get {NU {n1p n1n} NV {n2p n2n} PU {i1p i1n}} $kind] {
                riser $outer_x $strip [dict get $tracks $net]
                dict lappend pins $net $outer_x
            }
            set bar_end [expr {$strip - $sign * 46}]
            draw::rect metal1 [expr {[lindex $inner 0] - 23}] [expr {min($bar_end, $strip + $sign * 20)}] \
                [expr {[lindex $inner 1] + 23}] [expr {max($bar_end, $strip + $sign * 20)}]
            if {$side eq "n"} {
                draw::rect metal1 [expr {$x - 26}] $from [expr {$x + 26}] $bar_end
                continue
            }
            set park [lying KP$bit $park_cell [expr {$x - ($park_left + $park_right) / 2}] $park_y]
            draw::rect metal1 [expr {$x - 26}] $bar_end [expr {$x + 26}] [lindex [dict get $park lower] 2]
            draw::rect metal1 [expr {$x - 26}] [lindex [dict get $park upper] 2] [expr {$x + 26}] $from
            lassign [dict get $park pad] pad_x1 - pad_x2
            set pad_x [expr {($pad_x1 + $pad_x2) / 2}]
            draw::via1 $pad_x $park_y
            dict lappend pins enb $pad_x
        }
    }

    # SHARED NETS
    draw::via2 $gn_x [dict get $tracks gn]
    dict lappend pins gn $gn_x
    dict for {net y} $tracks {
        set column [dict get $column_x $net]
        draw::via2 $column $y
        track $y [concat [dict get $pins $net] $column]
    }

    # CODE LINES
    set ports {}
    set index 0
    foreach code $codes {
        set low_y [expr {$code_low + $index * $track_pitch}]
        set high_y [expr {$code_high - $index * $track_pitch}]
        set join_x [expr {$left + $index * 100}]
        set xs [dict create n [list $join_x] p [list $join_x]]
        foreach pin [dict get $code_pins $code] {
            lassign $pin x pad_y side
            riser $x $pad_y [expr {$side eq "n" ? $low_y : $high_y}]
            dict lappend xs $side $x
        }
        track $low_y [dict get $xs n]
        track $high_y [dict get $xs p]
        riser $join_x $low_y $high_y
        draw::via1 $join_x $low_y
        lappend ports [list $code metal1 [list [expr {$join_x - 26}] $low_y [expr {$join_x + 26}] $high_y]]
        incr index
    }

    return [dict create n_from $n_from p_from $p_from vdd_y $vdd_y tracks $tracks ports $ports \
        well [expr {($code_low + $code_high) / 2}]]
}

# CONTROL BLOCK
# A cell of its own, drawn by draw::build. Each output column has its partner
# on one side and its own n node on the other, and en and enb keep DAC1
# apart from DAC2. pd takes the slot left of gp, so that the gp column keeps
# its offset and the block stays within the width of the p array.
namespace eval dac {
    variable control_columns {pd gp pr ref_p readyb ready gn ref_n nd n2p i2p p2p en n1p i1p i1n n1n enb p2n i2n n2n}
    variable control_interface {gp nd gn n1p n1n n2p n2n i1p i1n enb pd}
    variable control_ports {en ready ref_n ref_p i1p i1n i2p i2n}
    variable control_frame {}      ;# set by control_passives: {BOTTOM TOP VDD_X VDD_Y}
}

# Each diode's hold switch, park switch and dump path follow one another,
# flipped where needed so that the strips they share are neighbours.
proc dac::control_rows {groups} {
    dict with groups {}
    set n_row [concat \
        [draw::group_items SN $logic_n enb ref_n vss 1] \
        [draw::group_items IRN $logic_n ready readyb vss] \
        [draw::group_items HP $hold_p ready gp pr 1] \
        [draw::group_items KE $park_diode_p ready pr pd 1] \
        [draw::group_items DPA $dump_n readyb pd px 1] \
        [draw::group_items DPB $dump_n en px vss 1] \
        [draw::group_items IEN $logic_n en enb vss] \
        [draw::group_items KN1P $park_n en i1p n1p] \
        [draw::group_items KN1N $park_n en i1n n1n] \
        [draw::group_items KN2P $park_n en i2p n2p] \
        [draw::group_items KN2N $park_n en i2n n2n]]
    set p_row [concat \
        [draw::group_items IRP $logic_p ready readyb vdd] \
        [draw::group_items HN $hold_n readyb gn ref_n 1] \
        [draw::group_items KD $park_diode_n readyb ref_n nd 1] \
        [draw::group_items DNB $dump_p ready nd nx 1] \
        [draw::group_items DNA $dump_p enb nx vdd 1] \
        [draw::group_items SP $logic_p en pr vdd 1] \
        [draw::group_items IEP $logic_p en enb vdd] \
        [draw::group_items KP2P $park_p enb i2p p2p] \
        [draw::group_items KP2N $park_p enb i2n p2n]]
    return [list \
        [dict create gate_side top items $n_row] \
        [dict create gate_side bottom items $p_row well nwell]]
}

# Lying devices stacked from a rail edge outward (direction 1 up, -1 down),
# each followed by a tap. The strip nearer the rail is on the rail's net.
# Every device after the first is placed with its diffusion starting where the
# first one's does, so that the gate pads line up whatever the widths.
proc dac::lying_stack {names cells kind rail_edge direction x} {
    variable tap_half
    lassign [lying_span [lindex $cells 0]] first_left
    set left [expr {$x + $first_left - 600}]
    set right -Inf
    foreach cell $cells {
        lassign [lying_span $cell] span_left span_right
        set right [expr {max($right, $x + $first_left - $span_left + $span_right + 51)}]
    }
    set edge $rail_edge
    set placed {}
    foreach name $names cell $cells {
        lassign [dict get $draw::geometry $cell diffusion] - - high
        set outer [expr {[lindex [dict get $draw::geometry $cell strips] end 0] + 23}]
        lassign [lying_span $cell] span_left
        set y [expr {$edge + $direction * (60 + $high)}]
        lappend placed [lying $name $cell [expr {$x + $first_left - $span_left}] $y]
        draw::rect metal1 $left $edge [expr {$right + 23}] [expr {$y - $direction * $outer}]
        set tap_y [expr {$y + $direction * ($high + 60 + $tap_half)}]
        draw::tap $kind $left [expr {$right + 23}] $tap_y $tap_half
        set edge [expr {$tap_y + $direction * $tap_half}]
    }
    draw::rect metal1 [expr {$right - 23}] $rail_edge [expr {$right + 23}] $tap_y
    return [dict create placed $placed tap $tap_y left $left right $right]
}

# RP and RN over the vdd rail, NK and NF under the vss rail
proc dac::control_passives {groups frame} {
    variable control_interface
    variable control_ports
    variable control_frame
    dict with groups {}
    set column_x [dict get $frame column_x]
    set half [dict get $frame rail_half]
    set reach [dict create]

    # RP and RN
    set cell [draw::generate [dict get $return_p model] [dict get $return_p w] [dict get $return_p l] 1 top]
    lassign [lying_span $cell] span_left span_right
    set upper [lying_stack {RP RN} [list $cell $cell] ntap [expr {[dict get $frame rail_high] + $half}] 1 \
        [expr {-($span_left + $span_right) / 2}]]
    set gp_x [dict get $column_x gp]
    foreach device [dict get $upper placed] drain {p2p p2n} {
        set strip_y [lindex [dict get $device upper] 2]
        stack [dict get $column_x $drain] $strip_y
        dict lappend reach $drain $strip_y
        lassign [dict get $device pad] x1 y1 x2 y2
        set pad_x [expr {($x1 + $x2) / 2}]
        set pad_y [expr {($y1 + $y2) / 2}]
        draw::via1 $pad_x $pad_y
        draw::rect metal2 [expr {$pad_x - 32}] [expr {$pad_y - 28}] [expr {$gp_x + 37}] [expr {$pad_y + 28}]
        draw::via2 $gp_x $pad_y
        dict lappend reach gp $pad_y
    }
    set top [expr {[dict get $upper tap] + 400}]
    draw::rect nwell [expr {[dict get $upper left] - 200}] [dict get $frame rail_high] \
        [expr {[dict get $upper right] + 200}] [expr {[dict get $upper tap] + 221}]

    # NK and NF
    set cell [draw::generate [dict get $feed_n model] [dict get $feed_n w] [dict get $feed_n l] 1 top]
    set copy [draw::generate [dict get $feed_copy model] [dict get $feed_copy w] [dict get $feed_copy l] 1 top]
    lassign [lying_span $cell] span_left span_right
    set lower [lying_stack {NK NF} [list $cell $copy] ptap [expr {[dict get $frame rail_low] - $half}] -1 \
        [expr {-($span_left + $span_right) / 2}]]
    lassign [dict get $lower placed] mirror feed
    lassign [dict get $mirror pad] x1 y1 x2 y2
    lassign [dict get $mirror lower] strip_x1 - strip_y
    draw::rect metal1 $x1 [expr {$strip_y - 23}] [expr {$strip_x1 + 40}] [expr {($y1 + $y2) / 2}]
    set pad_x [expr {($x1 + $x2) / 2}]
    lassign [dict get $feed pad] - feed_y1 - feed_y2
    set feed_y [expr {($feed_y1 + $feed_y2) / 2}]
    draw::via1 $pad_x $y1
    draw::via1 $pad_x $feed_y
    draw::rect metal2 [expr {$pad_x - 32}] [expr {$feed_y - 26}] [expr {$pad_x + 32}] [expr {$y1 + 26}]
    foreach device [list $mirror $feed] net {ref_p pr} {
        set strip_y [lindex [dict get $device lower] 2]
        stack [dict get $column_x $net] $strip_y
        dict lappend reach $net $strip_y
    }
    set bottom [expr {[dict get $lower tap] - 200}]

    foreach net [concat $control_interface $control_ports] {
        dict lappend reach $net $top
    }
    set control_frame [list $bottom $top [dict get $upper right] [dict get $upper tap]]
    set left [expr {min([dict get $upper left], [dict get $lower left]) - 200}]
    set right [expr {max([dict get $upper right], [dict get $lower right]) + 200}]
    return [dict create reach $reach box [list $left $bottom $right $top]]
}

if {[catch {
    cd $root
    source layout/draw.tcl
    source lib/tafso/sizes.tcl
    set sizes [::tafso::sizes::load [file join $root design sizes.tcl]]
    set groups [dict create]
    foreach group {unit_n unit_p diode_n diode_p feed_n feed_copy return_p steer_n steer_p park_n park_p hold_n hold_p
            park_diode_n park_diode_p dump_n dump_p logic_n logic_p} {
        set $group [::tafso::sizes::device $sizes dac $group]
        dict set groups $group [set $group]
    }
    foreach {unit diode} {unit_n diode_n unit_p diode_p} {
        foreach key {model w l} {
            if {[dict get $groups $unit $key] ne [dict get $groups $diode $key]} {
                fail "$diode differs from $unit in $key, so it cannot share the array"
            }
        }
    }
    dict for {group device} $groups {
        set fingers [expr {$group in {diode_n diode_p} ? 3 : 1}]
        if {[dict get $device nf] != $fingers} {
            fail "$group is drawn with $fingers fingers, not [dict get $device nf]"
        }
    }

    # SOURCES
    set n_sources {NU0 NV0 NU1 NV1 NU2 NV2 NU3 ND ND ND NV3 NU4 NV4 NU5 NV5 NU6 NV6}
    set p_sources {1 {PU0 PU2 PD PU4 PU6} 2 {PU1 PD PU3 PD PU5}}
    set n_count [llength $n_sources]
    set p_count [llength [dict get $p_sources 1]]
    set n_xs [dac::column_xs $n_count $dac::n_pitch $dac::n_centre]
    set p_xs [dac::column_xs $p_count $dac::p_pitch]
    set n_columns [lmap column [lsort -integer [lrange [dict keys $n_xs] 1 end-1]] {
        list [dict get $n_xs $column] [lindex $n_sources $column]
    }]
    set p_columns {}
    foreach row {1 2} offset [list -$dac::p_offset $dac::p_offset] {
        set column 0
        foreach source [dict get $p_sources $row] {
            lappend p_columns [list [expr {[dict get $p_xs $column] + $offset}] $source]
            incr column
        }
    }
    set gn_x [expr {[dict get $n_xs [expr {$n_count / 2}]] + 300}]
    set gp_x [expr {[dict get $p_xs [expr {$p_count - 1}]] + 2400}]

    # CONTROL BLOCK
    # Its gp column stands under the gp trunk.
    set column_offsets [draw::column_positions $dac::control_columns]
    set control_x [expr {$gp_x - [dict get $column_offsets gp]}]
    set column_x [dict map {net x} $column_offsets {expr {$x + $control_x}}]
    lassign [draw::build dac_control [dac::control_rows $groups] $dac::control_columns vss vdd \
        $dac::control_ports {} [list dac::control_passives $groups]] control_width
    lassign $dac::control_frame - control_top vdd_x vdd_top

    # ARRAYS AND STEERING
    load dac -silent
    cellname filepath dac [file normalize $draw::mag_dir]
    units internal
    snap internal
    drc off
    set draw::shapes [dict create]

    set n_places {{B {4 3} 0} {C {4 2} 1} {D {4 1} 1}}
    set n_array [dac::array DN [dac::names [dict create 4 $n_sources] $n_places $n_count] \
        [dict get $unit_n model] [dict get $unit_n w] [dict get $unit_n l] $n_count 4 \
        $dac::n_pitch $dac::n_channel ptap {6 7 6} \
        {{plate comb} {none none} {none none} {none none} {none plate}} $dac::n_centre 0]
    set vss_y [dict get $n_array top_tap]
    set band [dac::steering $vss_y $n_columns $p_columns $groups $column_x -21700 $gn_x]
    set vdd_y [dict get $band vdd_y]
    set p_array [dac::array DP [dac::names $p_sources {{B {1 4 2 3} 1}} $p_count] \
        [dict get $unit_p model] [dict get $unit_p w] [dict get $unit_p l] $p_count 4 \
        $dac::p_pitch $dac::p_channel ntap {2 3 2} {{plate none} {none none} {none none} {comb none} {comb plate}} 0 $vdd_y]
    lassign [dict get $p_array frame] p_left - p_right p_top
    draw::rect nwell [expr {$p_left - 60}] [dict get $band well] [expr {$p_right + 60}] [expr {$p_top + 60}]

    # CONTROL BLOCK IN PLACE
    # Its top is level with that of the n array, which keeps the met3 columns
    # up to the band short.
    lassign [dict get $n_array frame] n_left - n_right n_top
    set control_y [expr {$n_top - $control_top}]
    draw::place CONTROL dac_control $control_x $control_y
    set control_rail [expr {$control_y + $draw::rail_half}]
    set control_top [expr {$control_y + $control_top}]
    draw::rect metal1 [expr {[lindex [dict get $n_array sides] 1] - 23}] [expr {$control_rail - 41}] \
        [expr {$control_x - $control_width / 2 + 40}] [expr {$control_rail + 41}]
    set vdd_x [expr {$control_x + $vdd_x}]
    set vdd_top [expr {$control_y + $vdd_top}]
    draw::via1 $vdd_x $vdd_top
    draw::via1 $vdd_x $vdd_y
    dac::vertical metal2 $vdd_x $vdd_top $vdd_y

    dac::n_routes $n_array $n_sources [dict get $band n_from] [dict get $band tracks gn] $gn_x
    dac::p_routes $p_array $p_sources [dict get $band p_from] $control_top $gp_x
    foreach net $dac::control_interface {
        if {$net eq "gp"} continue
        dac::vertical metal3 [dict get $column_x $net] $control_top [dict get $band tracks $net]
    }

    # PORTS
    set labels [dict get $band ports]
    foreach net $dac::control_ports {
        set x [dict get $column_x $net]
        set area [list [expr {$x - 33}] [expr {$control_top - 150}] [expr {$x + 33}] $control_top]
        draw::rect metal3 {*}$area
        lappend labels [list $net metal3 $area]
    }
    lappend labels [list vss metal1 [list $n_left [expr {$vss_y - 41}] $n_right [expr {$vss_y + 41}]]]
    lappend labels [list vdd metal1 [list $p_left [expr {$vdd_y - 41}] $p_right [expr {$vdd_y + 41}]]]
    draw::flush
    foreach net {en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd vss} {
        draw::label_port {*}[lsearch -inline -index 0 $labels $net]
    }
    select top cell
    lassign [box values] x1 y1 x2 y2
    puts "dac: [draw::microns [expr {$x2 - $x1}]] um x [draw::microns [expr {$y2 - $y1}]] um"

    # OUTPUT
    file mkdir build/gds
    writeall force dac
    gds write build/gds/dac.gds
} problem]} {
    fail "$problem\n$::errorInfo"
}
quit -noprompt
