set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "bias layout: $message"
    exit 1
}

namespace eval bias {
    variable line_pitch 166        ;# resistor lines, as draw::divider stacks them
}

# PLACEMENT HELPERS

# A transistor turned a quarter to lie along x, its gate pad to the left. The
# first strip of the upright cell becomes the lower edge and the last the upper
# edge. Returns the placed extent, both strips as {X1 X2 Y} and the pad.
proc bias::lying {name cell x y} {
    draw::place $name $cell $x $y 270
    set geometry [dict get $draw::geometry $cell]
    lassign [dict get $geometry extent] x1 y1 x2 y2
    set placed [dict create extent [list [expr {$x - $y2}] [expr {$y + $x1}] [expr {$x - $y1}] [expr {$y + $x2}]]]
    set lines {}
    foreach strip [dict get $geometry strips] {
        lassign $strip sx sy1 sy2
        lappend lines [list [expr {$x - $sy2}] [expr {$x - $sy1}] [expr {$y + $sx}]]
    }
    dict set placed lower [lindex $lines 0]
    dict set placed upper [lindex $lines end]
    lassign [lindex [dict get $geometry pads] 0] px px1 py1 px2 py2
    dict set placed pad [list [expr {$x - $py2}] [expr {$y + $px1}] [expr {$x - $py1}] [expr {$y + $px2}]]
    return $placed
}

# Lying transistors stacked downward from top, the first at the top, with their
# pads level at pad_left. Each entry is {NAME MODEL W L GAP}, GAP being the
# space above it.
proc bias::lying_stack {devices pad_left top} {
    set placed [dict create]
    set y $top
    foreach device $devices {
        lassign $device name model w l gap
        set cell [draw::generate $model $w $l 1 top]
        lassign [dict get $draw::geometry $cell extent] x1 - x2
        lassign [lindex [dict get $draw::geometry $cell pads] 0] - - - - py2
        set y [expr {$y - $gap - $x2}]
        dict set placed $name [lying $name $cell [expr {$pad_left + $py2}] $y]
        set y [expr {$y + $x1}]
    }
    return $placed
}

# Length of a lying transistor from its pad to its far end.
proc bias::lying_length {model w l} {
    set cell [draw::generate $model $w $l 1 top]
    lassign [dict get $draw::geometry $cell extent] - y1 - y2
    return [expr {$y2 - $y1}]
}

# An upright transistor with its left edge at x and its diffusion centred on y.
# Returns the strips as {X Y1 Y2}, the right edge and the pad, in place.
proc bias::upright {name cell x y} {
    set geometry [dict get $draw::geometry $cell]
    lassign [dict get $geometry extent] x1 y1 x2 y2
    lassign [dict get $geometry diffusion] - dy1 - dy2
    set x [expr {$x - $x1}]
    set y [expr {$y - ($dy1 + $dy2) / 2}]
    draw::place $name $cell $x $y
    set strips [lmap strip [dict get $geometry strips] {
        lassign $strip sx sy1 sy2
        list [expr {$x + $sx}] [expr {$y + $sy1}] [expr {$y + $sy2}]
    }]
    lassign [lindex [dict get $geometry pads] 0] px px1 py1 px2 py2
    return [dict create strips $strips right [expr {$x + $x2}] bottom [expr {$y + $y1}] \
        pad [list [expr {$x + $px1}] [expr {$y + $py1}] [expr {$x + $px2}] [expr {$y + $py2}]]]
}

proc bias::resistor_cell {length} {
    return [draw::generate_passive res_high_po_0p35 [list l $length nx 1 guard 0]]
}

proc bias::resistor_length {cell} {
    lassign [draw::layer_box $cell xpolycontact] - - - half
    return [expr {2 * $half}]
}

# One straight resistor segment lying along x from x. Returns the middle of
# both contact heads and the far end.
proc bias::segment {name cell x y} {
    lassign [draw::layer_box $cell xpolycontact] - - - half
    set inner [tcl::mathfunc::min {*}[lmap area [dict get $draw::geometry $cell layers metal1] {
        expr {[lindex $area 1] > 0 ? [lindex $area 1] : Inf}
    }]]
    set centre [expr {$x + $half}]
    draw::place $name $cell $centre $y 90
    set middle [expr {($inner + $half) / 2}]
    return [list [expr {$centre - $middle}] [expr {$centre + $middle}] [expr {$centre + $half}]]
}

