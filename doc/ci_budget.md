# CI budget

CI must end within 60 minutes, and the transient benches of the full stage will take most of that. We count their work in T, one 1088-period run of the extracted stage on one ngspice thread, and we measure the CPU time per period on a stand-in, so that every issue that adds a transient bench can see what it costs before the stage exists.

## Budget of the stage

The plan (architecture, CI budget) counts the stage's transient work as follows.

| bench | points | periods each | T |
|---|---|---|---|
| sndr | tt, ss, ff | 1088 | 3.0 |
| SNDR faults (quartered OTA pair, halved DAC unit) | one corner each | 1088 | 2.0 |
| wake | tt, ss, ff, +0.5 and -0.5 FS in one deck | 2 x (64 asleep + 256 awake) | 1.5 |
| wake fault (bias capacitance times ten) | one corner | 2 x (64 + 256) | 0.5 |
| msa | tt, ss, ff | at most 512 | 1.4 |
| powerdown | each corner at -40, 27 and 85 C | 192 asleep | 0.4 |
| total | | | 8.8 |

The fixed work is about 47 CPU-minutes: the comparator_offset and dac_mismatch rows (90 runs each), powerdown and ota_loop (9 runs each), gm_model and gbw_model, DRC, LVS and extraction of every cell, the tests, and for each fault a copy of the project, its rebuild, a new extraction and the model reading of its runs. Of that, we have measured:

| part | CPU | run |
|---|---|---|
| comparator_offset, 90 runs | 2.2 min, 1.2 to 1.6 s a run (26 min and 9.5 to 18.5 s a run with the ramp bench and the previous comparator) | comparator offset note, Cost |
| ota_loop, 9 AC runs | 1.5 min | OTA loop bench, below |
| gm_model and gbw_model, 54 runs | 58 s | model benches, below |
| one fault's copy, rebuild of every cell and extraction of the comparator | 11 s (copy 0.04 s, `make cells layout` 7.3 s, `signoff extract` of the comparator 3.2 s) | a copy of the working tree (git ls-files), `patch -p1 < tests/faults/ota_pair_quartered.patch`, each step under /usr/bin/time, 2026-12-21 |
| extraction of the OTA and the unit in the same copy | 11.8 s | the same |

So a fault's rebuild with all three cells re-extracted costs about 23 CPU-seconds, small against the 7 s of model reading in each of its runs.

With about 110 CPU-minutes in an hour on 2 cores, the stage fits when 47 + 8.8 T is at most 110, so T must be at most 7.2 CPU-minutes (0.40 s a period). The bisection bench of the offset row saves about 24 of those 47 CPU-minutes, so the fixed work measured so far would allow T up to about 9.9 CPU-minutes. We keep the bar at 7.2 until dac_mismatch and powerdown, the largest fixed items not yet built, are measured. On 8 cores the CPU is not the limit (47 + 8.8 T within 480 CPU-minutes holds up to T = 49). There the longest chain is the tests (about 2 minutes), one sndr run of T, a fault's rebuild and its run of T, so 60 minutes hold for T up to about 28 CPU-minutes, and the plan's 30-minute target for T up to about 13.

| cell | devices in the budget | extracted today |
|---|---|---|
| quantizer (7 comparators of at most 31, one clock gate, ladder) | 230 | comparator 31 (29 and two pair dummies), 217 for seven, 223 with the stand-in's shared clock gate of 6 |
| eld_latch | 60 | not drawn |
| dac (DAC1 and DAC2) | 90 | not drawn |
| ota with boosters and CMFB | 50 | 85 (83 and two pair dummies) |
| integrator2 (gm units, CMFB) | 70 | 36 for one unit |
| bias with replica loop and ready detector | 30 | 93 (63 transistors, 9 pnps, 19 resistor segments, 2 capacitors) |
| top (clock gating, outputs) | 20 | not drawn |
| total | 550 | |

