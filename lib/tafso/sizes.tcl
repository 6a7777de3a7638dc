namespace eval ::tafso::sizes {}

# Run a data file of the project in a safe interpreter, after the lines in
# setup, and return the variables named in names as a dict.
proc ::tafso::sizes::data_file {path kind setup names} {
    if {![file readable $path]} {
        error "$kind file not found: $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set interp [interp create -safe]
    try {
        $interp eval $setup
        $interp eval $text
        set data [dict create]
        foreach name $names {
            if {![$interp eval [list info exists $name]]} {
                error "$path sets no $name"
            }
            dict set data $name [$interp eval [list set $name]]
        }
    } finally {
        interp delete $interp
    }
    return $data
}

# Read design/sizes.tcl into a dict: cell -> device group -> {model w l nf}
proc ::tafso::sizes::load {{path ""}} {
    if {$path eq ""} {
        set path [file join $::tafso::root design sizes.tcl]
    }
    dict get [data_file $path sizes {set sizes [dict create]} sizes] sizes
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
