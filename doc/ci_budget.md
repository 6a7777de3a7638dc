# CI budget

CI must end within 60 minutes, and the transient benches of the full stage will take most of that. We count their work in clock periods and measure the CPU time per period on a stand-in, so that every issue that adds a transient bench can see what it costs before the stage exists.

## Stand-in

The stand-in is seven extracted comparators clocked at 64 MHz, each driven by a slow sine (about 20 mV around the threshold at 311 to 397 kHz, so that every comparator toggles), with 5 fF on each q. It runs 1088 clock periods at tt on one ngspice thread, with a time step of Ts/100 (156 ps) as the largest step and ngspice's default tolerances.

    signoff extract signoff/modulator.toml comparator
    tclsh benches/budget/run.tcl build/extracted/comparator.spice 1088

run.tcl fills in benches/budget/seven_comparators.sp, runs it, checks that every output toggled and that the log holds exactly one analysis, and prints the figures. Its log parser is lib/tafso/budget.tcl, with tests in tests/budget.test.

| figure | value |
|---|---|
| netlist | build/extracted/comparator.spice of commit a79dfab, 49 devices (47 and the two pair dummies) |
| transistors | 343 |
| periods | 1088 |
| CPU time of the transient (ngspice's analysis time) | 848.5 s |
| CPU time per period | 0.780 s |
| time points per period | 129.2 |
| CPU time per transistor and time point | 17.6 us |

The second measurement is the process's own user time from `time`, 855.6 s for the same run, which is the analysis time plus about 7 s of reading the models. A first run on the schematic comparators (commit 7d396d6, 294 transistors, 128 periods) gave 0.670 s per period and 121 time points per period, or 18.8 us per transistor and time point, so the rate holds across netlists within 7 %.

## What it means for the stage

The plan counts about 18,240 full-stage periods per CI: sndr at three corners (3 x 1088), its two faults (6 x 1088), wake and its fault (6 x 1024) and msa (3 x 768). At 17.6 us per transistor and time point and 129 time points per period, a period costs 2.27 ms per transistor.

| stage size | CPU per period | one sndr run (1088 periods) | all 18,240 periods | on 8 cores | on 2 cores |
|---|---|---|---|---|---|
| 570 transistors (the plan's count) | 1.30 s | 24 min | 6.6 h | 49 min | 3.3 h |
| 800 transistors | 1.82 s | 33 min | 9.2 h | 69 min | 4.6 h |

The figures for the cores assume that the runs share the cores perfectly. The plan's 570 transistors is already optimistic: the seven comparators alone have 329 devices in the schematic and 343 with their dummies, so the stage will land nearer the second row once the OTA, the Gm units, the DAC, the latches and the bias are drawn. A single sndr run is one serial transient of 24 to 33 minutes, so no number of cores brings it under that.

The comparator_offset bench also adds CPU time to every CI. Its 90 runs of about 17.5 s each take 26 CPU minutes (doc/comparator_offset.md, Cost). It uses trtol=1 to keep the latch decisions right, which costs 1.7 times the default. The stand-in uses the default trtol, so a full stage with trtol=1 would cost more than the table shows.

The whole stage therefore does not fit 60 minutes on 8 cores, and it is far from fitting on 2. The levers, in the order we expect them to pay:

- Fewer time points per period. The stand-in takes 129, against the 100 of the plan, because the regeneration edges force extra steps.
- Fewer devices in each comparator. The pair is simulated finger by finger (16 devices and 2 dummies), and the logic has 22 devices, so a comparator with fewer, wider fingers and a leaner SR latch would cut the quantizer's share, which is more than half of the planned count.
- Shorter records where the statistic allows it, and the msa bisection kept at three steps.

## Current CI

Today the only transient in CI is the comparator_offset row. The clean-clone run of commit a79dfab (`bash .ci/run` with an empty HOME, 8 cores) took 234 s in all: 7 s of installing, 17 s of tests and 210 s of sign-off, of which 206 s were the 90 offset runs.

## OTA loop bench

The ota_loop rows add 9 AC runs (tt, ss and ff, each at -40, 27 and 85 C), each of four copies of the extracted OTA and one operating point and two sweeps. No transient runs, so the step rules of the stage do not apply. One run of the extracted cell at tt, 27 C took 8.3 s of wall time and 10.1 s of user time on an idle machine (the run folder of signoff's spec check, rerun by hand with ngspice), of which about 7 s is reading the models. The nine runs therefore cost about 1.5 CPU-minutes.

The fault ota_pair_quartered_loop copies the project, rebuilds both netlists and layouts, extracts and reruns the nine points. In the sign-off run on 8 cores (`signoff run signoff/modulator.toml -j 8`) the faults check took 26 s of wall time. The whole spec check took 236 s there, most of it the 90 comparator_offset runs.

The tests added with the OTA run ngspice too: tests/ota_second.test took 36 s of CPU and tests/ota_runner.test about 30 s. The clean-clone run of commit d6748bb (`bash .ci/run` with an empty HOME, 8 cores) took 401 s in all: 18 s of installing, 97 s of tests and 286 s of sign-off, against 234 s for the comparator alone.

The OTA has 83 transistors and two pair dummies in its extracted netlist, against 50 in the device budget of the plan. It only enters transient runs once the stage exists, where it will add about 35 devices to the stage's count.

## Model benches and the unit transconductor

gm_model and gbw_model are command benches with no transient. Each corner runs one operating point and one AC point of the extracted cell (the unit at 1 kHz, the OTA at 10 MHz) after tafso's prediction. Run again from the run folders of `signoff run signoff/modulator.toml -j 8` with its SIGNOFF_ variables set and without its ngspice start-up file, one gm_model run took 0.8 s and one gbw_model run 1.7 s of CPU, model reading included, so the six runs add about 8 CPU-seconds. A whole sign-off (`signoff run signoff/modulator.toml -j 6`, with other runs on the machine) took 344 s of wall time and 29 CPU-minutes, most of it the 90 comparator_offset runs as before.

The tests added with the unit take about 50 s of CPU: tests/gmid.test about 30 s, most of it three spot checks that load the kit through its library file, tests/model_bench.test about 10 s and tests/gm_unit_runner.test about 8 s. The mismatch runs of the unit (`tclsh benches/design/gm_unit.tcl -samples 30`, 90 runs) are a design study and do not run in CI.

The clean-clone run of commit 4b6bcef (`bash .ci/run` with an empty HOME, 8 cores) took 412 s in all: 11 s of installing, 122 s of tests and 279 s of sign-off, against 401 s with the OTA alone.

The unit's extracted netlist has 36 devices: 26 transistors, 8 resistor segments and 2 capacitors. The device budget of the plan gives integrator2, with all its units and its CMFB, 70 devices, which two units already fill. The number of units and a leaner unit (shared bias devices, longer resistor segments) must be settled with the integrator, and the stage's T measured then.