The lean comparator leaves 7 devices of the quantizer's 230 for the ladder once a gate of 6 devices is counted, so the ladder must be drawn in few segments or the gate made smaller.

## Simulation settings

Every transient bench of the stage includes benches/stage_settings.inc. It sets the solver and tolerances with `.options sparse bypass=1 trtol=7` and leaves the step uncapped (`stage_steps` 0), so a deck gives TMAX equal to its stop time. Runners outside the sign-off read the same file through `::tafso::settings::stage`. The settings are not in the `[spice]` options of the sign-off configuration, because those reach every deck, and KLU with bypass=1 breaks the AC benches (below).

We chose the cheapest setting that passed three proofs, run for every combination of step cap (Ts/100, Ts/20, none), trtol (7, the default, and 1), solver (Sparse, KLU) and bypass (0, the default, and 1).

### Open-loop integrators

The behavioural loop filter (SNDR and behavioural loop note) is driven open-loop in ngspice by the code stream of the exact numpy loop, a bin-7 tone at -3 dBFS over 1088 periods, and its sampled quantizer input is compared with numpy's at every sample. A setting passes when the rms difference is within 1 % of an LSB. Run: `tclsh benches/design/settings_study.tcl`, build/design/settings_study/summary.txt.

| step cap | rms against numpy | worst | time points a period | iterations a period |
|---|---|---|---|---|
| 10 ps, trtol=1 (reference) | 0.000 % | 0.000 % | 1590 | 3180 |
| Ts/100 | 0.001 % | 0.002 % | 133.8 | 267.6 |
| Ts/20 | 0.019 % | 0.038 % | 59.6 | 119.1 |
| none | 0.198 % | 0.511 % | 47.3 | 94.7 |

The filter holds only ideal elements, so trtol, KLU and bypass left every figure of a cap unchanged. Every setting also passes against the reference run, within the same figures, so the open filter accumulates no error that numpy would not show. With a step cap the closed behavioural loop in ngspice decided all 1088 codes as the exact loop did (67.521 dB). Without a cap it decided some codes otherwise and read 68.568 dB. That is a new noise realisation and proves nothing either way, as the review of the CI-budget change (finding 2) says of closed-loop SNDR.

### Operating point

Every run started from the DC operating point (no uic), and ::tafso::settings::op_check failed any log without an initial transient solution or with ngspice's fallback to a transient operating point, a singular matrix or failed stepping. All 50 runs of the behavioural decks and all 25 stand-in runs converged. A converged operating point can still be wrong, so the study also solves the operating point of the extracted OTA (in its unity-gain network), unit transconductor and comparator together under each solver and bypass, and compares every node with Sparse without bypass.

| solver and bypass | worst node difference |
|---|---|
| Sparse, bypass=1 | 0.5 uV |
| KLU, bypass=0 | 1.7 uV |
| KLU, bypass=1 | 1.7 V (comparator node fn) |

KLU with bypass=1 converges to a wrong operating point. Run as the sign-off's `[spice]` options (`klu bypass=1 trtol=7`, `signoff run signoff/modulator.toml -j 3`), it also moved the OTA's bias node ibp by 1.24 V, the ota_loop bench read the integrator network's loop gain at -11.5 dB at 1 MHz and failed at all nine points, and gbw_model read an error of 9424 % at ss. Either option alone gave the right figures. tests/settings_op.test repeats the operating-point comparison on freshly extracted cells.

### Stand-in decisions

The stand-in (seven extracted comparators of commit eb738c5, slow sines across their thresholds) ran 128 periods at tt under each setting and under the reference, capped at 10 ps with trtol=1, Sparse and no bypass. A decision is the side of the StrongARM latch (sn or sp) that is high at the falling clock edge, and its delay runs from the rising clock edge to that side's rise through vdd/2. A setting passes when all 7 x 128 decisions agree with the reference. The delay error is given at the 21 decisions nearest the trip (three per comparator, inputs of 33 to 1500 uV). Run: `tclsh benches/budget/decisions.tcl`, build/budget/decisions/summary.txt. CPU times were taken with five runs sharing the machine and compare only with each other.

