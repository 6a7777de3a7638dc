source [file join [file dirname [info script]] common.tcl]

# COMMITTED NETLIST
test netlist-committed {cells/comparator.spice is what the writer gives for design/sizes.tcl} -body {
    set handle [open [file join $test_root cells comparator.spice] r]
    set committed [read $handle]
    close $handle
    expr {$committed eq [::tafso::netlist::write comparator]}
} -result 1

test netlist-committed-ota {cells/ota.spice is what the writer gives for design/sizes.tcl} -body {
    set handle [open [file join $test_root cells ota.spice] r]
    set committed [read $handle]
    close $handle
    expr {$committed eq [::tafso::netlist::write ota]}
} -result 1

test netlist-committed-gm-unit {cells/gm_unit.spice is what the writer gives for design/sizes.tcl} -body {
    set handle [open [file join $test_root cells gm_unit.spice] r]
    set committed [read $handle]
    close $handle
    expr {$committed eq [::tafso::netlist::write gm_unit]}
} -result 1

test netlist-gm-unit-ports {the unit's ports are in the order the layout labels them} -body {
    regexp -line -inline {^\.subckt gm_unit .*$} [::tafso::netlist::write gm_unit]
} -result {{.subckt gm_unit inp inn outp outn ib it vdd vss}}

test netlist-committed-bias {cells/bias.spice is what the writer gives for design/sizes.tcl} -body {
    set handle [open [file join $test_root cells bias.spice] r]
    set committed [read $handle]
    close $handle
    expr {$committed eq [::tafso::netlist::write bias]}
} -result 1

test netlist-bias-ports {the bias's ports are in the order the layout labels them} -body {
    regexp -line -inline {^\.subckt bias .*$} [::tafso::netlist::write bias]
} -result {{.subckt bias en ready dac dac_p ladder ota_ibn ota_ibp gm_ib gm_it vdd vss}}

test netlist-committed-dac {cells/dac.spice is what the writer gives for design/sizes.tcl} -body {
    set handle [open [file join $test_root cells dac.spice] r]
    set committed [read $handle]
    close $handle
    expr {$committed eq [::tafso::netlist::write dac]}
} -result 1

test netlist-dac-ports {the DAC's ports are in the order the layout labels them} -body {
    regexp -line -inline {^\.subckt dac .*$} [::tafso::netlist::write dac]
} -result {{.subckt dac en ready ref_n ref_p d0 d1 d2 d3 d4 d5 d6 db0 db1 db2 db3 db4 db5 db6 i1p i1n i2p i2n vdd vss}}

test netlist-dac-sources {an n source is four devices in series from its drain to vss, a p source two} -body {
    set dac [::tafso::netlist::write dac]
    list [regexp -all -inline -line {^XNU3[A-D]_0 \S+ \S+ \S+} $dac] [regexp -all -inline -line {^XPU3[A-B]_0 \S+ \S+ \S+} $dac]
} -result {{{XNU3A_0 na3 gn nu3_m1} {XNU3B_0 nu3_m1 gn nu3_m2} {XNU3C_0 nu3_m2 gn nu3_m3} {XNU3D_0 nu3_m3 gn vss}} {{XPU3A_0 pa3 gp pu3_m1} {XPU3B_0 pu3_m1 gp vdd}}}

test netlist-bias-replica {the replica's shift resistors, sinks and core are the unit's own sizes} -body {
    set unit [::tafso::netlist::write gm_unit]
    set bias [::tafso::netlist::write bias]
    set same {}
    foreach name {RSP_0 SSP_0 CP_0} {
        regexp -line "^X$name \\S+ \\S+ \\S+ (.*)$" $unit -> in_unit
        regexp -line "^X$name \\S+ \\S+ \\S+ (.*)$" $bias -> in_bias
        lappend same [expr {$in_unit eq $in_bias}]
    }
    set same
} -result {1 1 1}

