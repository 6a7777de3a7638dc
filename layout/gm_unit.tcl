set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "gm_unit layout: $message"
    exit 1
}

namespace eval gm_unit {}

# The two level-shift resistors of four segments each, in eight horizontal lines
# centred on the axis and stacked downward from y: RSP takes the outer two
# lines at each end and RSN the four in the middle, so both have one centroid.
# RSP has its nodes at the left end and RSN at the right. Joints are met1 at
# the line ends, except the one from the second to the seventh line, which runs
# in met2 over the joints of RSN. Returns the place {X Y} of each node.
proc gm_unit::shift_pair {cell y nodes} {
    set pitch 166
    lassign [draw::layer_box $cell xpolycontact] - - - half
    set inner [tcl::mathfunc::min {*}[lmap area [dict get $draw::geometry $cell layers metal1] {
        expr {[lindex $area 1] > 0 ? [lindex $area 1] : Inf}
    }]]
    set heads [dict create left [list -[expr {$half - 6}] -$inner] right [list $inner [expr {$half - 6}]]]
    set middle [expr {($inner + $half - 6) / 2}]
    set ends [dict create left -$middle right $middle]
    set lines {}
    foreach name {RSP_0 RSP_1 RSN_0 RSN_1 RSN_2 RSN_3 RSP_2 RSP_3} {
        set line_y [expr {$y - [llength $lines] * $pitch}]
        draw::place $name $cell 0 $line_y 90
        lappend lines $line_y
    }
    foreach {first side} {0 right 2 left 3 right 4 left 6 right} {
        lassign [dict get $heads $side] a b
        draw::rect metal1 $a [expr {[lindex $lines $first+1] - 25}] $b [expr {[lindex $lines $first] + 25}]
    }
    set x [dict get $ends left]
    draw::via1 $x [lindex $lines 1]
    draw::via1 $x [lindex $lines 6]
    draw::rect metal2 [expr {$x - 28}] [lindex $lines 6] [expr {$x + 28}] [lindex $lines 1]

    set places [dict create]
    foreach net $nodes {line side} {0 left 7 left 2 right 5 right} {
        dict set places $net [list [dict get $ends $side] [lindex $lines $line]]
    }
    return $places
}

# LEVEL SHIFT
# The bypass capacitors lie under the vss rail, CFP left and CFN right, with
# the resistors under both. gp and gn come down to via3 and a met4 strap onto
# the top plate, and end 1.2 um above the plates, which keep that distance from
# any other met3. inp and inn run into their bottom plates. The resistor nodes
# reach their columns in met2 under the plates and rise to via2 above them.
proc gm_unit::passives {bypass shift frame} {
    set column_x [dict get $frame column_x]
    set reach [dict create]

    set cap [draw::generate_passive cap_mim_m3_1 [list w [dict get $bypass w] l [dict get $bypass l]]]
    lassign [draw::layer_box $cap metal3] x1 y1 x2 y2
    if {[dict get $shift nf] != 4} {
        fail "the shift resistors are drawn in four segments, not [dict get $shift nf]"
    }
    set length [expr {[dict get $shift l] / 4.0}]
    if {abs($length * 200 - round($length * 200)) > 1e-6} {
        fail "a shift resistor of [dict get $shift l] um splits into segments off the 5 nm grid"
    }
    set resistor [draw::generate_passive res_high_po_0p35 [list w [dict get $shift w] l $length nx 1 guard 0]]

    set via2_y -60
    set via3_y -200
    set plate_top -520
    set plate_gap 120
    set cap_y [expr {$plate_top - $y2}]
    foreach {name top bottom sign} {CFP gp inp -1 CFN gn inn 1} {
        set cap_x [expr {$sign * ($plate_gap - $x1)}]
        lassign [draw::capacitor $name $cap $cap_x $cap_y [expr {$sign < 0}]] - contact
        lassign $contact tx1 ty1 tx2 ty2

        # top plate
        set top_x [dict get $column_x $top]
        draw::via3 $top_x $via3_y [expr {-$sign}]
        set near [expr {$sign < 0 ? $tx2 : $tx1}]
        draw::rect metal4 [expr {$near + $sign * 300}] [expr {$ty2 - 200}] [expr {$top_x - $sign * 48}] [expr {$via3_y + 48}]
        dict lappend reach $top $via2_y $via3_y

        # bottom plate
        dict lappend reach $bottom $via2_y [expr {$plate_top - 100}]
    }

    # resistors
    set places [shift_pair $resistor -800 {inp gp inn gn}]
    dict for {net place} $places {
        lassign $place x y
        set column [dict get $column_x $net]
        draw::via1 $x $y
        draw::rect metal2 [expr {min($x, $column) - 28}] [expr {$y - 28}] [expr {max($x, $column) + 28}] [expr {$y + 28}]
        draw::rect metal2 [expr {$column - 28}] $y [expr {$column + 28}] $via2_y
        draw::via2 $column $via2_y
    }
    set edge [expr {max(abs($cap_x) + $x2, [lindex [draw::layer_box $resistor xpolycontact] 3])}]
    return [dict create reach $reach box [list -$edge [expr {$plate_top - ($y2 - $y1)}] $edge 0]]
}