# A resistor of nf segments in series from the first node to the second, in
# lines stacked downward from top, all starting at x. A single segment keeps the
# resistor's own name. Returns the place {X Y} of both nodes and the lowest line.
proc bias::chain {name device nodes x top} {
    variable line_pitch
    set segments [expr {int([dict get $device nf])}]
    set length [dict get $device l]
    set step [expr {$length * 200.0 / $segments}]
    if {abs($step - round($step)) > 1e-6} {
        error "$name: segments of $length / $segments um fall off the 5 nm grid"
    }
    if {$segments == 1} {
        lassign [segment $name [resistor_cell $length] $x $top] first second
        return [dict create nodes [list [lindex $nodes 0] [list $first $top] [lindex $nodes 1] [list $second $top]] \
            bottom $top]
    }
    set bottom [expr {$top - ($segments - 1) * $line_pitch}]
    set drawn [draw::divider res_high_po_0p35 [list [list $name $length $segments]] $nodes $x $bottom]
    return [dict create nodes [dict get $drawn nodes] bottom $bottom]
}

# Length of the longest line of a resistor drawn by chain.
proc bias::chain_length {device} {
    return [resistor_length [resistor_cell [expr {[dict get $device l] / double([dict get $device nf])}]]]
}

# A met2 run from a via1 at x y to the column of net, where it rises through via2.
proc bias::to_column {column_x net x y} {
    set column [dict get $column_x $net]
    draw::via1 $x $y
    draw::rect metal2 [expr {min($x, $column) - 28}] [expr {$y - 28}] [expr {max($x, $column) + 28}] [expr {$y + 28}]
    draw::via2 $column $y
}

# Via1 and via2 stacked on a lying strip {X1 X2 Y} under the column of its
# net, or a met2 run from the strip's nearer end when the column misses it.
proc bias::drop {column_x net strip} {
    lassign $strip x1 x2 y
    set x [dict get $column_x $net]
    set on [expr {min(max($x, $x1 + 60), $x2 - 60)}]
    if {$on != $x} {
        to_column $column_x $net $on $y
        return
    }
    draw::via1 $x $y
    draw::via2 $x $y
}

# A met2 riser between two via1 at the same x.
proc bias::riser {x y1 y2} {
    draw::via1 $x $y1
    draw::via1 $x $y2
    draw::rect metal2 [expr {$x - 28}] [expr {min($y1, $y2)}] [expr {$x + 28}] [expr {max($y1, $y2)}]
}

# PNP ARRAY
proc bias::pnp_pitch {model} {
    return [expr {round([dict get [sky130::sky130_fd_pr__${model}_defaults] xstep] * 200)}]
}

proc bias::array_size {model} {
    lassign [draw::layer_box [draw::generate_passive $model {}] pwell] - - size
    return [expr {$size + 2 * [pnp_pitch $model]}]
}