test netlist-bias-dac-copy {ODP is ODAC's device on the filtered line, with dac_p as its drain} -body {
    set bias [::tafso::netlist::write bias]
    regexp -line {^XODAC_0 dac (.*)$} $bias -> dac
    regexp -line {^XODP_0 dac_p (.*)$} $bias -> dac_p
    list [expr {$dac eq $dac_p}] [lindex $dac_p 0]
} -result {1 vpb}

test netlist-pnp {one pnp line per device with collector and base on vss, and another model fails} -body {
    list [::tafso::netlist::pnp Q8 q8e 2 {model pnp_05v5_W0p68L0p68 w 0.68 l 0.68 nf 1}] \
        [catch {::tafso::netlist::pnp Q1 ea 1 {model nfet_01v8 w 1 l 1 nf 1}} message] $message
} -result [list "XQ8_0 vss vss q8e sky130_fd_pr__pnp_05v5_W0p68L0p68\nXQ8_1 vss vss q8e sky130_fd_pr__pnp_05v5_W0p68L0p68" 1 {Q1: nfet_01v8 is not a pnp}]

test netlist-bias-devices {the bias has nine pnps and 94 devices in all} -body {
    set bias [::tafso::netlist::write bias]
    list [llength [regexp -all -inline -line {^XQ\S+ vss vss} $bias]] [llength [regexp -all -inline -line {^X} $bias]]
} -result {9 94}

test netlist-resistor {a res_high_po line takes the length only, and another model fails} -body {
    list [::tafso::netlist::resistor RT vdd vcp vss {model res_high_po_0p35 w 0.35 l 40 nf 1}] \
        [catch {::tafso::netlist::resistor RT vdd vcp vss {model nfet_01v8 w 1 l 1 nf 1}} message] $message
} -result {{XRT vdd vcp vss sky130_fd_pr__res_high_po_0p35 l=40} 1 {RT: nfet_01v8 is not a res_high_po}}

test netlist-resistor-segments {a resistor of nf 4 is four equal segments in series, and a broken count fails} -body {
    list [::tafso::netlist::resistor RSP inp gp vss {model res_high_po_0p35 w 0.35 l 80 nf 4}] \
        [catch {::tafso::netlist::resistor RSP inp gp vss {model res_high_po_0p35 w 0.35 l 80 nf 2.5}} message] $message
} -result {{XRSP_0 inp RSP_1 vss sky130_fd_pr__res_high_po_0p35 l=20
XRSP_1 RSP_1 RSP_2 vss sky130_fd_pr__res_high_po_0p35 l=20
XRSP_2 RSP_2 RSP_3 vss sky130_fd_pr__res_high_po_0p35 l=20
XRSP_3 RSP_3 gp vss sky130_fd_pr__res_high_po_0p35 l=20} 1 {RSP: a resistor has a whole number of segments, not 2.5}}

test netlist-capacitor {a MIM line names the top plate first, and fingers fail} -body {
    list [::tafso::netlist::capacitor CCP outp vss {model cap_mim_m3_1 w 16 l 16 nf 1}] \
        [catch {::tafso::netlist::capacitor CCP outp vss {model cap_mim_m3_1 w 16 l 16 nf 2}} message] $message
} -result {{XCCP outp vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16} 1 {CCP: a capacitor has one plate pair, not 2}}

test netlist-fingers {one instance per finger} -body {
    set sizes [dict create comparator [dict create \
        pair {model nfet_01v8 w 2 l 0.5 nf 3} tail {model nfet_01v8 w 1 l 0.15 nf 1} \
        latch_n {model nfet_01v8 w 1 l 0.15 nf 1} latch_p {model pfet_01v8_hvt w 1 l 0.15 nf 1} \
        reset {model pfet_01v8_hvt w 1 l 0.15 nf 1} buffer_n {model nfet_01v8 w 1 l 0.15 nf 1} \
        buffer_p {model pfet_01v8_hvt w 1 l 0.15 nf 1} sr_n {model nfet_01v8 w 1 l 0.15 nf 1} \
        sr_p {model pfet_01v8_hvt w 1 l 0.15 nf 1}]]
    regexp -all -line {^XINP_\d fn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58$} [::tafso::netlist::comparator $sizes]
} -result 3

