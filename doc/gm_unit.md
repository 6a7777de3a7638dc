# Unit transconductor

The Gm-C integrator and the summing node are built from parallel copies of one unit transconductor, gm_unit, of 50 uA/V. Its core is a pseudo-differential pair of pfet_01v8_lvt devices in strong inversion. Each core current is a square law in its gate voltage, and the quadratic terms cancel in the difference of the two currents as long as the gates keep a fixed common mode, which the driving stage holds. Every signal path is feed-forward: there is no local feedback loop and no common-mode feedback inside the unit.

- **Level shift.** The inputs sit at the front-end OTA's output common mode (0.565 vdd). Each core gate is taken one resistor drop below its input: a sink of 4 uA draws current from the input through RSP or RSN (res_high_po_0p35, four segments of 20 um, 83.4 kohm at tt with the segments' contacts). The drop sets the core's overdrive, and the current on pin it sets the drop, so it tunes the transconductance. A 20 x 20 um MIM capacitor across each resistor keeps the shift from adding a pole at the core gates.
- **Core.** CP and CN (2.7/2 um) run at an overdrive near 0.7 V, where the lvt pfet's cubic term is smallest. The overdrive is set by the shift and not by a current, so the core current follows the corner (12 to 19 uA a side).
- **Common-mode cancellation.** RP and RN, a quarter of the core each, copy the core's common-mode current, including the part in the square of the input, into the n sinks SFP and SFN. The sinks also carry a fixed 17.5 uA from PF, so that the folded cascodes KP and KN pass only the fixed current and the difference current of the core.
- **Folded output.** The core drains sit at about 0.6 V, which gives the core 1 V or more of drain-source voltage at every corner. The outputs are the drains of the n cascodes KP and KN, loaded by the p mirrors LP and LN (17.5 uA) with the lvt cascodes QP and QN.
- **Bias.** Pin ib (2 uA) biases the loads, PF and the two cascode gates. Pin it (2 uA) sets the shift only, so that a replica loop can tune the transconductance without moving the other bias points.

The schematic is cells/gm_unit.spice, written by `bin/tafso netlist gm_unit` from design/sizes.tcl (section UNIT TRANSCONDUCTOR), and the operating currents and levels are in design/bias.tcl. The layout is described in the unit transconductor layout note.

## Ports

| port | direction | description |
|---|---|---|
| inp, inn | input | differential input, common mode 0.565 vdd, 0.3 V differential peak |
| outp, outn | output | differential output current, Gm times (inp - inn) from outp less the same from outn; outputs held near 0.565 vdd by the load |
| ib | input | 2 uA into the cell, bias of the loads and cascodes |
| it | input | 2 uA into the cell, shift current and so the transconductance |
| vdd, vss | supply | 1.8 V nominal |

Each input draws the shift current, 4 uA at the sizing bias, from its driver. The unit has no enable. Its core conducts whenever its inputs sit well below vdd, also with ib and it off, so in sleep its inputs must be pulled to vdd. Gm is defined as the difference of the two output currents per volt of differential input, with both outputs held at their common mode, so a load of R on each side gives a differential voltage gain of Gm R.

## Characterisation

The table gives the extracted cell (build/extracted/gm_unit.spice from `signoff extract signoff/modulator.toml gm_unit`) at the sizing bias, with the outputs held at 0.565 vdd. It comes from

    tclsh benches/design/gm_unit.tcl -netlist build/extracted/gm_unit.spice

which runs benches/design/gm_unit_char.sp at each sign-off corner with the sign-off's ngspice settings: an operating point, Gm and the output resistance at 1 kHz, Gm from 1 kHz to 2 GHz, and a 1 MHz differential sine at four amplitudes with ngspice's Fourier analysis of the difference of the output currents (1 ns step, 2 us after 1 us of settling).

| corner | Gm (uA/V) | DC gain (dB) | supply (uA) | HD3 at 0.1 V (dB) | at 0.2 V | at 0.25 V | at 0.3 V |
|---|---|---|---|---|---|---|---|
| tt | 52.6 | 57.7 | 85.8 | -114.7 | -97.4 | -86.9 | -79.0 |
| ss | 40.6 | 51.9 | 77.2 | -84.6 | -71.9 | -67.5 | -63.8 |
| ff | 69.8 | 61.0 | 94.6 | -82.4 | -71.8 | -69.5 | -69.5 |

Amplitudes are differential peaks. The DC gain is Gm times the output resistance of one side (14.6, 9.6 and 16.1 Mohm). The schematic, which carries the resistors in the same four segments, gives the same Gm and DC gain within 0.1 dB and -78.1, -63.5 and -70.4 dB of HD3 at 0.3 V, within 1 dB of the extracted cell.

### Frequency response

| corner | Gm at 64 MHz over Gm at 1 kHz | phase at 64 MHz (deg) | Gm from 1 to 500 MHz over Gm at 1 kHz |
|---|---|---|---|
| tt | 0.954 | -7.2 | 0.952 to 1.071 |
| ss | 0.966 | -8.9 | 0.962 to 1.151 |
| ff | 0.945 | -5.7 | 0.944 to 1.012 |

