# Front-end OTA

The OTA of the active-RC integrator is a fully differential telescopic cascode with an nfet_01v8_lvt input pair, gain boosting of both cascodes and a continuous common-mode feedback whose reference is made inside the cell. Its bias enters as two 10 uA currents, one sunk into ibn and one sourced from ibp, which the bias cell will provide. The netlist is written by `bin/tafso netlist ota` from the OTA section of design/sizes.tcl, and the layout is described in doc/ota_layout.md.

| port | direction | description |
|---|---|---|
| inp, inn | input | virtual-ground nodes of the integrator, common mode 0.9 V |
| outp, outn | output | x1, inverting from inp to outn |
| ibn | input | 10 uA into the cell (nfet diode BN) |
| ibp | output | 10 uA out of the cell (pfet diode BP) |
| vdd, vss | supply | 1.62 to 1.95 V |

## Headroom and the input pair

The integrator's input resistors tie the virtual ground to the 0.9 V common mode of the input driver, and DAC1 is complementary, so its common-mode current is nominally zero. We therefore keep the virtual-ground common mode at the driver's 0.9 V and inject no common-mode current of our own. The gates draw no current, so the bench reads vcm_in_v = 0.9 V at all nine points on the extracted cell (run E below). A net common-mode current of I per side from a DAC imbalance moves it by I times 20 kohm, 20 mV per uA.

At 0.9 V a p-input pair does not fit at the slow corner. The pair's source would sit at 0.9 V plus |Vgs|, which leaves 0.008 V for a pfet_01v8_lvt tail at ss, 1.62 V, -40 C, far below the 0.14 V that its tail needs, and less than nothing for pfet_01v8. An n-input pair with the normal nfet_01v8 leaves its tail at or below its saturation voltage. The nfet_01v8_lvt pair leaves the tail 77 mV of margin at -40 C and 103 mV at 85 C, and it is the only candidate whose tail stays saturated at both points.

| ss, 1.62 V, at the pair's 3.1 uA/um (-40 C) and 2.9 uA/um (85 C) | vgs (V) | tail or source node (V) | margin or room (V) |
|---|---|---|---|
| nfet_01v8, -40 C | 0.801 | 0.099 | -0.001 (tail) |
| nfet_01v8_lvt, -40 C | 0.723 | 0.177 | 0.077 (tail) |
| pfet_01v8, -40 C | 1.009 | 1.909 | -0.289 (to vdd) |
| pfet_01v8_lvt, -40 C | 0.712 | 1.612 | 0.008 (to vdd) |
| nfet_01v8, 85 C | 0.744 | 0.156 | 0.009 (tail) |
| nfet_01v8_lvt, 85 C | 0.650 | 0.250 | 0.103 (tail) |
| pfet_01v8, 85 C | 0.829 | 1.729 | -0.109 (to vdd) |
| pfet_01v8_lvt, 85 C | 0.532 | 1.432 | 0.188 (to vdd) |

Run A: `tclsh benches/design/ota.tcl headroom` on cells/ota.spice. Since the tail node follows the virtual-ground common mode, the tail margin of 77 mV at ss, -40 C is also about the most that common mode may fall there, which is 3.8 uA of net common-mode current sunk from each side (estimated from the table, not simulated).

The stack from vss is the tail, the pair, the lvt n cascode and the output, and from vdd the lvt p source, the lvt p cascode and the output. The standard pfet_01v8 has a threshold near 1 V in these models, so every pfet in the signal path is lvt.

## Circuit

