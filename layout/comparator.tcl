set root [file dirname [file dirname [file normalize [info script]]]]

proc fail {message} {
    puts stderr "comparator layout: $message"
    exit 1
}

if {[catch {
    cd $root
    source layout/draw.tcl
    source lib/tafso/sizes.tcl
    set sizes [::tafso::sizes::load [file join $root design sizes.tcl]]
    foreach group {pair tail latch_n latch_p reset logic_n logic_p} {
        set $group [::tafso::sizes::device $sizes comparator $group]
    }

    # INPUT PAIR
    # Common centroid in one row: ABBA with half the fingers in each unit. An odd
    # finger count has no common centroid in one row, so single-finger units
    # repeat ABBA as far as they go and the centroids differ by a fraction of a pitch.
    set fingers [expr {int([dict get $pair nf])}]
    if {$fingers % 2 == 0} {
        set unit [dict replace $pair nf [expr {$fingers / 2}]]
        set order {A B B A}
    } else {
        set unit [dict replace $pair nf 1]
        set order {}
        for {set k 0} {$k < 2 * $fingers} {incr k} {
            lappend order [expr {$k % 4 == 0 || $k % 4 == 3 ? "A" : "B"}]
        }
    }
    set pair_items {}
    set count [dict create A 0 B 0]
    foreach side $order {
        set number [dict get $count $side]
        dict incr count $side
        if {$side eq "A"} {
            lappend pair_items {*}[draw::group_items INP_$number $unit inp fn tail]
        } else {
            lappend pair_items {*}[draw::group_items INN_$number $unit inn fp tail]
        }
    }

    # ROWS, BOTTOM TO TOP
    set logic_n_left [concat \
        [draw::group_items SQN3 $logic_n vdd sq2 vss] \
        [draw::group_items SQN2 $logic_n qb sq1 sq2] \
        [draw::group_items SQN1 $logic_n outn q sq1]]
    set logic_n_right [draw::mirrored [concat \
        [draw::group_items SBN3 $logic_n en sb2 vss] \
        [draw::group_items SBN2 $logic_n q sb1 sb2] \
        [draw::group_items SBN1 $logic_n outp qb sb1]]]
    set clock_n [concat \
        [draw::group_items GN2 $logic_n en gn vss] \
        [draw::group_items GN1 $logic_n clk clkb gn] \
        [draw::group_items GN3 $logic_n clkb clkg vss]]

    set latch_left [draw::group_items LNP $latch_n outp outn fn]
    set latch_right [draw::mirrored [draw::group_items LNN $latch_n outn outp fp]]

    set upper_left [concat \
        [draw::group_items RFP $reset clkg fn vdd] \
        [draw::group_items ROP $reset clkg outn vdd] \
        [draw::group_items LPP $latch_p outp outn vdd]]
    set upper_right [draw::mirrored [concat \
        [draw::group_items RFN $reset clkg fp vdd] \
        [draw::group_items RON $reset clkg outp vdd] \
        [draw::group_items LPN $latch_p outn outp vdd]]]

    set logic_p_left [concat \
        [draw::group_items SQP3 $logic_p vdd q vdd] \
        [draw::group_items SQP2 $logic_p qb q vdd] \
        [draw::group_items SQP1 $logic_p outn q vdd]]
    set logic_p_right [draw::mirrored [concat \
        [draw::group_items SBP3 $logic_p en qb vdd] \
        [draw::group_items SBP2 $logic_p q qb vdd] \
        [draw::group_items SBP1 $logic_p outp qb vdd]]]
    set clock_p [concat \
        [draw::group_items GP1 $logic_p clk clkb vdd] \
        [draw::group_items GP2 $logic_p en clkb vdd] \
        [draw::group_items GP3 $logic_p clkb clkg vdd]]

    # Tail tracks on both sides of fn and of fp give the two drains of the pair the
    # same coupling. The taps under the pair and at the well edge keep every
    # n-diffusion within the 15 um latch-up distance of a substrate tap.
    set rows [list \
        [dict create gate_side top items [concat $logic_n_left $clock_n $logic_n_right]] \
        [dict create gate_side bottom items [draw::group_items TAIL $tail clkg tail vss]] \
        [dict create gate_side top items $pair_items tap_below {ptap vss} order_bottom {tail fn tail fp tail}] \
        [dict create gate_side bottom items [concat $latch_left $latch_right]] \
        [dict create gate_side top items [concat $upper_left $upper_right] well nwell tap_below {ptap vss}] \
        [dict create gate_side bottom items [concat $logic_p_left $clock_p $logic_p_right] well nwell]]

    # Columns left to right, mirrored about clkg so that fn, fp, outn and outp see
    # like neighbours.
    set columns {tail q outn fn vdd inp clk clkg clkb inn en fp outp qb vss}
    set ports {inp inn clk en q qb vdd vss}
    set mirror {fn fp fp fn outn outp outp outn inp inn inn inp q qb qb q}

    lassign [draw::build comparator $rows $columns vss vdd $ports $mirror] width height
    puts "comparator: [draw::microns $width] um x [draw::microns $height] um"

    # OUTPUT
    file mkdir build/gds
    writeall force comparator
    gds write build/gds/comparator.gds
} problem]} {
    fail "$problem\n$::errorInfo"
}
quit -noprompt