The dip of about 5 % from a few MHz upward is the divider of the bypass capacitor and the capacitance from the core gate to ground, which the gates of the core and replica and the drain of the shift sink make up. With 12 x 12 um capacitors the schematic dipped to 0.88, which is why the capacitors are 20 x 20 um. The phase at 64 MHz comes from the folding node and is about 0.3 ns of delay. The loop synthesis must carry both.

### Common mode

The outputs carry -1.1, 0.5 and -2.4 uA of common-mode current at tt, ss and ff (the sum of both, positive out of the cell), from the replica's width bin and the mismatch between the n and p mirrors. The CMFB of the integrator takes it up.

### Mismatch

`tclsh benches/design/gm_unit.tcl -samples 30` runs the same deck on the schematic with 30 fixed seeds of each corner's mismatch section (tt_mm, ss_mm, ff_mm). The input offset is the differential output current at zero input over Gm.

| corner | Gm mean (uA/V) | sigma(Gm)/Gm | input offset sigma (mV) | HD3 at 0.3 V, mean and worst (dB) | HD2 at 0.3 V, worst (dB) | output common-mode current, worst (uA) |
|---|---|---|---|---|---|---|
| tt | 52.37 | 1.48 % | 11.8 | -82.0, -69.8 | -64.4 | -2.7 |
| ss | 40.43 | 1.36 % | 12.8 | -64.0, -61.6 | -64.3 | 2.4 |
| ff | 69.52 | 1.70 % | 11.0 | -70.0, -63.4 | -63.5 | -4.5 |