| devices | role | size (w x fingers / l, um) |
|---|---|---|
| TAIL | tail, 80 x ibn | 25 x 8 / 0.5 |
| INP, INN | input pair, nfet_01v8_lvt | 19 x 8 / 0.18 |
| CNP, CNN | n cascodes, nfet_01v8_lvt | 30 x 4 / 0.18 |
| CPP, CPN | p cascodes, pfet_01v8_lvt | 60 x 6 / 0.5 |
| SPP, SPN | p sources, about 83 % of the current at tt, pfet_01v8_lvt | 48 x 6 / 1 |
| SCP, SCN | p sources under CMFB, about 17 % at tt, pfet_01v8_lvt | 18 x 2 / 0.5 |
| BNP, BNN with BLP, BLN | booster of the n cascodes | 16 / 0.5 and 24 / 1 |
| BPP, BPN, BPR, BPT with BQP, BQN | booster of the p cascodes | 1.5 / 0.18, tail 15 / 0.5, loads 24 / 1 |
| MSP, MRP, MTP and MSN, MRN, MTN, MD | CMFB sense pairs, tails and diode | 8 / 0.5, 5 / 0.5, 9 / 0.5 |
| BM, BKP, BKN, BL | bias of SPP and SPN | 7.5 / 0.5, 5.2 / 0.18, 24 / 1 |
| BN, BP | bias diodes | 2.5 / 0.5, 12 / 1 |
| RT, RM, RB | res_high_po divider, vcp = 0.804 vdd, vcm = 0.565 vdd | 40, 49 and 117 um at 0.35 um |
| CCP, CCN | MIM output capacitors, 0.52 pF | 16 x 16 |

The cell has 83 transistors, 3 resistors and 2 capacitors.