| setting | decisions differing | near-trip delay error, worst and rms | time points | iterations | CPU a period |
|---|---|---|---|---|---|
| reference | | | 1574 | 4208 | 13.31 s |
| Ts/100, trtol 7, Sparse | 0 | -67 ps, 32 ps | 129.3 | 439.9 | 1.296 s |
| Ts/100, trtol 7, Sparse, bypass | 0 | -58 ps, 33 ps | 129.3 | 440.6 | 1.195 s |
| Ts/100, trtol 7, KLU | 0 | -67 ps, 32 ps | 129.3 | 440.3 | 1.067 s |
| Ts/100, trtol 1, Sparse | 0 | -11 ps, 7 ps | 175.4 | 570.3 | 1.619 s |
| Ts/20, trtol 7, Sparse | 0 | -88 ps, 42 ps | 64.8 | 255.9 | 0.859 s |
| Ts/20, trtol 7, Sparse, bypass | 0 | -98 ps, 43 ps | 64.8 | 256.9 | 0.788 s |
| Ts/20, trtol 7, KLU | 2 | -88 ps, 43 ps | 64.9 | 256.2 | 0.698 s |
| Ts/20, trtol 1, Sparse | 0 | -10 ps, 7 ps | 114.4 | 398.3 | 1.471 s |
| none, trtol 7, Sparse | 0 | -88 ps, 45 ps | 57.7 | 237.3 | 0.791 s |
| none, trtol 7, Sparse, bypass (chosen) | 0 | -108 ps, 49 ps | 57.6 | 237.8 | 0.719 s |
| none, trtol 7, KLU | 1 | -168 ps, 60 ps | 57.7 | 237.3 | 0.672 s |
| none, trtol 1, Sparse | 0 | -10 ps, 7 ps | 108.8 | 394.0 | 1.442 s |

Every Sparse setting made all 896 decisions. Seven of the eight KLU settings at Ts/20 or without a cap missed one or two, always in period 0 of x0 or x6. KLU's DC solution put those two SR latches at their metastable point (q = qb = 0.81 V), which op_check accepts. From period 1 on every setting agreed. trtol=1 keeps the delay within about 11 ps of the reference near the trip, and the default lets it run 57 to 108 ps short, but the stage latches every code half a period after sampling, so only a flipped decision would matter there.

### Choice

The plan's default (a Ts/20 cap with KLU and bypass on) fails the operating-point proof. No step cap, trtol 7, Sparse and bypass=1 is the cheapest setting that passes all three proofs: 57.6 time points, 237.8 iterations and 0.72 s a period on the stand-in in the grid, against 129.3, 439.9 and 1.30 s for the settings used so far. Failing settings:

- KLU with bypass=1, at every cap and trtol: wrong operating point (1.7 V).
- KLU without bypass at Ts/20 or no cap: one or two decisions of period 0 differ, from a metastable latch at the operating point.

Without a cap the integrators have the least margin: 0.198 % of an LSB rms and 0.511 % worst against the 1 % bar, where Ts/20 gives 0.019 % for 8 % more iterations. The replay of a recorded code stream into the extracted stage (stage issue) holds the CI settings to 1 % of an LSB and 0.2 % of a unit's DAC1 charge against the reference. If it fails there, Ts/20 with Sparse and bypass=1 is the next cheapest setting that passed here, and benches/stage_settings.inc takes `stage_steps=20`.

## Stand-in

The stand-in is seven extracted comparators clocked at 64 MHz, each driven by a slow sine (about 20 mV around the threshold at 311 to 397 kHz, so that every comparator toggles), with 5 fF on each q. With the lean comparator it also holds the shared clock gate that the quantizer will have (clkg = clk AND en, a NAND2 and an inverter of 6 kit transistors written into the deck), because the comparators no longer carry their own. `make budget` runs it for 1088 periods at tt on one ngspice thread under the stage settings (benches/budget/run.tcl, parser in lib/tafso/budget.tcl, tests in tests/budget.test).

