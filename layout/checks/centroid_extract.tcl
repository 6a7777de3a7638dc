proc fail {message} {
    puts stderr "centroid extract: $message"
    exit 1
}

if {[catch {
    foreach name {CENTROID_GDS CENTROID_CELL CENTROID_FOLDER} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set gds [file normalize $::env(CENTROID_GDS)]
    set cell $::env(CENTROID_CELL)
    set flat ${cell}_flat

    # READ AND FLATTEN
    gds read $gds
    set cells [cellname list allcells]
    if {$cell ni $cells} {
        error "no cell $cell in $gds"
    }
    if {$flat in $cells} {
        error "$gds already holds a cell $flat"
    }
    load $cell -silent
    flatten $flat
    load $flat -silent

    # EXTRACT
    # Only devices and connectivity are needed, so parasitics are left out.
    cd $::env(CENTROID_FOLDER)
    extract no all
    extract do local
    extract all

    # GATE BOXES
    # The .ext places a device by one unit at the lower-left corner of its
    # gate, which tells neither its extent nor its orientation. The gate
    # region found at that corner gives both. The types are the transistors,
    # varactors and MIM capacitors of the kit's tech file.
    units internal
    snap internal
    set handle [open $flat.ext r]
    set text [read $handle]
    close $handle
    set handle [open $flat.gates w]
    foreach {- x y} [regexp -all -inline -line {^device \S+ \S+ (-?\d+) (-?\d+) } $text] {
        box values $x $y [expr {$x + 1}] [expr {$y + 1}]
        select clear
        select area
        set types [lsearch -all -inline -regexp [lindex [what -list] 0] {^(.*mos.*|.*fet.*|.*var.*|mimcap2?|npd|npass|ppu)$}]
        if {[llength $types] != 1} continue
        select clear
        select region [lindex $types 0]
        puts $handle "$x $y [select bbox]"
    }
    close $handle
} problem]} {
    fail $problem
}
quit -noprompt