- The n cascodes are boosted by one common-source lvt stage a side (BNP, BNN), which holds cnp and cnn at its gate-source voltage, about 0.5 to 0.6 V. A differential booster with a p-input pair does not fit there, because its pair would need a source voltage above the n cascode gate, and the pfet_01v8 threshold puts that source near 1.6 V.
- The p cascodes are boosted by an n pair (BPP, BPN) with a third device BPR on vcp. BPR takes whatever the loads leave of the tail current, so the common mode of cpp and cpn settles at vcp through the cascodes, with no separate common-mode amplifier.
- The common-mode feedback acts on SCP and SCN only. In the first version it drove the whole p source (360 um at l 1, about 4 pF on cmfb) with a mirror ratio of 30. A design-time run with the break of run D gave that loop -5 to -8 degrees of margin, and a 20 uA common-mode step at tt left a steady oscillation of 0.4 V peak to peak. Those runs were on the first netlist, which is not kept. With SCP and SCN small, the loop has 63 to 75 degrees (Common-mode loop).
- SPP and SPN take their gate from BL, fed by BM, a copy of the tail current. BM is in the same width bin of the models as the tail fingers, and BKP and BKN (gates on inp and inn, at the pair's current density) hold its drain at the tail voltage. In design-time runs without them, with BM in another width bin, the output common mode ranged from 65 mV below to 85 mV above its reference over five of the points, and the swing reached 0.3 V at three of the nine points instead of six.
- CCP and CCN load the outputs by 0.52 pF each. In the integrator C1 returns to the virtual ground, so the output otherwise sees little more than its own parasitics, and the crossover there is about twice the unity-gain one. The capacitors took the integrator network's margin on the schematic at tt from 67 to 74 degrees, at the cost of 15 % of the unity-gain crossover.

## Operating point

| point | supply current (mA) | output common mode (V) | cnp (V) | cpp (V) | smallest saturation margin (mV) |
|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 1.136 | 1.002 | 0.574 | 1.449 | 108 (TAIL) |
| tt, 1.8 V, 27 C | 1.090 | 1.021 | 0.535 | 1.449 | 118 (TAIL) |
| tt, 1.8 V, 85 C | 1.058 | 1.037 | 0.505 | 1.449 | 118 (SPP) |
| ss, 1.62 V, -40 C | 1.163 | 0.870 | 0.597 | 1.300 | 52 (BPP) |
| ss, 1.62 V, 27 C | 1.114 | 0.891 | 0.558 | 1.300 | 86 (TAIL) |
| ss, 1.62 V, 85 C | 1.081 | 0.905 | 0.528 | 1.301 | 94 (TAIL) |
| ff, 1.95 V, -40 C | 1.105 | 1.110 | 0.550 | 1.576 | 142 (TAIL) |
| ff, 1.95 V, 27 C | 1.062 | 1.130 | 0.511 | 1.576 | 152 (TAIL) |
| ff, 1.95 V, 85 C | 1.033 | 1.148 | 0.481 | 1.575 | 80 (INP) |

Run B: `tclsh benches/design/ota.tcl op -corner all` on cells/ota.spice. The supply current includes the 10 uA of each bias input and the 9 uA of the divider. It is 1.09 mA at tt against the plan's 1.0 mA. The reference vcm is 1.016, 0.915 and 1.101 V at 1.8, 1.62 and 1.95 V, so the output common mode sits from 45 mV below it (ss, -40 C) to 47 mV above it (ff, 85 C). The divider has no enable, so its 9 uA also flows in sleep.

## Loop gain and phase margin

benches/ota_loop.sp builds two networks around the OTA and breaks each at the OTA inputs by Middlebrook's double injection, with a voltage and a current run as separate copies of the network. The post script benches/ota_loop_post.tcl combines Tv and Ti (lib/tafso/loop.tcl).

- Unity-gain network: each output feeds the opposite input through an ideal level shift (a bench element) that puts the inputs at 0.9 V and passes the differential signal unchanged. Each output carries C1 (2.2 pF), 0.25 pF for the Gm-unit inputs and 0.05 pF of wiring. The units' inputs also load the outputs resistively through their level shifts, which this network leaves out, so in the stage the loop gain falls with every unit on x1. The loop gain at 1 kHz and the crossover (ugf_hz) come from this network.
- Integrator network: 20 kohm from a 0.9 V source to each virtual ground, C1 from each output back to its virtual ground, 0.1 pF of DAC output on each virtual ground, and the Gm-unit and wiring load on each output. An inductive servo of 1 GH holds the differential output at DC, because C1 leaves the OTA open there. This network is swept from 1 MHz, where its loop gain is 39 to 43 dB. At low frequency the feedback through C1 into Rin rises with frequency, and the loop gain crosses 0 dB upward near 1 kHz, which is not a stability crossover.

The Gm-unit, wiring and DAC loads are estimates until integrator2 and the DAC are drawn. phase_margin_deg is the lower of the two margins. The unity-gain loop was first taken as the worst case for phase margin. The design review (second review, case 2) showed that it is not, and on our cell the integrator network is the lower at every point, by about 8 degrees.

Extracted cell, run E (`signoff run signoff/modulator.toml`):

| point | loop gain at 1 kHz (dB) | unity crossover (MHz) | unity margin (deg) | integrator crossover (MHz) | integrator margin (deg) | vcm_in_v (V) |
|---|---|---|---|---|---|---|
| tt, 1.8 V, -40 C | 82.4 | 496 | 81.2 | 992 | 72.8 | 0.900 |
| tt, 1.8 V, 27 C | 80.9 | 395 | 81.4 | 792 | 73.1 | 0.900 |
| tt, 1.8 V, 85 C | 79.1 | 329 | 81.4 | 656 | 73.3 | 0.900 |
| ss, 1.62 V, -40 C | 77.8 | 487 | 81.3 | 950 | 73.2 | 0.900 |
| ss, 1.62 V, 27 C | 78.7 | 393 | 81.6 | 770 | 73.3 | 0.900 |
| ss, 1.62 V, 85 C | 77.7 | 331 | 81.7 | 647 | 73.6 | 0.900 |
| ff, 1.95 V, -40 C | 81.5 | 499 | 81.0 | 1023 | 73.1 | 0.900 |
| ff, 1.95 V, 27 C | 79.6 | 393 | 81.2 | 805 | 73.2 | 0.900 |
| ff, 1.95 V, 85 C | 77.4 | 322 | 80.8 | 650 | 73.1 | 0.900 |

Schematic, run C (`signoff sim signoff/modulator.toml ota_loop --schematic`, all corners):

| point | loop gain at 1 kHz (dB) | unity crossover (MHz) | unity margin (deg) | integrator crossover (MHz) | integrator margin (deg) |
|---|---|---|---|---|---|
| tt, -40 C | 82.4 | 505 | 82.1 | 1051 | 73.7 |
| tt, 27 C | 80.9 | 402 | 82.4 | 839 | 74.0 |
| tt, 85 C | 79.1 | 334 | 82.5 | 695 | 74.1 |
| ss, -40 C | 77.9 | 495 | 82.1 | 1001 | 74.1 |
| ss, 27 C | 78.7 | 399 | 82.5 | 812 | 74.3 |
| ss, 85 C | 77.7 | 335 | 82.7 | 682 | 74.6 |
| ff, -40 C | 81.5 | 509 | 81.9 | 1087 | 73.9 |
| ff, 27 C | 79.6 | 400 | 82.2 | 856 | 74.0 |
| ff, 85 C | 77.4 | 328 | 81.8 | 690 | 73.7 |

The unity crossover is the gain-bandwidth with the real load, so the 200 MHz target holds with at least 64 % to spare. The 80 dB target for A0 is missed at six of the nine points on the schematic, by up to 2.6 dB, and the 60 dB row holds with at least 17 dB in this network, and the units that integrator2 puts on x1 must be counted against that margin.

## Open-loop gain, swing and capacitances

| point | A0 (dB) | open-loop GBW (MHz) | swing within 6 dB (V peak diff) | loop gain at 0.3 V (dB) | input, each to ground (fF) | output, each, without CCP/CCN (fF) |
|---|---|---|---|---|---|---|
| tt, -40 C | 82.4 | 541 | 0.460 | 82.7 | 221 | 325 |
| tt, 27 C | 80.9 | 429 | 0.326 | 76.6 | 218 | 341 |
| tt, 85 C | 79.1 | 357 | 0.279 | 71.4 | 218 | 360 |
| ss, -40 C | 78.1 | 543 | 0.252 | 55.3 | 219 | 346 |
| ss, 27 C | 78.7 | 436 | 0.341 | 77.2 | 215 | 364 |
| ss, 85 C | 77.5 | 366 | 0.444 | 75.8 | 214 | 384 |
| ff, -40 C | 82.3 | 531 | 0.361 | 79.5 | 224 | 313 |
| ff, 27 C | 80.5 | 418 | 0.305 | 74.9 | 222 | 327 |
| ff, 85 C | 78.2 | 342 | 0.271 | 69.8 | 226 | 352 |

Runs, all on cells/ota.spice with `tclsh benches/design/ota.tcl KIND -corner all`: A0 and the open-loop GBW from `gain` (benches/design/ota_open_loop.sp, the same load and operating point without the OTA's own input capacitance on its outputs), the swing from `swing` (a differential offset in the unity-gain network, loop gain at 1 kHz at each step, the largest output before it falls 6 dB), the capacitances from `cin` and `cout` at 10 MHz. CCP and CCN add 522 fF to each output. The input capacitance between the two inputs is half the figure to ground, 107 to 113 fF.

## Swing

The integrator must carry 0.3 V differential peak on x1. The loop gain stays within 6 dB of its small-signal value up to that swing at six points, and falls short at tt and ff at 85 C (0.279 and 0.271 V) and at ss, -40 C (0.252 V). At 0.3 V the loop gain is still 71 and 70 dB at the two hot points, but 55 dB at ss, -40 C.

Two effects set the limit. The window in which both cascodes stay saturated runs from cnp plus the n cascode's saturation voltage to cpp less the p cascode's, which at ss, -40 C is about 0.68 to 1.15 V and needs the output common mode near 0.91 V. The common-mode sense pairs are not linear over 0.15 V a side, so the output common mode moves with the differential swing: at 0.3 V it falls by 91 mV at ss, -40 C and rises by 53 and 80 mV at tt and ff at 85 C (`tclsh benches/design/ota_swing_point.tcl CORNER VDD TEMP 0.3`, against the same with an offset of 0). At ss, -40 C the rest value of 0.870 V and that fall take the negative peak to 0.63 V, 40 mV above cnp, and the n cascode on that side leaves saturation. For a symmetric pair the reference currents of the two sense pairs add to a constant whatever the swing, but only when the outputs sit at the reference. The loop settles away from it, by the current that SCP and SCN must add to SPP and SPN, and there the curvature of the pairs turns the swing into a shift. Degenerated sense pairs would straighten them but lower the sense gain, which turns the same current into a larger static error. The fix is a partition of the p current whose balance point follows the tail over the corners, or a linear common-mode detector. The row tafso:ota:swing stays on the pending list until one is drawn.

## Common-mode loop

| point | output common mode (V) | loop gain at 1 kHz (dB) | crossover (MHz) | phase margin (deg) |
|---|---|---|---|---|
| tt, 1.8 V, -40 C | 1.002 | 62.3 | 33.8 | 68.4 |
| tt, 1.8 V, 27 C | 1.021 | 61.2 | 29.4 | 66.1 |
| tt, 1.8 V, 85 C | 1.037 | 59.6 | 25.7 | 65.3 |
| ss, 1.62 V, -40 C | 0.870 | 55.8 | 29.5 | 74.5 |
| ss, 1.62 V, 27 C | 0.891 | 57.6 | 27.9 | 70.5 |
| ss, 1.62 V, 85 C | 0.905 | 56.8 | 25.0 | 69.1 |
| ff, 1.95 V, -40 C | 1.110 | 63.6 | 33.7 | 64.7 |
| ff, 1.95 V, 27 C | 1.130 | 61.8 | 28.3 | 63.4 |
| ff, 1.95 V, 85 C | 1.148 | 59.9 | 24.0 | 63.3 |

Run D: `tclsh benches/design/ota_cm_loop.tcl` on cells/ota.spice, which moves the gates of SCP and SCN to their own net and breaks the loop there by Middlebrook's method in the unity-gain network.

## Second calculation

tests/ota_second.test runs the bench, an open-loop deck and Tian's probe on the schematic at tt, 27 C:

| figure | ota_loop (Middlebrook) | second method | difference |
|---|---|---|---|
| loop gain at 1 kHz | 80.909 dB | 80.909 dB, open-loop A0 (benches/design/ota_open_loop.sp) | 0.0004 dB |
| unity margin | 82.41 deg | 82.04 deg, Tian's probe (benches/design/ota_tian.sp) | 0.37 deg |
| integrator margin | 74.03 deg | 73.00 deg, Tian's probe | 1.04 deg |

A factor of 2 in gain is 6 dB and a swapped sign moves a margin by 180 degrees, so the test compares gains within 1 dB and margins within 1 degree. The integrator margins differ by 1.04 degrees, and that case is a listed miss (tests/misses.txt). Tian's probe gives the return ratio of the break seen as a two-port, (Y12 + Y21)/(Y11 + Y22), while the double injection gives (Y21 - Y12)/(Y11 + 2 Y12 + Y22). The two differ only by Y12, the signal that the OTA passes back from its outputs to its inputs, and near the integrator crossover that is enough for the 1 degree measured. A second case compares within 2 degrees and passes, and a third shows that twice the integrator loop gain moves its margin by more than 2 degrees. Tian's formula is checked first on an ideal loop in benches/design/tian_check.sp, where both methods agree with the known return ratio within 1e-12.

## Gain-bandwidth model

`bin/tafso predict` gives the OTA's gain-bandwidth as gm / (2 pi C) from the tables of the corner and temperature (gm/ID tables note).

- The tail current is read from the table of the 25 um tail fingers at the bias diode's gate-source voltage, which comes from the table of the 2.5 um diode, and at the tail's own drain voltage. The two lie in different width bins, and the width ratio of 80 would give 800 uA where the tables and the cell give 877 uA at tt.
- The pair's gm is (gm/ID) ID from the nfet_01v8_lvt table at half the tail current, with its source one gate-source voltage under the 0.9 V input common mode (solved with the tail current by fixed point) and its drain at the gate-source voltage of the n booster, whose own drain is taken as 0.9 V.
- C is the 2.5 pF load of each output, CCP or CCN at the corner's capacitors (2.0 fF/um2 and 0.15 fF/um of perimeter at tt, times 1.128 at ss and 0.880 at ff, read from the kit's MIM model at 1 MHz) and 0.34 pF for the cell's own output capacitance, the figure of the `cout` run at tt, 27 C.

Every voltage of the prediction is held by the bias file (the 0.9 V input common mode and booster drain) or by the bias currents, so it does not move with the supply. The gbw_model bench (`tclsh benches/model.tcl gbw`) runs the prediction at the corner, supply and temperature of its sign-off run and measures the extracted cell there in open loop with that load, the inputs held at 0.9 V for DC through 1 GH inductors and an ideal level shift. It reads the gain-bandwidth as |A| f at 10 MHz. On the schematic at tt, |A| f stays within 0.05 % of 425.3 MHz from 1 to 100 MHz, so the frequency does not matter. The sign-off run `signoff run signoff/modulator.toml -v` on the tree of the commit that adds this table gave:

| corner | vdd (V) | temperature (C) | predicted (MHz) | measured (MHz) | error_pct |
|---|---|---|---|---|---|
| tt | 1.62 | -40 | 529.8 | 529.5 | 0.05 |
| tt | 1.62 | 27 | 416.7 | 418.8 | 0.50 |
| tt | 1.62 | 85 | 343.8 | 347.2 | 0.96 |
| tt | 1.8 | -40 | 529.8 | 532.3 | 0.46 |
| tt | 1.8 | 27 | 416.7 | 421.7 | 1.18 |
| tt | 1.8 | 85 | 343.8 | 350.3 | 1.85 |
| tt | 1.95 | -40 | 529.8 | 533.8 | 0.75 |
| tt | 1.95 | 27 | 416.7 | 423.3 | 1.56 |
| tt | 1.95 | 85 | 343.8 | 352.1 | 2.35 |
| ss | 1.62 | -40 | 515.7 | 517.9 | 0.43 |
| ss | 1.62 | 27 | 408.3 | 415.1 | 1.64 |
| ss | 1.62 | 85 | 342.9 | 347.6 | 1.35 |
| ss | 1.8 | -40 | 515.7 | 520.5 | 0.94 |
| ss | 1.8 | 27 | 408.3 | 417.7 | 2.25 |
| ss | 1.8 | 85 | 342.9 | 350.4 | 2.15 |
| ss | 1.95 | -40 | 515.7 | 522.0 | 1.21 |
| ss | 1.95 | 27 | 408.3 | 419.2 | 2.60 |
| ss | 1.95 | 85 | 342.9 | 352.0 | 2.59 |
| ff | 1.62 | -40 | 538.8 | 536.7 | 0.40 |
| ff | 1.62 | 27 | 418.4 | 418.8 | 0.11 |
| ff | 1.62 | 85 | 341.1 | 342.3 | 0.35 |
| ff | 1.8 | -40 | 538.8 | 539.7 | 0.17 |
| ff | 1.8 | 27 | 418.4 | 422.2 | 0.90 |
| ff | 1.8 | 85 | 341.1 | 346.0 | 1.41 |
| ff | 1.95 | -40 | 538.8 | 541.5 | 0.49 |
| ff | 1.95 | 27 | 418.4 | 424.1 | 1.34 |
| ff | 1.95 | 85 | 341.1 | 348.1 | 2.00 |

The error stays within 2.6 % against the row's 15 %. The gain-bandwidth falls by 34 to 37 % from -40 to 85 C with the mobility of the pair, and the measured figure rises by 0.8 to 1.7 % from 1.62 to 1.95 V, which the prediction leaves out.

Both benches are tested in tests/model_bench.test, and tests/checker/model_check.py recomputes the figure at tt, 1.8 V, 27 C and at ss, 1.95 V, -40 C as gm / (2 pi C), with C summed from the stated parts.

## Faults

tests/faults/ota_pair_quartered.patch sets the pair to a quarter of its width (19 to 4.75 um a finger), and the [[fault]] entry ota_pair_quartered_loop expects spec:ota_loop_gain to fail. It is not caught.

| point | loop gain, clean (dB) | loop gain, quartered pair (dB) | loss (dB) |
|---|---|---|---|
| tt, 1.8 V, -40 C | 82.4 | 80.0 | 2.4 |
| tt, 1.8 V, 27 C | 80.9 | 78.7 | 2.2 |
| tt, 1.8 V, 85 C | 79.1 | 76.8 | 2.2 |
| ss, 1.62 V, -40 C | 77.8 | 75.5 | 2.4 |
| ss, 1.62 V, 27 C | 78.7 | 76.3 | 2.4 |
| ss, 1.62 V, 85 C | 77.7 | 75.1 | 2.6 |
| ff, 1.95 V, -40 C | 81.5 | 79.1 | 2.5 |
| ff, 1.95 V, 27 C | 79.6 | 77.4 | 2.3 |
| ff, 1.95 V, 85 C | 77.4 | 75.4 | 2.0 |

Both columns are from run E, the fault column from the copy that signoff patches, rebuilds and extracts (build/signoff/modulator/faults/ota_pair_quartered_loop).

The pair runs in moderate inversion at about 2.9 uA/um, where gm depends little on width, so a quarter of the width loses only 2.0 to 2.6 dB of loop gain. The operating point of the faulted copy was not examined. The design was not changed to catch the fault, and the entry stays on the pending list as modulator:faults:ota_pair_quartered_loop with these figures. The SNDR entry for the same patch comes with the top cell.

## Open points

- The swing falls short of 0.3 V differential at three of nine points (Swing above), pending as tafso:ota:swing.
- A0 is 77.4 to 82.4 dB on the schematic, under the 80 dB target at six points.
- The supply current is 1.09 mA at tt against the plan's 1.0 mA.
- The cell has 83 transistors and two pair dummies against the plan's device budget of 50 for the OTA (doc/ci_budget.md).
- The Gm-unit, wiring and DAC loads in the bench are estimates.
- No noise analysis was run.
- The integrator network's margin differs from Tian's probe by 1.04 degrees, a listed miss of tests/ota_second.test.
- No xschem schematic was drawn.

## Runs

Every run above was made on the tree of the commit that adds this note, with cells/ota.spice as written from design/sizes.tcl. Runs A to D are design runs on the schematic with the combined model library; run E is the sign-off run on the extracted cell, which CI repeats.

| run | command | figures |
|---|---|---|
| A | `tclsh benches/design/ota.tcl headroom` | headroom table |
| B | `tclsh benches/design/ota.tcl op -corner all` | operating point |
| C | `signoff sim signoff/modulator.toml ota_loop --schematic` | loop gain and margins on the schematic |
| D | `tclsh benches/design/ota_cm_loop.tcl` | common-mode loop |
| E | `signoff run signoff/modulator.toml -j 8` | loop gain and margins of the extracted cell, the fault |

The swing, gain and capacitance tables come from `tclsh benches/design/ota.tcl swing|gain|cin|cout -corner all`, and the second calculation from `tclsh tests/all.tcl ota_second.test`.
