namespace eval ::tafso::jobs {
    variable active 0
    variable status {}
    variable logs

    # The sign-off corners of the specification, for design runs
    variable corners {
        tt {process tt vdd 1.8  temp 27  rescap res_typical__cap_typical res nom cap nom}
        ss {process ss vdd 1.62 temp 85  rescap res_high__cap_high res high cap high}
        ff {process ff vdd 1.95 temp -40 rescap res_low__cap_low res low cap low}
    }
}

# Runs ngspice on deck.sp in each folder, at most limit at a time, one thread
# each, with the log in run.log. Returns a dict of folder and exit status.
proc ::tafso::jobs::run {folders limit} {
    variable active
    variable status
    if {![string is integer -strict $limit] || $limit < 1} {
        error "bad job limit $limit"
    }
    set active 0
    set status [dict create]
    set queue $folders
    while {[llength $queue] || $active} {
        while {[llength $queue] && $active < $limit} {
            start [lindex $queue 0]
            set queue [lrange $queue 1 end]
        }
        vwait ::tafso::jobs::active
    }
    return $status
}

# ngspice writes into the pipe, not straight into run.log, so that the pipe
# reaches its end only when ngspice exits. With the log redirected in the
# shell the pipe ended at once, and closing it blocked the event loop until
# that run was over, which held every other job behind the longest one.
proc ::tafso::jobs::start {folder} {
    variable active
    variable logs
    if {![file readable [file join $folder deck.sp]]} {
        error "no deck.sp in $folder"
    }
    set command "cd [list [file normalize $folder]] && OMP_NUM_THREADS=1 exec ngspice -b deck.sp 2>&1"
    set channel [open |[list sh -c $command] r]
    set logs($channel) [open [file join $folder run.log] w]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::tafso::jobs::finish $channel $folder]
    incr active
}

proc ::tafso::jobs::finish {channel folder} {
    variable active
    variable status
    variable logs
    puts -nonewline $logs($channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    close $logs($channel)
    unset logs($channel)
    fconfigure $channel -blocking 1
    set code [expr {[catch {close $channel}] ? 1 : 0}]
    dict set status $folder $code
    incr active -1
}

# The run's log, which must exist
proc ::tafso::jobs::log {folder} {
    ::tafso::settings::slurp [file join $folder run.log]
}

# Model includes of a corner as signoff writes them, for design runs. corner
# holds process, res, cap and rescap (for example res_high__cap_high).
proc ::tafso::jobs::header {corner} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    foreach key {process res cap rescap} {
        if {![dict exists $corner $key]} {
            error "corner has no $key"
        }
    }
    set kit [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    set process [dict get $corner process]
    set rescap [dict get $corner rescap]
    set lines {
        ".param MC_MM_SWITCH=0" ".param MC_PR_SWITCH=0" ".param corner_factor=1"
        ".param process_mc_factor=1" ".param mismatch_factor=1"
    }
    foreach file [list continuous/parameters_fet_$process.spice continuous/parameters_res_[dict get $corner res].spice \
            continuous/parameters_cap_[dict get $corner cap].spice continuous/models_global.spice \
            continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice \
            continuous/models_resistors.spice continuous/models_capacitors.spice corners/$process.spice \
            corners/$process/specialized_cells.spice rescap/$rescap.spice rescap/${rescap}__lin.spice] {
        lappend lines ".include [file join $kit $file]"
    }
    return [join $lines \n]
}

# One thread per run, with the options that signoff gives every run
proc ::tafso::jobs::spiceinit {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts -nonewline $handle "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
    close $handle
}

# Options of a design runner as NAME VALUE pairs over their defaults
proc ::tafso::jobs::options {defaults arguments} {
    if {[llength $arguments] % 2} {
        error "options come in pairs"
    }
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $options $name]} {
            error "unknown option $name"
        }
        dict set options $name $value
    }
    return $options
}

# Corner names of a runner's -corner option: one name, or all
proc ::tafso::jobs::chosen {choice} {
    variable corners
    if {$choice eq "all"} {
        return [dict keys $corners]
    }
    if {![dict exists $corners $choice]} {
        error "unknown corner $choice"
    }
    return [list $choice]
}