The lean comparator was timed under the settings used before the study (Ts/100, trtol 7, Sparse), under benches/stage_settings.inc as it stands (no cap, trtol 7, Sparse, bypass=1), and under the setting that the review of the device-budget change chose for the stage (the same without bypass). The previous comparator was run again under the last one on the same day, so that the two cells compare at one load.

| figure | lean, Ts/100 | lean, stage settings with bypass | lean, without bypass | previous, without bypass |
|---|---|---|---|---|
| netlist | lean comparator of commit c368a6f, 31 devices | the same | the same | comparator of commit bd89368, 49 devices |
| transistors | 223 | 223 | 223 | 343 |
| time points a period | 128.0 | 54.9 | 54.9 | 57.8 |
| iterations a period | 440.7 | 223.6 | 222.7 | 235.6 |
| CPU a period | 0.384 s | 0.177 s | 0.193 s | 0.318 s |
| CPU per transistor and iteration | 3.9 us | 3.5 us | 3.9 us | 3.9 us |

Each run is `tclsh benches/budget/run.tcl NETLIST 1088 SETTING` (settings cap100_trtol7_sparse_bypass0, nocap_trtol7_sparse_bypass1 and nocap_trtol7_sparse_bypass0), each from a scratch copy of the project so that the runs could share the machine, on 2026-12-21 with four to seven other ngspice runs beside them. The previous cell's run used the deck of commit bd89368, without the shared gate.

At the same setting the lean comparator takes 39 % off the CPU of a period, from fewer transistors and 5 % fewer iterations. The earlier measurements of the previous cell (commit eb738c5) gave 1.027 s a period at Ts/100 and 0.563 s under the stage settings, or 6.8 and 7.0 us per transistor and iteration, on a more heavily loaded machine. The rate per transistor and iteration moves with load by nearly a factor of two, which is why the budget is kept in iterations and device counts.

### Decisions of the lean comparator

The decision study of the settings (Simulation settings, Stand-in decisions) was repeated with the lean comparator and the shared gate: 128 periods at tt under every setting of the grid and under the reference (10 ps cap, trtol=1, Sparse, no bypass), with `tclsh benches/budget/decisions.tcl -netlist NETLIST -jobs 5` on 2026-12-21. The delays run from the ungated clock and so include the gate.

| setting | decisions differing | near-trip delay error, worst and rms | time points | iterations | CPU a period |
|---|---|---|---|---|---|
| reference | | | 1574 | 3945 | 3.382 s |
| Ts/100, trtol 7, Sparse | 0 | -145 ps, 76 ps | 127.9 | 440.3 | 0.449 s |
| Ts/100, trtol 1, Sparse | 0 | -32 ps, 14 ps | 171.9 | 569.8 | 0.438 s |
| Ts/20, trtol 7, Sparse | 0 | -140 ps, 75 ps | 62.4 | 244.9 | 0.162 s |
| none, trtol 7, Sparse | 0 | -140 ps, 77 ps | 54.9 | 224.9 | 0.165 s |
| none, trtol 7, Sparse, bypass | 0 | -140 ps, 77 ps | 55.0 | 225.9 | 0.157 s |
| none, trtol 7, KLU | 0 | -140 ps, 77 ps | 54.9 | 224.9 | 0.155 s |
| none, trtol 1, Sparse | 0 | -34 ps, 14 ps | 93.4 | 340.6 | 0.286 s |