# BAD SIZES
test netlist-missing-group {a group without a size fails} -body {
    ::tafso::netlist::comparator [dict create comparator [dict create pair {model nfet_01v8 w 2 l 0.5 nf 3}]]
} -returnCodes error -match glob -result {no size for comparator *}

test netlist-bad-width {a width that is not a positive number fails} -body {
    ::tafso::sizes::device [dict create c [dict create g {model nfet_01v8 w abc l 0.5 nf 1}]] c g
} -returnCodes error -result {size of c g has a bad w: abc}

test netlist-missing-file {a missing sizes file fails} -body {
    ::tafso::sizes::load [file join $test_root tests cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes file not found: *}

test netlist-unknown-cell {an unknown cell fails} -body {
    ::tafso::netlist::write nocell
} -returnCodes error -result {no netlist writer for cell 'nocell'}

test netlist-helper-not-cell {a helper of the writer is not taken for a cell} -body {
    ::tafso::netlist::write kit_models
} -returnCodes error -result {no netlist writer for cell 'kit_models'}

# KIT MODELS
proc save_pdk_root {} {
    set ::saved_pdk_root [array get ::env PDK_ROOT]
}

proc restore_pdk_root {} {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $::saved_pdk_root
}

set no_kit [file join $test_root build tests nokit_pdk]

test netlist-nokit-model {a model that the kit lacks fails, naming the cell, group and model} -body {
    ::tafso::netlist::write comparator [case_path sizes_nokit.tcl]
} -returnCodes error -result {size of comparator pair: sky130A has no model nokit_nfet}

test netlist-kit-model {the kit's transistor, pnp, resistor and capacitor models pass, in any cell of the same sizes file} -body {
    list [::tafso::netlist::check_models [dict create c [dict create \
            n {model nfet_01v8 w 1 l 0.15 nf 1} p {model pfet_01v8_hvt w 1 l 0.15 nf 1} \
            r {model res_high_po_0p35 w 0.35 l 40 nf 1} k {model cap_mim_m3_1 w 16 l 16 nf 1} \
            q {model pnp_05v5_W0p68L0p68 w 0.68 l 0.68 nf 1}]] c] \
        [::tafso::netlist::check_models [::tafso::sizes::load [case_path sizes_nokit.tcl]] ota]
} -result {{} {}}

test netlist-pdk-unset {the writer fails without PDK_ROOT} -setup save_pdk_root -body {
    unset -nocomplain ::env(PDK_ROOT)
    ::tafso::netlist::write ota
} -cleanup restore_pdk_root -returnCodes error -result {PDK_ROOT is not set, so the models of sky130A cannot be checked}

test netlist-pdk-empty {the writer fails with an empty PDK_ROOT} -setup save_pdk_root -body {
    set ::env(PDK_ROOT) ""
    ::tafso::netlist::write ota
} -cleanup restore_pdk_root -returnCodes error -result {PDK_ROOT is not set, so the models of sky130A cannot be checked}

test netlist-pdk-no-kit {the writer fails on a PDK_ROOT without the kit, after the kit was read once} -setup {
    save_pdk_root
    file mkdir $no_kit
} -body {
    ::tafso::netlist::write ota
    set ::env(PDK_ROOT) $no_kit
    ::tafso::netlist::write ota
} -cleanup {
    restore_pdk_root
    file delete -force $no_kit
} -returnCodes error -match glob -result {sky130A model file not readable: */nokit_pdk/sky130A/libs.tech/combined/continuous/models_fet.spice}

test netlist-kit-no-subckt {a kit file without a sky130_fd_pr subcircuit fails} -setup save_pdk_root -body {
    set ::env(PDK_ROOT) [case_path nokit_pdk]
    ::tafso::netlist::write ota
} -cleanup restore_pdk_root -returnCodes error -match glob -result {no sky130_fd_pr subcircuit in */continuous/models_fet.spice}

cleanupTests
