namespace eval ::tafso::sizes {}

# Read design/sizes.tcl into a dict: cell -> device group -> {model w l nf}
proc ::tafso::sizes::load {{path ""}} {
    if {$path eq ""} {
        set path [file join $::tafso::root design sizes.tcl]
    }
    if {![file readable $path]} {
        error "sizes file not found: $path"
    }
    set interp [interp create -safe]
    try {
        $interp eval {set sizes [dict create]}
        $interp eval [list set sizes_file $path]
        set handle [open $path r]
        set text [read $handle]
        close $handle
        $interp eval $text
        set sizes [$interp eval {set sizes}]
    } finally {
        interp delete $interp
    }
    return $sizes
}

proc ::tafso::sizes::device {sizes cell group} {
    if {![dict exists $sizes $cell $group]} {
        error "no size for $cell $group"
    }
    set device [dict get $sizes $cell $group]
    foreach key {model w l nf} {
        if {![dict exists $device $key]} {
            error "size of $cell $group has no $key"
        }
    }
    foreach key {w l nf} {
        set value [dict get $device $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "size of $cell $group has a bad $key: $value"
        }
    }
    return $device
}