All 24 settings made all 896 decisions of the reference, KLU included, and every operating point converged. The rows left out differ from those shown by at most 8 ps in the delay errors. The worst near-trip error is always at x5 in period 13 (input 635 uV, 1022 ps in the reference). With trtol 7 the delays near the trip run 137 to 148 ps short, against 58 to 168 ps with the previous comparator, and trtol 1 keeps them within 36 ps. The stage latches every code half a period after sampling, so only a flipped decision would matter there. The reference took 433 CPU-seconds, against 1704 with the previous comparator.

The study's first run with the lean comparator stalled: the shared job pool ran the 24 short runs one at a time behind the reference, because closing the pipe of a run blocked the event loop until that run ended. lib/tafso/jobs.tcl now reads ngspice's output through the pipe, and tests/jobs.test holds that short runs finish before a long one. The CPU figures of the earlier study are not affected, only its wall time.

## What it means for the stage

Without bypass the lean stand-in takes 222.7 iterations a period. A stage of 550 devices at that iteration count costs 8.7 CPU-minutes a 1088-period run at the 3.9 us per device and iteration measured here, and 15.5 at the 7 us of the more loaded runs before, against the 2-core bar of 7.2 and the 8-core bound of about 28. The stage's integrators and DACs will add steps at every DAC edge that the comparators alone do not have. The first full-stage run measures T, and until then the pending row tafso:ci_budget stays.

## Current CI

Today the only transient in CI is the comparator_offset row. The clean-clone run of commit a79dfab (`bash .ci/run` with an empty HOME, 8 cores) took 234 s in all: 7 s of installing, 17 s of tests and 210 s of sign-off, of which 206 s were the 90 offset runs.

With the lean comparator and the bisection bench, the clean-clone run of commit 0fa9850 (`bash .ci/run` with an empty HOME, 8 cores, 2026-12-21) took 169 s in all: 7 s of installing, 119 s of tests and 43 s of sign-off, of which the spec check took 25 s. The clean-clone run of commit bd89368, before this change, took 410 s in all. The 90 offset runs now cost about 2.2 CPU-minutes. The tests added with the lean comparator run two ngspice decks (the kickback check of tests/design_runner.test, about 12 CPU-seconds) and a stand-in for ngspice in tests/jobs.test (about 4 s of wall time).

## OTA loop bench

