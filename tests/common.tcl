package require tcltest 2.5
namespace import ::tcltest::*
tcltest::configure -verbose {body error}

set test_root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $test_root lib]
package require tafso

proc case_path {name} {
    return [file join $::test_root tests cases $name]
}