if {[catch {
    cd $root
    source layout/draw.tcl
    source lib/tafso/sizes.tcl
    set sizes [::tafso::sizes::load [file join $root design sizes.tcl]]
    foreach group {bias_n shift_sink shift bypass core replica sink_ref sink casc_n p_ref p_load p_fix
            casc_p casc_bias_p casc_bias_n} {
        set $group [::tafso::sizes::device $sizes gm_unit $group]
    }

    # BIAS ROW
    # The level-shift sinks stand on both sides of the axis between the mirrors
    # of ib and it. Their drains face the axis, where gp and gn go down to the
    # resistors.
    set bias_left [concat \
        [draw::group_items MT $bias_n it it vss] \
        [draw::group_items MR $bias_n ib pr vss] \
        [draw::group_items SSP $shift_sink it gp vss]]
    set bias_right [draw::mirrored [concat \
        [draw::group_items MB $bias_n ib ib vss] \
        [draw::group_items MQ $bias_n ib vbp vss] \
        [draw::group_items SSN $shift_sink it gn vss]]]

    # SINK ROW
    # ND on the axis between the two sink pairs, the n cascodes at the ends.
    # Every signal net of the core stays on its own half from here up: fn, outn
    # and gp left, fp, outp and gn right.
    set sink_left [concat \
        [draw::group_items KN $casc_n vbn outn fn 1] \
        [draw::group_items SFN $sink md fn vss]]
    set sink_right [draw::mirrored [concat \
        [draw::group_items KP $casc_n vbn outp fp 1] \
        [draw::group_items SFP $sink md fp vss]]]
    set sink_middle [draw::group_items ND $sink_ref md md vss]

    # CORE ROW
    # The core devices with their quarter-size replicas beside the axis, and
    # the p reference pair MP and PV at the ends.
    set core_left [concat \
        [draw::group_items MP $p_ref pr pr vdd] \
        [draw::group_items CP $core gp fn vdd] \
        [draw::group_items RP $replica gp md vdd]]
    set core_right [draw::mirrored [concat \
        [draw::group_items PV $p_ref pr vbn vdd] \
        [draw::group_items CN $core gn fp vdd] \
        [draw::group_items RN $replica gn md vdd]]]

    # LOAD ROW
    # PF on the axis between the loads, the p cascodes outside them and the
    # cascode bias BP at the right end, where it shares the vbp rail with QP.
    set load_left [concat \
        [draw::group_items QN $casc_p vbp outn ln 1] \
        [draw::group_items LN $p_load pr ln vdd 1]]
    set load_right [concat \
        [draw::mirrored [concat \
            [draw::group_items QP $casc_p vbp outp lp 1] \
            [draw::group_items LP $p_load pr lp vdd 1]]] \
        [draw::group_items BP $casc_bias_p vbp vbp vdd]]
    set load_middle [draw::group_items PF $p_fix pr md vdd]

    # ROWS, BOTTOM TO TOP
    # BN is 16 um long, so it takes a row of its own over the p-tap above the
    # sink row. The n-tap between the two p rows keeps the core row within the
    # 15 um latch-up distance, since the load row is 16 um high.
    set rows [list \
        [dict create gate_side top items [concat $bias_left $bias_right] axis [llength $bias_left]] \
        [dict create gate_side bottom items [concat $sink_left $sink_middle $sink_right] \
            centre [llength $sink_left]] \
        [dict create gate_side top items [draw::group_items BN $casc_bias_n vbn vbn vss] tap_below {ptap vss}] \
        [dict create gate_side bottom items [concat $core_left $core_right] axis [llength $core_left] well nwell] \
        [dict create gate_side top items [concat $load_left $load_middle $load_right] \
            centre [llength $load_left] well nwell tap_below {ntap vdd}]]

    # Columns left to right, mirrored about the axis. md takes the axis. inp and
    # inn stand one slot out from gp and gn, so that each lies over its own
    # bottom plate and 1.2 um from the other plate. vss and vdd share a slot,
    # since vss ends at the p-tap under BN and vdd starts at the n-tap.
    set columns {outn {vss vdd} it pr fn inp gp md gn inn fp vbn vbp ib outp}
    set ports {inp inn outp outn ib it vdd vss}
    set mirror {inp inn inn inp outp outn outn outp fp fn fn fp gp gn gn gp lp ln ln lp}

    lassign [draw::build gm_unit $rows $columns vss vdd $ports $mirror [list gm_unit::passives $bypass $shift]] width height
    puts "gm_unit: [draw::microns $width] um x [draw::microns $height] um"

    # OUTPUT
    file mkdir build/gds
    writeall force gm_unit
    gds write build/gds/gm_unit.gds
} problem]} {
    fail "$problem\n$::errorInfo"
}
quit -noprompt