The ota_loop rows add 9 AC runs (tt, ss and ff, each at -40, 27 and 85 C), each of four copies of the extracted OTA and one operating point and two sweeps. No transient runs, so the step rules of the stage do not apply. One run of the extracted cell at tt, 27 C took 8.3 s of wall time and 10.1 s of user time on an idle machine (the run folder of signoff's spec check, rerun by hand with ngspice), of which about 7 s is reading the models. The nine runs therefore cost about 1.5 CPU-minutes.

The fault ota_pair_quartered_loop copies the project, rebuilds both netlists and layouts, extracts and reruns the nine points. In the sign-off run on 8 cores (`signoff run signoff/modulator.toml -j 8`) the faults check took 26 s of wall time. The whole spec check took 236 s there, most of it the 90 comparator_offset runs.

The tests added with the OTA run ngspice too: tests/ota_second.test took 36 s of CPU and tests/ota_runner.test about 30 s. The clean-clone run of commit d6748bb (`bash .ci/run` with an empty HOME, 8 cores) took 401 s in all: 18 s of installing, 97 s of tests and 286 s of sign-off, against 234 s for the comparator alone.

The OTA has 83 transistors and two pair dummies in its extracted netlist, against 50 in the device budget of the plan. It only enters transient runs once the stage exists, where it will add about 35 devices to the stage's count.

## Model benches and the unit transconductor

gm_model and gbw_model are command benches with no transient. Each runs at every crossing of 1.62, 1.8 and 1.95 V with -40, 27 and 85 C at each corner, 27 points a row, and each point runs tafso's prediction, one operating point and one AC point of the extracted cell (the unit at 1 kHz, the OTA at 10 MHz). Run again from the run folders at ss, 1.95 V, -40 C of `signoff run signoff/modulator.toml -v`, with its SIGNOFF_ variables and its ngspice start-up file, one gm_model run took 0.87 s and one gbw_model run 1.27 s of CPU, prediction and model reading included. The 54 runs therefore cost about 58 CPU-seconds, against about 8 s for the six runs at the sign-off corners alone. In the clean-clone run of commit 08bcccf (`bash .ci/run` with an empty HOME, 8 cores) the 27 gm_model runs took 5 s and the 27 gbw_model runs 6 s of wall time (times of their run folders), and the whole run took 480 s: 8 s of installing and the pending list, 270 s of tests and 202 s of sign-off. On the same machine the tests of commit 4000604, before this change, took 255 s of wall time and 327 s of CPU (`tclsh tests/all.tcl` in a clone), and those of commit 08bcccf 267 s and 342 s.

The tests that come with the unit and the model rows take about 75 s of CPU (`time tclsh tests/all.tcl` on each file): tests/gmid.test 40 s, most of it three spot checks that load the kit through its library file and the reading of all 63 tables, tests/model_bench.test 26 s with the two bench runs at ss, 1.95 V, -40 C, and tests/gm_unit_runner.test about 8 s. The mismatch runs of the unit (`tclsh benches/design/gm_unit.tcl -samples 30`, 90 runs) are a design study and do not run in CI.

The clean-clone run of commit 4b6bcef (`bash .ci/run` with an empty HOME, 8 cores) took 412 s in all: 11 s of installing, 122 s of tests and 279 s of sign-off, against 401 s with the OTA alone.

The unit's extracted netlist has 36 devices: 26 transistors, 8 resistor segments and 2 capacitors. The device budget of the plan gives integrator2, with all its units and its CMFB, 70 devices, which two units already fill. The number of units and a leaner unit (shared bias devices, longer resistor segments) must be settled with the integrator, and the stage's T measured then.

## Settings study, SNDR script and their tests

The settings study adds no sign-off bench, so the sign-off's time is unchanged. The tests that come with it add about 40 CPU-seconds to CI, measured with /usr/bin/time on `tclsh tests/all.tcl NAME.test` on 2026-12-21:

| test file | CPU | what runs |
|---|---|---|
| tests/settings_op.test | 21.6 s | `make layout`, extraction of the three cells, four operating points and four open-loop runs |
| tests/behavioural_loop.test | 13.2 s | the exact loop in numpy, two open-loop and two closed-loop runs of the behavioural loop |
| tests/sndr.test | 6.8 s | the post script and the numpy checker |
| tests/settings.test, tests/budget.test | 0.6 s | |

The whole suite took 154 s of wall time on 8 cores with a stand-in run beside it. The clean-clone run of commit 301d6a7 (`bash .ci/run` with an empty HOME, 8 cores) took 384 s in all: 9 s of installing, 145 s of tests and 230 s of sign-off, against 412 s before. The studies themselves do not run in CI: `tclsh benches/design/settings_study.tcl` takes about 2 CPU-minutes (54 runs) and `tclsh benches/budget/decisions.tcl` about 28 CPU-minutes for the reference and 8 for the 24 settings.

## Bias

The bias adds the bench bias_wake to the sign-off: three transient runs of 1.5 us of the extracted cell (tt, ss and ff), for the project rows bias_ready and bias_ready_level. One run of the same deck on the schematic took 6.2 s of user time (`/usr/bin/time ngspice -b deck.sp` in the run folder of `tclsh benches/design/bias.tcl wake`, tt), model reading included, so the three runs add about 20 CPU-seconds. The fault bias_cap_times_ten_ready copies the project, rebuilds every cell, re-extracts them and runs the same three points. In `signoff run signoff/modulator.toml -j 8` the faults check, with the OTA's fault beside it, took 22 s of wall time and the whole run 49 s of wall time and 3.8 CPU-minutes. The design runner's kinds (temperature, startup, gm, noise, sleep) are design studies and do not run in CI. The tests that come with the bias, tests/bias_runner.test with its wake, start-up and noise runs and tests/leakage.test, add about 60 CPU-seconds (`/usr/bin/time tclsh tests/all.tcl` on the two files and tests/netlist.test, 60 s of user time).

The cell has 93 devices in its schematic and in its extraction, against 30 in the plan's device budget. The replica of the unit's shift and core with its loop, its input divider and the return of the shift current (32 devices), the sleep pull devices (12) and the ready detector (9) account for most of the difference. In the stage's transient runs the bias is mostly static, but without bypass every device is evaluated at every iteration, so the 63 devices over budget cost about 11 % of a 550-device stage: 0.8 to 1.9 CPU-minutes of T at the stand-in's rates of 4 to 7 us per device and iteration and about 236 iterations a period. The cell takes about 123 uA of its own at tt and 155 uA at ff, 85 C (163 and 202 uA with the currents that its outputs deliver, from `tclsh benches/design/bias.tcl temperature`), so at tt it keeps the plan's 0.15 mA and costs nothing against the 3 mA row. The budget is on the pending list as tafso:bias:device_budget.

The clean-clone run of commit b9431c3 (`bash .ci/run` with an empty HOME, 8 cores) took 194 s in all: 5 s of installing and the pending list, 134 s of tests and 55 s of sign-off, against 185 s for issue 9's final commit.

## DAC

The DAC adds three benches to the sign-off, all on the extracted cell:

| bench | runs | CPU per run | CPU in all |
|---|---|---|---|
| dac_static (with the extracted bias, operating points) | 9: tt, ss and ff at -40, 27 and 85 C | 3.3 s | 30 s |
| dac_glitch (5 periods with a 5 ps step cap, gear) | 3: tt, ss and ff | 33 s | 100 s |
| dac_units (command bench, operating points) | 90: 30 seeds at tt, ss and ff | 1.9 s | 170 s |

The CPU figures are user times of one run of each kind in its sign-off run folder (`/usr/bin/time ngspice -b run.sp` at tt, 27 C, and of the command bench's deck.sp at tt, seed 1), model reading included. dac_glitch was also timed with a 20 ps cap at 8.5 s a run, with a delay 4 % shorter, and a 10 ps cap stopped on a time step too small, so it keeps 5 ps. The model reading of a dac_units run takes under 2 s, against the 7 s that the plan assumed for the 90 runs of dac_mismatch, which will reuse these runs. In `signoff run signoff/modulator.toml` on 8 cores the spec group took 80 s of wall time and the whole run about 2.5 minutes (sign-off log of the run that made the DAC note's tables).

`make centroid` runs the centroid check on the DAC's GDS before the sign-off, about 4 s of Magic. The new tests take about 15 s: tests/dac_units.test under 1 s, tests/dac_benches.test 1.4 s, tests/dac_runner.test 6 s and tests/centroid.test 4 to 6 s (`tclsh tests/all.tcl` on each file). The design runners benches/design/dac.tcl and benches/design/dac_second.tcl are studies and do not run in CI.

The cell has 161 devices in its schematic and 189 in its extraction, the 28 ring dummies included, against 90 in the plan's device budget. Most of the difference is matching and the sleep scheme: the n sources are four devices in series and the p sources two, 88 devices for the 27 sources and diode fingers, and each of the 14 DAC1 sources and 7 DAC2 sources has its own steering pair, 42 devices. At the stand-in's rates (4 to 7 us per device and Newton iteration, about 236 iterations a period) the 99 devices over budget cost 1.7 to 3.0 CPU-minutes of T in a 1088-period run. The 28 dummies have every terminal on one rail and carry no current, so the top cell's reduced netlist can drop them, which would take 0.5 to 0.9 CPU-minutes of that back. The DAC draws about 47 uA at tt against its 0.1 mA in the plan, so it costs nothing against the 3 mA row. The budget is on the pending list as tafso:dac:device_budget.
