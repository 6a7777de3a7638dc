# Writes noise_flat.txt: 1 pA per root hertz (1e-6 uA) at 20 points a decade
# from 1 kHz to 100 MHz, as ngspice's wrdata writes a noise spectrum.
set handle [open [file join [file dirname [info script]] noise_flat.txt] w]
for {set index 0} {$index <= 100} {incr index} {
    puts $handle [format "%.10e %.10e" [expr {1e3 * 10 ** ($index / 20.0)}] 1e-6]
}
close $handle
