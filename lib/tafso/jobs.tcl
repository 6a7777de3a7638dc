namespace eval ::tafso::jobs {
    variable active 0
    variable status {}
    variable logs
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
