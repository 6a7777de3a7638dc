set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]

proc fail {message} {
    puts stderr "centroid cases: $message"
    exit 1
}

namespace eval case {
    variable folder build/tests/centroid_cases
    variable margin 80             ;# between neighbouring device extents
    variable bus_pitch 100         ;# met1 buses left of the array
}

# One planted array from rows of letters, the lowest row first: A and B are
# units of the two groups, D a dummy and . an empty place. Every unit has its
# source on vss, its drain on da or db and its gate on g. A dummy has gate and
# strips on vss. Each row carries met2 lines for the nets it needs, joined at
# the left to a met1 bus of each net.
proc case::draw {name rows cell} {
    variable margin
    variable bus_pitch
    load $name
    set geometry [dict get $draw::geometry $cell]
    lassign [dict get $geometry extent] x1 y1 x2 y2
    set step_x [expr {$x2 - $x1 + $margin}]
    set step_y [expr {$y2 - $y1 + $margin}]
    lassign [lindex [dict get $geometry strips] 0] - strip_low strip_high
    set pad [lindex [dict get $geometry pads] 0]
    set pad_y [expr {([lindex $pad 2] + [lindex $pad 4]) / 2}]
    set quarter [expr {($strip_high - $strip_low) / 4}]
    set levels [dict create vss [expr {$strip_low + $quarter}] da [expr {$strip_low + 2 * $quarter}] \
        db [expr {$strip_low + 3 * $quarter}] g $pad_y]
    set drains {A da B db}

    # DEVICES
    set lines [dict create]
    set right $x1
    set count 0
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set y [expr {$row * $step_y}]
        set letters [split [lindex $rows $row] ""]
        for {set column 0} {$column < [llength $letters]} {incr column} {
            set letter [lindex $letters $column]
            if {$letter eq "."} continue
            set x [expr {$column * $step_x}]
            draw::place ${name}_[incr count] $cell $x $y
            set right [expr {max($right, $x + $x2)}]
            lassign [lmap strip [dict get $geometry strips] {expr {$x + [lindex $strip 0]}}] source drain
            set stops [list vss $source]
            if {$letter eq "D"} {
                lassign [draw::dummy_tie $cell top $x $y] - a b c d
                draw::rect metal1 $a $b $c $d
                lappend stops vss $drain
            } else {
                lappend stops [dict get $drains $letter] $drain g [expr {$x + [lindex $pad 0]}]
            }
            foreach {net at} $stops {
                set level [expr {$y + [dict get $levels $net]}]
                draw::via1 $at $level
                dict set lines [list $net $level] 1
            }
        }
    }

    # LINES AND BUSES
    set buses [dict create]
    set index 0
    foreach net {db da vss g} {
        dict set buses $net [expr {$x1 - $margin - $index * $bus_pitch}]
        incr index
    }
    set low Inf
    set high -Inf
    foreach line [dict keys $lines] {
        lassign $line net level
        set bus [dict get $buses $net]
        draw::rect metal2 [expr {$bus - 32}] [expr {$level - 26}] [expr {$right + 32}] [expr {$level + 26}]
        draw::via1 $bus $level
        set low [expr {min($low, $level)}]
        set high [expr {max($high, $level)}]
    }
    dict for {net bus} $buses {
        draw::rect metal1 [expr {$bus - 26}] [expr {$low - 32}] [expr {$bus + 26}] [expr {$high + 32}]
    }
    draw::flush
    dict for {net bus} $buses {
        box values [expr {$bus - 26}] $low [expr {$bus + 26}] $high
        label $net c metal1
    }
}

if {[catch {
    cd $root
    source layout/draw.tcl
    file mkdir $case::folder/mag
    set draw::mag_dir $case::folder/mag
    units internal
    snap internal
    drc off

    load centroid_ok
    set unit [draw::generate nfet_01v8 2 0.5 1 top]

    # VARIANTS
    # The swapped array exchanges the first A and B of its lower unit row, so
    # each moves by one pitch and both groups end a quarter pitch off centre.
    set variants [dict create \
        centroid_ok        {DDDDDD DABBAD DBAABD DDDDDD} \
        centroid_swapped   {DDDDDD DBABAD DBAABD DDDDDD} \
        centroid_no_corner {.DDDDD DABBAD DBAABD DDDDDD} \
        centroid_no_side   {DDDDDD DABBAD DBAABD DD.DDD}]
    dict for {name rows} $variants {
        case::draw $name $rows $unit
        gds write $case::folder/$name.gds
    }

    # The array without poly: gates, poly and poly contacts are erased from a
    # flat copy, so its GDS holds diffusion and metal only.
    load centroid_ok
    flatten centroid_no_poly
    load centroid_no_poly
    box values -100000 -100000 100000 100000
    foreach layer {nmos polycont poly} {
        erase $layer
    }
    gds write $case::folder/centroid_no_poly.gds
} problem]} {
    fail "$problem\n$::errorInfo"
}
quit -noprompt