Every sample meets -57 dB of HD3 at the sizing bias. With 15 uA loads (p_load at 15 um and p_fix at 7.5 um, the same run at ff without the sign-off's ngspice settings) two of the 30 samples fell to -55.2 dB, because the cascodes, which carry the load current less the difference current, ran close to empty at the signal peaks, so the loads carry 17.5 uA. The offset comes mostly from the loads and the sinks, whose current error reaches the output whole, and it sits behind the first integrator's gain in the loop.

## Tuning

A replica loop will set it so that Gm is 50 uA/V at every corner. The schematic runs of `tclsh benches/design/gm_unit.tcl -it A` give:

| corner | it | Gm (uA/V) | HD3 at 0.3 V (dB) | supply (uA) |
|---|---|---|---|---|
| tt | 1.9 uA | 50.9 | -80.4 | 83.4 |
| ss | 2.8 uA | 50.1 | -49.9 | 95.3 |
| ff | 1.1 uA | 51.1 | -51.2 | 73.1 |

Gm follows the core overdrive, so covering the mobility spread of the corners moves the overdrive by about a quarter either way, and the cancellation of the cubic term holds only within about 0.1 V of gate voltage around its best point. Tuned to 50 uA/V, the unit therefore misses the -57 dB target at ss and ff. This stands on the pending list as tafso:gm_unit:tuned_linearity, to be settled with the replica loop of the bias cell.

We tried one tuning that leaves the core's overdrive alone. benches/design/gm_unit_steered.spice is a study variant in which the shift runs on ib, the core is a quarter larger, and it steers part of the folded current to vdd through a second cascode beside KP and KN (DP and DN). Runs of `tclsh benches/design/gm_unit.tcl -netlist benches/design/gm_unit_steered.spice -it A` with A from 1 to 2 uA give, near 50 uA/V:

| corner | it | Gm (uA/V) | HD3 at 0.3 V (dB) | DC gain (dB) | phase at 64 MHz (deg) |
|---|---|---|---|---|---|
| tt | 1.7 uA | 45.2 | -71.1 | 38.9 | -14.6 |
| ss | 1.0 uA | 47.9 | -68.5 | 42.8 | -15.9 |
| ff | 1.7 uA | 59.7 | -57.0 | 41.1 | -13.0 |
| ff | 2.0 uA | 42.9 | -48.5 | 37.7 | -13.9 |

The steering holds the HD3 at tt and ss, but at ff the core carries 1.7 times the signal current of the tuned output, and the steered pair, in moderate inversion, divides it unevenly, so 50 uA/V lands near -53 dB. The dump devices also sit at the folding node as a low impedance, which takes the DC gain under 50 dB and doubles the phase at 64 MHz. The variant is therefore kept as a study and not as the cell.

## Prediction

`bin/tafso predict` gives the unit's Gm at the sizing bias from the tables of the corner and temperature (gm/ID tables note), at any of the three supplies. The shift current is it times the width ratio of SSP to MT, and the resistance is four times that of one 20 um segment from the resistor table, as the resistors are drawn. The core's source-gate voltage is vdd less the shifted input common mode, and Gm is (gm/ID) ID of the core from the pfet_01v8_lvt table at that voltage, with VSD taken as vdd less 0.6 V (design/bias.tcl). The output conductance of the shift sink in series with the resistor divides the signal by 1 + R gds before it reaches the core gate (0.96 at every point), and gds comes from the nfet_01v8 table of 2 um fingers at the sink's current density, since the 16 um sink lies in a width bin without a table. The prediction leaves out the 1 % of the signal current that the sinks and the core's own drain conductance take at the folding node.

The gm_model bench (`tclsh benches/model.tcl gm`, a command bench of signoff/modulator.toml) runs the prediction at the corner, supply and temperature of its sign-off run and measures the extracted cell there at 1 kHz with the deck that lib/tafso/modelbench.tcl writes, both outputs held at 0.565 vdd and both bias pins fed with the sizing's currents. The sign-off run `signoff run signoff/modulator.toml -v` on the tree of the commit that adds this table gave:

| corner | vdd (V) | temperature (C) | predicted (uA/V) | measured (uA/V) | error_pct |
|---|---|---|---|---|---|
| tt | 1.62 | -40 | 44.33 | 43.95 | 0.86 |
| tt | 1.62 | 27 | 44.16 | 43.79 | 0.87 |
| tt | 1.62 | 85 | 44.33 | 43.89 | 1.01 |
| tt | 1.8 | -40 | 55.51 | 55.45 | 0.10 |
| tt | 1.8 | 27 | 52.76 | 52.58 | 0.34 |
| tt | 1.8 | 85 | 51.55 | 51.20 | 0.69 |
| tt | 1.95 | -40 | 65.35 | 65.53 | 0.27 |
| tt | 1.95 | 27 | 60.21 | 60.12 | 0.15 |
| tt | 1.95 | 85 | 57.76 | 57.43 | 0.58 |
| ss | 1.62 | -40 | 39.72 | 39.53 | 0.50 |
| ss | 1.62 | 27 | 40.23 | 40.05 | 0.43 |
| ss | 1.62 | 85 | 40.88 | 40.58 | 0.73 |
| ss | 1.8 | -40 | 49.98 | 50.13 | 0.29 |
| ss | 1.8 | 27 | 48.08 | 48.06 | 0.06 |
| ss | 1.8 | 85 | 47.47 | 47.18 | 0.62 |
| ss | 1.95 | -40 | 58.73 | 59.11 | 0.63 |
| ss | 1.95 | 27 | 54.70 | 54.73 | 0.06 |
| ss | 1.95 | 85 | 52.91 | 52.63 | 0.52 |
| ff | 1.62 | -40 | 47.38 | 46.88 | 1.07 |
| ff | 1.62 | 27 | 46.81 | 46.38 | 0.94 |
| ff | 1.62 | 85 | 46.80 | 46.22 | 1.25 |
| ff | 1.8 | -40 | 59.14 | 58.95 | 0.33 |
| ff | 1.8 | 27 | 56.01 | 55.78 | 0.41 |
| ff | 1.8 | 85 | 54.53 | 54.15 | 0.70 |
| ff | 1.95 | -40 | 69.89 | 69.83 | 0.08 |
| ff | 1.95 | 27 | 64.22 | 64.02 | 0.30 |
| ff | 1.95 | 85 | 61.38 | 61.04 | 0.55 |

The error stays within 1.25 % against the row's 15 %. Gm rises by 30 to 48 % from 1.62 to 1.95 V, because the input common mode and with it the core's overdrive follow vdd.

tests/model_bench.test has the bench's cases, among them a run at ss, 1.95 V, -40 C on the schematic, and tests/checker/model_check.py recomputes the prediction at tt, 1.8 V, 27 C and at ss, 1.95 V, -40 C in numpy from the same tables, gm = (gm/ID) ID of the core and the divider 1 / (1 + R gds) of the sink, each by its own interpolation.

## Current and size

The unit takes 86 uA at tt, against 30 uA in the plan. The folded output needs the 17.5 uA loads, because the cascodes must carry the peak difference current of 7.5 uA a side (10.4 uA at ff) without running dry, and the core overdrive of 0.7 V that the linearity asks for costs 2 x 16 uA for 50 uA/V. The cell is 45.3 x 78.3 um and its extracted netlist holds 36 devices (26 transistors, 8 resistor segments, 2 capacitors), against 70 devices planned for the whole integrator2. Both budgets must be revisited when the number of units of the integrator is fixed.

The architecture names nfet_01v8 and pfet_01v8 as the core transistors. The core and the p cascodes are pfet_01v8_lvt: a pfet_01v8 core needs its gates near 0.3 V, where the shift sinks leave the saturation at the negative peaks at ss.

## Open points

- Tuned to 50 uA/V, the HD3 at 0.3 V misses -57 dB at ss and ff (Tuning above), pending as tafso:gm_unit:tuned_linearity.
- The bias cell's replica loop sets the shift current (bias note, Gm loop), but the model rows still measure and predict the unit at the sizing's fixed currents, pending as tafso:gm_unit:replica_bias.
- The current (86 uA at tt) and the extracted device count (36) are over the plan's budgets.
- No noise analysis was run, and no xschem schematic was drawn.
