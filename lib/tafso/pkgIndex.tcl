package ifneeded tafso 0.1 [list source [file join $dir tafso.tcl]]
package ifneeded tafso::centroid 0.1 [list source [file join $dir centroid.tcl]]
