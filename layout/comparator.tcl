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
    foreach group {pair tail latch_n latch_p reset buffer_n buffer_p sr_n sr_p} {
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

    # One dummy finger at each end, on its own diffusion one item gap away, so the
    # outer fingers see the same neighbour as the inner ones. Gate and strips go
    # to vss, which LVS drops as a shorted device.
    set dummy [dict replace $pair nf 1]
    set pair_items [concat [draw::dummy_items DL $dummy vss] $pair_items [draw::dummy_items DR $dummy vss]]

    # LATCH N ROW
    # The SR latch halves sit next to the latch and the buffers outside them.
    set latch_n_left [concat \
        [draw::group_items BNN2 $buffer_n vdd bn vss] \
        [draw::group_items BNN1 $buffer_n outn sn bn] \
        [draw::group_items SBN2 $sr_n q qb vss] \
        [draw::group_items SBN1 $sr_n sn qb vss] \
        [draw::group_items LNP $latch_n outp outn fn]]
    set latch_n_right [concat \
        [draw::mirrored [concat \
            [draw::group_items BPN2 $buffer_n en bp vss] \
            [draw::group_items BPN1 $buffer_n outp sp bp] \
            [draw::group_items SQN2 $sr_n qb q vss] \
            [draw::group_items SQN1 $sr_n sp q vss] \
            [draw::group_items LNN $latch_n outn outp fp]]]]

    # UPPER P ROW
    set upper_left [concat \
        [draw::group_items BNP2 $buffer_p vdd sn vdd] \
        [draw::group_items BNP1 $buffer_p outn sn vdd] \
        [draw::group_items SBP2 $sr_p q sb vdd] \
        [draw::group_items SBP1 $sr_p sn qb sb] \
        [draw::group_items RFP $reset clkg fn vdd] \
        [draw::group_items ROP $reset clkg outn vdd] \
        [draw::group_items LPP $latch_p outp outn vdd]]
    set upper_right [concat \
        [draw::mirrored [concat \
            [draw::group_items BPP2 $buffer_p en sp vdd] \
            [draw::group_items BPP1 $buffer_p outp sp vdd] \
            [draw::group_items SQP2 $sr_p qb sq vdd] \
            [draw::group_items SQP1 $sr_p sp q sq] \
            [draw::group_items RFN $reset clkg fp vdd] \
            [draw::group_items RON $reset clkg outp vdd] \
            [draw::group_items LPN $latch_p outn outp vdd]]]]

    # ROWS, BOTTOM TO TOP
    # Tail tracks on both sides of fn and of fp give the two drains of the pair the
    # same coupling. The taps under the pair and at the well edge keep every
    # n-diffusion within the 15 um latch-up distance of a substrate tap. In the two
    # gate channels of the logic, q and qb trade places so that each passes as
    # near outn as outp over the whole cell. The clkg track to the reset gates lies
    # between outn and outp, which then overlap it over the same length at the
    # same spacing.
    set rows [list \
        [dict create gate_side bottom items [draw::group_items TAIL $tail clkg tail vss]] \
        [dict create gate_side top items $pair_items tap_below {ptap vss} order_bottom {tail fn tail fp tail}] \
        [dict create gate_side bottom items [concat $latch_n_left $latch_n_right] axis [llength $latch_n_left] \
            order_bottom {q outn outp qb}] \
        [dict create gate_side top items [concat $upper_left $upper_right] axis [llength $upper_left] \
            well nwell tap_below {ptap vss} order_top {qb outn clkg outp q}]]

    # Columns left to right, mirrored about the axis so that the halves of the
    # latch, the buffers and the SR latch see like neighbours. The empty slots
    # bring each column over its pins, which keeps the segments short. clkg comes
    # in from outside the cell, so its column stands on the axis and reaches the
    # reset gates and the tail gate without favouring one half.
    set columns {tail {} {} vdd {} {} sn {} qb fn outn inp clkg inn outp fp q {} sp {} {} en {} {} vss}
    set ports {inp inn clkg en q qb vdd vss}
    set mirror {fn fp fp fn outn outp outp outn inp inn inn inp q qb qb q sn sp sp sn bn bp bp bn sb sq sq sb clkg clkg}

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