# Q1 in the middle of a 3 x 3 array at the kit's pitch, the eight Q8 around it.
# Base and collector are both vss: li bridges join each base ring to its
# collector ring, and the array's outer collector ring carries met1 on its
# top, left and bottom sides. The emitters of Q8 share a met1 ring through
# their centres; Q1 leaves in met2. Returns the places that the caller joins.
proc bias::pnp_array {model x y} {
    set cell [draw::generate_passive $model {}]
    set pitch [pnp_pitch $model]
    lassign [draw::layer_box $cell pwell] - - size
    lassign [draw::layer_box $cell metal1] ex1 - ex2
    lassign [draw::layer_box $cell nbase] base
    lassign [draw::layer_box $cell nsubdiff] ring
    lassign [draw::layer_box $cell psubdiff] inner - outer
    set emitter [expr {($ex1 + $ex2) / 2}]
    set bridge [list [expr {$base - 40}] [expr {$ring + 20}]]
    set order {Q8_0 Q8_1 Q8_2 Q8_3 Q1_0 Q8_4 Q8_5 Q8_6 Q8_7}
    set index 0
    for {set row 0} {$row < 3} {incr row} {
        for {set column 0} {$column < 3} {incr column} {
            set cx [expr {$x + $column * $pitch}]
            set cy [expr {$y + $row * $pitch}]
            draw::place [lindex $order $index] $cell $cx $cy
            set y1 [expr {$cy + $size / 2 - 80}]
            set y2 [expr {$cy + $size / 2 + 80}]
            lassign $bridge b1 b2
            draw::rect locali [expr {$cx + $b1}] $y1 [expr {$cx + $b2}] $y2
            draw::rect locali [expr {$cx + $size - $b2}] $y1 [expr {$cx + $size - $b1}] $y2
            incr index
        }
    }
    set first $emitter
    set last [expr {$emitter + 2 * $pitch}]
    foreach {x1 y1 x2 y2} [list $first $first $last $first  $first $last $last $last \
            $first $first $first $last  $last $first $last $last] {
        draw::rect metal1 [expr {$x + $x1 - 30}] [expr {$y + $y1 - 30}] [expr {$x + $x2 + 30}] [expr {$y + $y2 + 30}]
    }
    set low [expr {$inner + 17}]
    set high [expr {2 * $pitch + $outer - 17}]
    foreach {x1 y1 x2 y2} [list $low $low $high $low  $low $high $high $high  $low $low $low $high] {
        ring_side [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
    }
    set middle [expr {$pitch + $emitter}]
    return [dict create \
        ea [list [expr {$x + $middle}] [expr {$y + $middle}]] \
        q8e [list [expr {$x + $last}] [expr {$y + $first}] [expr {$y + $last}]] \
        vss_top [expr {$y + $high + 29}] \
        ring_right [list [expr {$x + $high}] [expr {$y + $low}] [expr {$y + $high}]]]
}

# Viali and met1 along one side of a collector ring, from the middle of its
# outer contact row at x1 y1 to x2 y2.
proc bias::ring_side {x1 y1 x2 y2} {
    draw::rect viali [expr {$x1 - 17}] [expr {$y1 - 17}] [expr {$x2 + 17}] [expr {$y2 + 17}]
    draw::rect metal1 [expr {$x1 - 29}] [expr {$y1 - 29}] [expr {$x2 + 29}] [expr {$y2 + 29}]
}

# A met1 line at y from x to a vertical line {X Y1 Y2} of the array, which the
# lines and the start-up pair beside the array have to meet.
proc bias::to_array {line x y} {
    lassign $line line_x low high
    if {$y < $low + 25 || $y > $high - 25} {
        error "the array is too short for what lies beside it: [draw::microns $y] um is off its side"
    }
    draw::rect metal1 $line_x [expr {$y - 25}] $x [expr {$y + 25}]
}

# DELTA-VBE CORE
# Width of the block under the vss rail, which sets the cell's.
proc bias::core_width {sizes} {
    dict with sizes {}
    set array [array_size [dict get $pnp model]]
    set lying [lying_length [dict get $vbe_n model] [dict get $vbe_n w] [dict get $vbe_n l]]
    set lines [expr {300 + max([chain_length $vbe_r], [chain_length $ptat_r], [chain_length $filter_r])}]
    set shift [expr {140 + 2 * [chain_length $unit_shift] + 100}]
    return [expr {$array + max(80 + $lying, $lines, $shift)}]
}

# Under the vss rail: the pnp array at the left, and right of it NA, NB and N3
# lying one under the other, their gate pads on a met1 strap. Under N3 come the
# resistor lines, R3, R1, RF and the replica's RSP and RSN side by side, and
# under them the start-up pair SM and SN with their gate pads facing. R3 and
# SM reach vss on the array's collector ring.
proc bias::core {sizes column_x left} {
    variable line_pitch
    dict with sizes {}
    set reach [dict create]
    set top -120

    # pnp array
    set array_size [array_size [dict get $pnp model]]
    set array [pnp_array [dict get $pnp model] $left [expr {$top - $array_size}]]
    draw::rect metal1 [expr {$left + 40}] [dict get $array vss_top] [expr {$left + $array_size - 40}] 0
    set ring [dict get $array ring_right]
    lassign $ring ring_x ring_low ring_high
    set array_right [expr {$left + $array_size}]

    # lying transistors
    set strap_x1 [expr {$array_right + 40}]
    set strap_x2 [expr {$strap_x1 + 60}]
    set pad_left [expr {$strap_x1 + 40}]
    set placed [lying_stack [list \
        [list NA [dict get $core_n model] [dict get $core_n w] [dict get $core_n l] 0] \
        [list NB [dict get $core_n model] [dict get $core_n w] [dict get $core_n l] 160] \
        [list N3 [dict get $vbe_n model] [dict get $vbe_n w] [dict get $vbe_n l] 120]] $pad_left $top]
    set pad_top [lindex [dict get $placed NA pad] 3]
    set pad_bottom [lindex [dict get $placed N3 pad] 1]
    draw::rect metal1 $strap_x1 $pad_bottom $strap_x2 $pad_top
    foreach name {NA NB N3} {
        lassign [dict get $placed $name pad] px1 py1 px2 py2
        draw::rect metal1 $strap_x1 $py1 $px2 $py2
    }
    lassign [dict get $placed NA upper] x1 - upper_y
    lassign [dict get $placed NA pad] px1 py1 px2 py2
    draw::rect metal1 $strap_x1 $py1 $px2 [expr {$upper_y + 23}]
    draw::rect metal1 $strap_x1 [expr {$upper_y - 23}] [expr {$x1 + 20}] [expr {$upper_y + 23}]
    foreach {name net} {NA vng NB vpg N3 v3} {
        set upper [dict get $placed $name upper]
        drop $column_x $net $upper
        dict lappend reach $net [lindex $upper 2]
    }

    # ea from NA to Q1
    lassign [dict get $array ea] ex ey
    lassign [dict get $placed NA lower] x1 - lower_y
    set via_x [expr {$x1 + 40}]
    draw::via1 $ex $ey
    draw::via1 $via_x $lower_y
    draw::rect metal2 [expr {$ex - 28}] $ey [expr {$ex + 28}] [expr {$lower_y + 28}]
    draw::rect metal2 [expr {$ex - 28}] [expr {$lower_y - 28}] [expr {$via_x + 28}] [expr {$lower_y + 28}]

    # resistor lines
    # R3 runs from e3 on its lowest line up to vss, R1 from q8e at its left end
    # to eb, RF from vz to vpb.
    lassign [dict get $placed N3 extent] - n3_low
    set line_x [expr {$strap_x2 + 200}]
    set line_y [expr {$n3_low - 160 - 35}]
    lassign [dict get $placed NB lower] x1 - eb_y
    set eb_x [expr {$x1 + 40}]
    draw::via1 $eb_x $eb_y
    foreach {name device nodes} [list R3 $vbe_r {e3 vss} R1 $ptat_r {q8e eb} RF $filter_r {vz vpb}] {
        set drawn [chain $name $device $nodes $line_x $line_y]
        dict for {net place} [dict get $drawn nodes] {
            lassign $place px py
            switch $net {
                e3 {riser $px $py [lindex [dict get $placed N3 lower] 2]}
                vss {to_array $ring $px $py}
                q8e {
                    to_array [dict get $array q8e] $px $py
                    set q8e_y $py
                }
                eb {
                    draw::via1 $px $py
                    draw::rect metal2 [expr {$eb_x - 28}] [expr {$py - 28}] [expr {$eb_x + 28}] $eb_y
                    draw::rect metal2 [expr {min($eb_x, $px) - 28}] [expr {$py - 28}] [expr {max($eb_x, $px) + 28}] [expr {$py + 28}]
                }
                default {
                    to_column $column_x $net $px $py
                    dict lappend reach $net $py
                }
            }
        }
        set line_y [expr {[dict get $drawn bottom] - $line_pitch}]
    }

    # The q8e line crosses the right side of the collector ring, whose met1
    # stops short of it.
    ring_side $ring_x $ring_low $ring_x [expr {$q8e_y - 25 - 28 - 29}]
    ring_side $ring_x [expr {$q8e_y + 25 + 28 + 29}] $ring_x $ring_high

    # RSP and RSN
    set length [chain_length $unit_shift]
    set pair_x [expr {$array_right + 140}]
    foreach {name net x} [list RSP gp $pair_x RSN gn [expr {$pair_x + $length + 100}]] {
        set drawn [chain $name $unit_shift [list vcm $net] $x $line_y]
        dict set places $name [dict get $drawn nodes]
        set right [expr {$x + $length}]
    }
    set pair_y [dict get $drawn bottom]
    lassign [dict get $places RSP vcm] x1 vcm_y
    lassign [dict get $places RSN vcm] x2
    set column [dict get $column_x vcm]
    draw::via1 $x1 $vcm_y
    draw::via1 $x2 $vcm_y
    draw::rect metal2 [expr {min($x1, $column) - 28}] [expr {$vcm_y - 28}] [expr {max($x2, $column) + 28}] [expr {$vcm_y + 28}]
    draw::via2 $column $vcm_y
    dict lappend reach vcm $vcm_y
    foreach {name net} {RSP gp RSN gn} {
        lassign [dict get $places $name $net] px py
        to_column $column_x $net $px $py
        dict lappend reach $net $py
    }

    # start-up pair
    set sink [draw::generate [dict get $start_sink model] [dict get $start_sink w] [dict get $start_sink l] 1 bottom]
    set source [draw::generate [dict get $start_sink model] [dict get $start_sink w] [dict get $start_sink l] 1 top]
    set reaches {}
    foreach cell [list $sink $source] {
        lassign [dict get $draw::geometry $cell extent] - low - high
        lassign [dict get $draw::geometry $cell diffusion] - diffusion_low - diffusion_high
        set middle [expr {($diffusion_low + $diffusion_high) / 2}]
        lappend reaches [expr {$high - $middle}] [expr {$middle - $low}]
    }
    lassign $reaches sink_up sink_down source_up
    set sm_y [expr {$pair_y - 35 - 160 - $sink_up}]
    set sm [upright SM $sink $pair_x $sm_y]
    set sn [upright SN $source $pair_x [expr {$sm_y - $sink_down - 60 - $source_up}]]
    lassign [lindex [dict get $sm strips] 0] vss_x vss_y1 vss_y2
    to_array $ring $vss_x [expr {($vss_y1 + $vss_y2) / 2}]
    lassign [lindex [dict get $sm strips] end] sn_x sm_y1 sm_y2
    lassign [lindex [dict get $sn strips] end] - sn_y1 sn_y2
    riser $sn_x [expr {($sm_y1 + $sm_y2) / 2}] [expr {($sn_y1 + $sn_y2) / 2}]
    lassign [lindex [dict get $sn strips] 0] k_x k_y1 k_y2
    set k_y [expr {($k_y1 + $k_y2) / 2}]
    to_column $column_x k $k_x $k_y
    dict lappend reach k $k_y
    lassign [dict get $sm pad] gx1 gy1 gx2 gy2
    lassign [dict get $sn pad] hx1 hy1 hx2 hy2
    set en_x [expr {$gx1 + 60}]
    set en_y [expr {($gy1 + $hy2) / 2}]
    draw::rect metal1 [expr {$en_x - 40}] $hy1 [expr {$en_x + 40}] $gy2
    to_column $column_x en $en_x $en_y
    dict lappend reach en $en_y
    # The pair ends too far from the array's ring for the latch-up rule, so a
    # p-tap stands at its right end.
    set tap_x [expr {[dict get $sm right] + 140}]
    draw::tap_column ptap $tap_x [dict get $sn bottom] [expr {$sm_y + 42}]

    set right [expr {max($right, [lindex [dict get $placed N3 extent] 2], $tap_x + 41)}]
    set bottom [expr {min($top - $array_size, [dict get $sn bottom])}]
    return [dict create reach $reach box [list $left $bottom $right $top]]
}

# VBE MIRROR AND DIVIDER
# Over the vdd rail, in an n-well of their own joined to the cell's: P3 and PC
# lying end to end, split between the columns of v3 and nz, sources on the
# rail and PC's gate pad next to P3's drain. Above them, 1 um clear of that
# well, the divider RT and RB in four lines.
proc bias::upper {sizes column_x frame left} {
    variable line_pitch
    dict with sizes {}
    set reach [dict create]
    set rail_y [dict get $frame rail_high]
    set rail_top [expr {$rail_y + [dict get $frame rail_half]}]

    # P3 and PC
    set cell [draw::generate [dict get $vbe_p model] [dict get $vbe_p w] [dict get $vbe_p l] 1 top]
    lassign [dict get $draw::geometry $cell extent] x1 - x2
    lassign [lindex [dict get $draw::geometry $cell pads] 0] - - - - py2
    set length [lying_length [dict get $vbe_p model] [dict get $vbe_p w] [dict get $vbe_p l]]
    set y [expr {$rail_top + 80 - $x1}]
    set split [expr {([dict get $column_x v3] + [dict get $column_x nz]) / 2}]
    set split [expr {min(max($split, $left + $length + 40), -$left - $length - 40)}]
    set p3 [lying P3 $cell [expr {$split - 40 - $length + $py2}] $y]
    set pc [lying PC $cell [expr {$split + 40 + $py2}] $y]
    foreach device [list $p3 $pc] {
        lassign [dict get $device lower] sx1 sx2 sy
        draw::rect metal1 $sx1 [expr {$rail_top - 20}] $sx2 [expr {$sy + 23}]
    }
    lassign [dict get $p3 pad] px1 py1 px2 py2
    lassign [dict get $p3 upper] ux1 ux2 uy
    draw::rect metal1 $px1 $py1 $px2 [expr {$uy + 23}]
    draw::rect metal1 $px1 [expr {$uy - 23}] [expr {$ux1 + 20}] [expr {$uy + 23}]
    lassign [dict get $pc pad] qx1 qy1 qx2 qy2
    draw::rect metal1 [expr {$ux2 - 20}] [expr {$uy - 23}] [expr {$qx1 + 46}] [expr {$uy + 23}]
    draw::rect metal1 $qx1 $qy1 [expr {$qx1 + 46}] [expr {$uy + 23}]
    foreach {device net} [list $p3 v3 $pc nz] {
        set upper [dict get $device upper]
        drop $column_x $net $upper
        dict lappend reach $net [lindex $upper 2]
    }
    lassign [dict get $p3 extent] well_left
    lassign [dict get $pc extent] - - right well_top
    set well_top [expr {$well_top + 40}]
    draw::rect nwell [expr {$well_left - 40}] $rail_y [expr {$right + 40}] $well_top

    # RT and RB
    set base [expr {$well_top + 200 + 35}]
    set divider {}
    foreach {name group} {RT cm_top RB cm_bottom} {
        set device [set $group]
        lappend divider [list $name [dict get $device l] [expr {int([dict get $device nf])}]]
    }
    set drawn [draw::divider res_high_po_0p35 $divider {vdd vcm rbs} [expr {$left + 100}] $base]
    dict for {net place} [dict get $drawn nodes] {
        lassign $place px py
        if {$net eq "vdd"} {
            riser $px $py $rail_y
            continue
        }
        to_column $column_x $net $px $py
        dict lappend reach $net $py
    }
    lassign [dict get $drawn box] - - box_right top
    return [dict create reach $reach box [list $left $rail_y [expr {max($right, $box_right)}] [expr {$top + 100}]]]
}

# CAPACITORS
# CF left and CX right of the column band, over the p row, each bottom plate
# strapped in met3 to its column, the outermost on its side. A plate keeps
# 1.2 um from any other met3, its own column included, since the rule sees the
# gap and not the net. The top plates reach vdd through a via stack on the
# rail above, whose met3 the capacitors also keep 1.34 um clear of.
proc bias::capacitors {sizes column_x frame} {
    dict with sizes {}
    set reach [dict create]
    set rail_y [dict get $frame rail_high]
    lassign [lindex [dict get $frame rows] end] row_low row_high
    set plate_top [expr {$rail_y - 60 - 268 + 28}]
    set box {}
    foreach {name device net sign} [list CF $filter_c vpb -1 CX $loop_c x 1] {
        set cell [draw::generate_passive cap_mim_m3_1 [list w [dict get $device w] l [dict get $device l]]]
        lassign [draw::layer_box $cell metal3] x1 y1 x2 y2
        set column [dict get $column_x $net]
        set edge [expr {$column + $sign * (33 + 240)}]
        set x [expr {$sign > 0 ? $edge - $x1 : $edge - $x2}]
        set y [expr {min($plate_top - $y2, ($row_low + $row_high) / 2 - ($y1 + $y2) / 2)}]
        lassign [draw::capacitor $name $cell $x $y] bottom contact
        lassign $bottom bx1 by1 bx2 by2
        lassign $contact tx1 ty1 tx2 ty2

        # bottom plate
        set near [expr {$sign > 0 ? $bx1 : $bx2}]
        set strap_y [expr {($by1 + $by2) / 2}]
        draw::rect metal3 [expr {$near + $sign * 60}] [expr {$strap_y - 60}] $column [expr {$strap_y + 60}]
        dict lappend reach $net $strap_y

        # top plate
        set stack_x [expr {($tx1 + $tx2) / 2}]
        draw::via1 $stack_x $rail_y
        draw::via2 $stack_x $rail_y
        draw::via3 $stack_x $rail_y 1
        draw::rect metal4 [expr {$stack_x - 48}] $ty1 [expr {$stack_x + 48}] $rail_y
        lappend box [list $bx1 $by1 $bx2 $by2]
    }
    return [dict create reach $reach box [draw::union $box]]
}

proc bias::passives {sizes half_width frame} {
    set column_x [dict get $frame column_x]
    set reach [dict create]
    set boxes {}
    foreach part [list \
            [core $sizes $column_x -$half_width] \
            [upper $sizes $column_x $frame -$half_width] \
            [capacitors $sizes $column_x $frame]] {
        dict for {net ys} [dict get $part reach] {
            dict lappend reach $net {*}$ys
        }
        lappend boxes [dict get $part box]
    }
    return [dict create reach $reach box [draw::union $boxes]]
}

if {[catch {
    cd $root
    source layout/draw.tcl
    source lib/tafso/sizes.tcl
    set sizes [::tafso::sizes::load [file join $root design sizes.tcl]]
    set groups [dict create]
    foreach group {core_p core_n pnp ptat_r vbe_p vbe_n vbe_r sum_p sum_n line_n line_p filter_r filter_c
            out_ref out_ota_n out_gm_b out_ota_p start_sense start_sink start_pull start_push pull_p pull_n
            logic_p logic_n cm_top cm_bottom cm_switch offset_n offset_p compare_n target_n loop_c
            it_p it_limit resupply_p resupply_out ready_p ready_reference ready_n ready_low ready_up ready_hold} {
        set $group [::tafso::sizes::device $sizes bias $group]
        dict set groups $group [set $group]
    }
    foreach group {shift shift_sink core bias_n} {
        set unit_$group [::tafso::sizes::device $sizes gm_unit $group]
        dict set groups unit_$group [set unit_$group]
    }
    foreach group {ptat_r vbe_r filter_r cm_top cm_bottom unit_shift} {
        set model [dict get $groups $group model]
        if {$model ne "res_high_po_0p35"} {
            fail "$group is drawn as res_high_po_0p35, not $model"
        }
    }
    if {![string match pnp_* [dict get $pnp model]]} {
        fail "the array is drawn from a kit pnp, not [dict get $pnp model]"
    }
    foreach group {core_n vbe_n vbe_p start_sink} {
        if {[dict get $groups $group nf] != 1} {
            fail "$group is drawn outside the rows as one finger, not [dict get $groups $group nf]"
        }
    }

    # N ROW
    # The nz mirror at the left and the comparison mirror, MT and the shift
    # sinks at the right, with the small sleep and ready devices between them,
    # under the column band.
    set n_row [concat \
        [draw::group_items NL $line_n nz vz vss] \
        [draw::group_items NZ $sum_n nz nz vss] \
        [draw::group_items OIBP $out_ota_p nz ota_ibp vss] \
        [draw::group_items RG $target_n nz x vss] \
        [draw::group_items DLS $offset_n nz gp vss] \
        [draw::group_items YN $ready_n yd y vss] \
        [draw::group_items YD $ready_n yd yd vss] \
        [draw::group_items I1N $ready_low y yb vss] \
        [draw::group_items I2N $logic_n yb ready vss] \
        [draw::group_items DY $pull_n enb y vss] \
        [draw::group_items DYD $pull_n enb yd vss] \
        [draw::group_items DVNG $pull_n enb vng vss] \
        [draw::group_items DNZ $pull_n enb nz vss] \
        [draw::group_items DDN $pull_n enb dn vss] \
        [draw::group_items DNT $pull_n enb nt vss] \
        [draw::group_items IEN $logic_n en enb vss] \
        [draw::group_items RS $cm_switch en rbs vss] \
        [draw::group_items DN $compare_n dn dn vss] \
        [draw::group_items MN $compare_n dn x vss] \
        [draw::group_items MT $unit_bias_n nt nt vss] \
        [draw::group_items SSP $unit_shift_sink nt gp vss] \
        [draw::group_items SSN $unit_shift_sink nt gn vss] \
        [draw::group_items RN $unit_shift_sink nt rd vss] \
        [draw::group_items RM $unit_shift_sink nt rd vss]]

    # P ROW
    # The core mirror and the start-up sense at the left, the replica's return
    # and shift current sources and CP and CN at the right, and between them
    # the sleep pull-ups, the ready devices and the outputs. n-taps stand at
    # both ends and between the groups, within the latch-up distance.
    set p_row [concat \
        [draw::tap_item TNL ntap vdd] \
        [draw::group_items PZ $line_p vz vz vdd] \
        [draw::group_items PP $sum_p vpg nz vdd] \
        [draw::group_items PA $core_p vpg vng vdd] \
        [draw::group_items PB $core_p vpg vpg vdd] \
        [draw::group_items SP $start_sense vpg k vdd] \
        [draw::group_items SI $start_push k vng vdd] \
        [draw::tap_item TNA ntap vdd] \
        [draw::group_items UVPG $pull_p en vpg vdd] \
        [draw::group_items UVZ $pull_p en vz vdd] \
        [draw::group_items UV3 $pull_p en v3 vdd] \
        [draw::group_items SU $start_pull en k vdd] \
        [draw::group_items IEP $logic_p en enb vdd] \
        [draw::group_items URD $pull_p en rd vdd] \
        [draw::group_items UX $pull_p en x vdd] \
        [draw::group_items UVPB $pull_p en vpb vdd] \
        [draw::group_items I1P $ready_up y yb vdd] \
        [draw::group_items YH $ready_hold yb y vdd] \
        [draw::group_items I2P $logic_p yb ready vdd] \
        [draw::group_items YA $ready_reference vz yd vdd] \
        [draw::group_items YB $ready_p vpb y vdd] \
        [draw::group_items OGIB $out_gm_b vpb gm_ib vdd] \
        [draw::group_items OIBN $out_ota_n vpb ota_ibn vdd] \
        [draw::group_items ODP $out_ref vpb dac_p vdd] \
        [draw::group_items ODAC $out_ref vpb dac vdd] \
        [draw::group_items OLAD $out_ref vpb ladder vdd] \
        [draw::tap_item TNB ntap vdd] \
        [draw::group_items RD $resupply_p rd rd vdd] \
        [draw::group_items RA $resupply_out rd vcm vdd] \
        [draw::group_items PT $it_p x pt vdd 1] \
        [draw::group_items PL $it_limit vz nt pt 1] \
        [draw::group_items OL $it_limit vz gm_it ot] \
        [draw::group_items OT $it_p x ot vdd] \
        [draw::group_items DLP $offset_p vz gn vdd] \
        [draw::group_items CP $unit_core gp x vdd] \
        [draw::group_items CN $unit_core gn dn vdd] \
        [draw::tap_item TNR ntap vdd]]

    # ROWS, BOTTOM TO TOP
    # The n row has taps on the vss rail and under the p row, within the
    # latch-up distance of its 16 um fingers.
    set rows [list \
        [dict create gate_side top items $n_row] \
        [dict create gate_side bottom items $p_row well nwell tap_below {ptap vss}]]
    # Columns left to right, in the order that took the fewest tracks. vpb and
    # x stand outermost, beside CF and CX; v3 has to fall over P3 and N3, nz
    # over PC, and vng and vpg over NA and NB, which bias::drop checks. dac_p
    # shares the column of gp, which ends below the p row.
    set columns {vpb k vpg vz ota_ibp yd y yb v3 ready vss vng en nz gm_ib ota_ibn enb {gp dac_p} dac gm_it vcm rbs ladder dn nt rd gn x}
    set ports {en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd vss}

    set half_width [expr {[bias::core_width $groups] / 2}]
    lassign [draw::build bias $rows $columns vss vdd $ports {} [list bias::passives $groups $half_width]] width height
    puts "bias: [draw::microns $width] um x [draw::microns $height] um"

    # OUTPUT
    file mkdir build/gds
    writeall force bias
    gds write build/gds/bias.gds
} problem]} {
    fail "$problem\n$::errorInfo"
}
quit -noprompt
