# tafso

tafso (Tcl Automated Filter Sizing and Optimisation) sizes continuous-time sigma-delta loops on SKY130, from the loop coefficients down to transistors, and proves each number on signed-off layout. The first product is the fully differential second-order stage that heads a 2-2-1 cascade: fs of 64 MHz, a 2 MHz band and a 1.8 V supply. It has an active-RC front end with a gain-boosted telescopic OTA, a Gm-C second integrator built from unit transconductors, a resonator, a 3-bit flash quantizer, an NRZ current-steering DAC, an excess-loop-delay latch and DAC, and a bias with enable for receivers that sleep between bursts and wake fast.

tafso is plain Tcl 8.6. It writes netlists and ngspice decks, drives ngspice 45 in batch and draws every layout with Magic 8.3 in Tcl. Python with numpy and scipy serves only as an independent checker of tafso's numbers in the tests.

## Commands

| command | what it does |
|---|---|
| `make signoff` | writes the netlists from the sizes, draws the layouts and signs off the stage |
| `make check` | runs the tests, then the same sign-off |

`make pending` prints the open items, `make budget` times the CI stand-in under the stage's simulation settings (CI budget note), `tclsh benches/design/settings_study.tcl` and `tclsh benches/budget/decisions.tcl` rerun the study that chose those settings, `tclsh benches/sndr_post.tcl CODES` measures the SNDR of a code stream (SNDR and behavioural loop note), `tclsh benches/design/bias.tcl wake|temperature|startup|gm|sleep` characterises the bias cell (bias note), `tclsh benches/design/leakage.tcl -cell CELL` tallies a cell's sleep leakage (leakage note), `tclsh benches/design/dac.tcl KIND` and `tclsh benches/design/dac_second.tcl` characterise the DAC's sleep scheme and its matching (DAC note), and `bin/tafso help` lists the tool's own commands: `netlist` writes a cell's netlist from the sizes, `gmid` writes the gm/ID tables (gm/ID tables note), `predict` gives the unit transconductance and the OTA's gain-bandwidth from those tables at each corner, supply and temperature of the model rows (`-corner`, `-vdd` and `-temp` pick one), and `centroid` checks the matched arrays of a cell's layout (centroid check note).

## Sign-off

The project needs the `signoff` command on the PATH. `make signoff` runs `signoff run signoff/modulator.toml`, which checks the lock, runs the kit's DRC and LVS on every drawn cell, extracts it, simulates our benches on the extracted netlists at every corner of the locked specification and holds each figure to its row. Only a last line of SIGNOFF PASS means that the stage is signed off. Until then every item that fails stands in `signoff/pending` with its reason, and the run ends SIGNOFF OPEN.

The specification is `signoff/modulator.limits.toml`, an exact copy of the locked file, and it is never edited here.

## Tools

| tool | use |
|---|---|
| Tcl 8.6 with tcllib | tafso itself, post scripts, tests (tcltest) |
| ngspice 45 | every simulation |
| Magic 8.3 | layout, extraction |
| netgen, KLayout | through `signoff` (LVS, DRC) |
| SKY130 PDK (`PDK_ROOT`, sky130A) | models, device generators, rule decks |
| Python 3 with numpy and scipy | tests/checker only |

## Layout of the repository

| folder | contents |
|---|---|
| bin/, lib/tafso/ | the tool |
| design/ | loop choices, device sizes and bias points |
| cells/ | SPICE netlists of every cell (written by `tafso netlist`) |
| layout/ | Magic Tcl per cell and shared drawing procedures |
| benches/ | ngspice decks, their post scripts and command benches |
| gmid/ | gm/ID and resistor tables with their sweep list (written by `tafso gmid`) |
| signoff/ | configuration, locked limits, pending list |
| tests/ | tcltest suites, cases/, fixtures/, faults/, checker/ |
| doc/ | design notes, design review, budgets |
