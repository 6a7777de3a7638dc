# Bias

The bias cell makes every current of the stage from a delta-VBE core. It gives a zero-TC current for the DAC, the ladder and the OTA, and a replica loop sets the unit transconductor's shift current so that the units' Gm roughly follows 1/R of a res_high_po resistor. Enable low turns every branch off, and a ready detector tells the stage when the filtered bias line carries 90 % of its current.

The schematic is cells/bias.spice, written by `bin/tafso netlist bias` from the BIAS section of design/sizes.tcl, and the layout is layout/bias.tcl. The replica takes the unit's own size groups (shift, shift_sink, core, bias_n), so it cannot drift from the unit.

## Ports

| port | direction | description |
|---|---|---|
| en | input | high to run, low to sleep |
| ready | output | high once the filtered line carries 90 % of its final current, low in sleep |
| dac | output | zero-TC current sourced into the DAC's reference, 8.5 uA at tt |
| dac_p | output | copy of dac, sourced into the DAC's short nfet diode, 8.6 uA at tt |
| ladder | output | zero-TC current sourced into the ladder, 8.5 uA at tt |
| ota_ibn | output | current sourced into the OTA's ibn diode, 9.3 uA at tt |
| ota_ibp | output | current sunk from the OTA's ibp diode, 9.7 uA at tt |
| gm_ib | output | current sourced into one unit's ib diode, 1.9 uA at tt |
| gm_it | output | shift current of one unit from the replica loop, sourced into its it diode, 1.8 uA at tt |
| vdd, vss | supply | 1.8 V nominal |

The dac and ladder outputs carry one reference current each. The DAC, the quantizer and integrator2 scale and distribute them in their own mirrors. The DAC takes a second copy at dac_p for its p sources, whose diode sits too near vss for a copy of its n line. ODP, which sources it, is a copy of ODAC on the filtered line vpb. An earlier version sank dac_p through an nfet on the zero-TC line nz, and that copy drifted from 0.99 to 0.92 of dac between -40 and 85 C, because nz and vpb do not track. In sleep the output devices are turned off through their gate lines, and no output pin is pulled to a rail, so the DAC can hold its own gate lines.

## Design

- **Delta-VBE core.** Q1 and the eight Q8 (pnp_05v5_W3p40L3p40, collector and base on vss) carry the currents of PA and PB, a pfet_01v8_lvt mirror. The nfet_01v8_lvt pair NA and NB holds ea and eb together, so R1 (14.4 um of res_high_po_0p35) carries ln(8) UT, about 3.5 uA at tt. The large pnp keeps VBE about 50 mV lower than the 0.68 um one (0.834 against 0.886 V at ss, -40 C and 3.7 uA), which the core needs at 1.62 V and -40 C.
- **VBE branch.** N3 shares the gate of NA at about its current density, so e3 sits at the VBE of Q1 and R3 (four segments of 35 um) carries VBE/R3. P3 is wide (32/1 um), so that N3 keeps some drain-source voltage at 1.62 V and -40 C.
- **Zero-TC sum.** PP copies 0.39 of the PTAT current and PC the VBE current into the nfet diode NZ. NL and PZ turn the sum into the pfet line vz. The weight of PP was set so that the current times a resistor of R3's geometry stays flat from -40 to 85 C at tt (Zero-TC current below).
- **Bias node.** RF (two segments of 30 um) and CF (6 x 6 um MIM to vdd) filter vz into vpb, which drives the zero-TC outputs. The nfet line nz, the replica and the ready detector's reference run from the unfiltered lines.
- **Start-up.** In sleep SU holds k at vdd. After enable the long pair SN and SM pulls k down, and SI lifts vng until the core's copy in SP pulls k back up, at about half of the core current. SI then stays off. k has a static pull-down, so the core also starts when the supply comes up with enable already high.
- **Sleep.** Enable low pulls the pfet gate lines (vpg, v3, vz, vpb, x, rd) to vdd and the nfet lines (vng, nz, dn, nt, yd, y) to vss, opens the divider of the replica's input common mode and takes ready low. Every pfet that sees vdd in sleep is hvt, or at l 0.5 um or more.
- **Replica of the unit.** RSP, RSN, SSP, SSN, CP and CN are copies of the unit's level shift, shift sinks and core. The inputs of both sides sit on vcm, 0.565 vdd from the divider RT and RB. RN and RM copy the two shift sinks, and RA returns their current to vcm through RD, so the divider carries almost no load, also while the shift current settles. DLS and DLP move gp down and gn up by the same current, which puts a differential step of (DLS + DLP) times R on the core gates at the unit's own gate common mode and through the unit's own divider of the shift sinks' output conductance.
- **Gm loop.** x integrates on CX the difference I(CP) - I(CN) less the current of RG. It sets the shift current through PT and MT, the unit's it diode, so Gm settles where Gm (DLS + DLP) R equals I(RG). All three come from the zero-TC lines, and the width of RG sets Gm to 50 uA/V at tt. The loop's gain is low, so Gm R still moves with process and temperature. PL and OL limit the shift current to about twice its need. Without them the loop can run the shift sinks out of saturation, where the core's difference current collapses and x locks at its rail, as the first version of the loop did at its DC operating point.
- **Ready.** YA copies 0.88 of the unfiltered line vz into the diode YD, YN mirrors it onto y, and YB sources the filtered line's copy against it. y rises once the filtered line carries more than 0.88 of the unfiltered one. I1N and I1P set the first inverter's threshold low, where YN is already saturated, and YH holds y up once ready has risen. YH carries about 1.5 uA against the 11 uA of YN at tt (a DC run of YH alone), so by hand the filtered line must fall to about 0.76 of its current to take ready low again. That release point was not simulated.

The cell has 94 devices in the schematic: 64 transistors, nine pnps, 19 resistor segments and two capacitors. The extracted netlist has the same 94 devices and 409 wiring capacitors.

## Layout

The cell is 70.0 x 75.3 um (bias.area_um2 = 5269 um2 in the sign-off run). The 3 x 3 pnp array with Q1 in the centre lies under the vss rail, with NA, NB and N3 on their side beside it under one gate strap, and under them the lines of R3, R1, RF and the replica's RSP and RSN side by side, and the start-up pair SN and SM. The middle holds one n row and one p row with their own taps. ODP sits in the p row beside ODAC and OLAD on the vpb gate rail, and dac_p rises in the column of gp, which ends below the p row. P3 and PC lie end to end over the vdd rail in an n-well of their own, with RT and RB above them, and CF and CX sit over the p row beside the column band. Every pin is labelled on metal in the top cell.

`signoff run signoff/modulator.toml --only drc` passes on the cell, and `signoff extract signoff/modulator.toml bias` matches 94 devices and 11 ports. The area and the wiring capacitance (745.4 fF) come from a sign-off run of a copy of signoff/modulator.toml that holds only the bias's cell, bench, rows and fault. The n row and its tracks are those of the cell before dac_p was added, and the p row's upper channel keeps its 11 tracks, so the cell keeps its height.

## Figures

The figures come from the design runner:

    tclsh benches/design/bias.tcl KIND ?-corner tt|ss|ff|all? ?-netlist FILE? ?-out DIR?

with KIND wake (benches/bias_wake.sp at the sign-off corners), temperature (the same deck at -40, 27 and 85 C), startup (benches/design/bias_startup.sp), gm (benches/design/bias_gm.sp), noise (benches/design/bias_noise.sp) or sleep. Each run uses the sign-off's model includes for its corner and one ngspice thread. The receivers in the decks are the diodes that take each current in the stage (the OTA's BN and BP, the unit's MB and MT), and the dac and ladder pins go into 0.7 V sources. dac_p goes into a 0.65 V source, where the DAC's short nfet diode sits at tt. The extracted netlist is build/extracted/bias.spice from `signoff extract signoff/modulator.toml bias`, run with `-netlist build/extracted/bias.spice`. The static figures of the two netlists agree within 0.05 %, since the extraction adds only capacitance.

### Zero-TC current

Run `tclsh benches/design/bias.tcl temperature`. The full-scale voltage is the dac current times a resistor of R3's geometry at the same corner and temperature, the voltage that the DAC and ladder see across a resistor matched to Rin.

| corner | temp (C) | dac (uA) | dac_p (uA) | dac_p / dac | matched R (kohm) | full scale (V) | supply (uA) |
|---|---|---|---|---|---|---|---|
| tt | -40 | 8.625 | 8.671 | 1.005 | 139.1 | 1.200 | 168.3 |
| tt | 27 | 8.520 | 8.559 | 1.005 | 143.1 | 1.220 | 171.3 |
| tt | 85 | 8.246 | 8.281 | 1.004 | 147.9 | 1.219 | 171.9 |
| ss | -40 | 7.021 | 7.065 | 1.006 | 153.2 | 1.076 | 142.2 |
| ss | 27 | 7.169 | 7.207 | 1.005 | 157.6 | 1.130 | 147.3 |
| ss | 85 | 6.997 | 7.030 | 1.005 | 162.8 | 1.139 | 146.8 |
| ff | -40 | 10.31 | 10.36 | 1.005 | 122.8 | 1.266 | 198.0 |
| ff | 27 | 10.08 | 10.12 | 1.004 | 126.3 | 1.273 | 204.4 |
| ff | 85 | 9.750 | 9.787 | 1.004 | 130.5 | 1.272 | 211.4 |

Over temperature the full scale moves by 1.7 % at tt and 0.6 % at ff. Across the process corners it spreads from 1.139 V (ss) to 1.266 V (ff), which moves the stage's full scale but not the ratio of the thresholds to the DAC. The supply current includes about 48 uA that the outputs deliver at tt and 55 uA at ff, 85 C, so the cell itself takes about 123 uA at tt against the plan's 150 uA, and about 156 uA at ff, 85 C. dac_p now comes from vdd through the bias and adds 8.6 uA at tt and 9.7 uA at ff, 85 C to the supply column against the cell without it.

dac_p stays between 1.004 and 1.006 times dac at every corner and temperature, on the schematic and on the extracted cell (`tclsh benches/design/bias.tcl temperature -netlist build/extracted/bias.spice`). ODP and ODAC share vpb, so the ratio no longer drifts with temperature. The 0.5 % excess comes from the receivers, since ODP's drain sits 50 mV lower than ODAC's.

In the stage the dac pin sits on the DAC's long nfet diode near 1.03 V, not at 0.7 V. With the dac receiver moved to 1.03 V (operating points of the nine temperature decks with enable high, scratch runs outside the runner), ODAC loses 3 to 4.5 % of its current, and dac_p runs 3.1 to 5.3 % above dac, most at ss, -40 C. At each corner that ratio moves by less than 1 % from -40 to 85 C.

At ss, 1.62 V, -40 C the full scale drops to 1.076 V, 4.8 % under ss at 27 C. There the core's PA has 0.17 V of drain-source voltage and N3 0.13 V, so ea and eb part by 12 mV and e3 falls 31 mV under the VBE of Q1. The specification's ss corner is at 85 C, where the branch works, but the industrial range includes this point. It stands on the pending list as tafso:bias:cold_headroom. The first version, with the 0.68 um pnp and P3 at 8/2 um, lost 13 % there.

The replica's input common mode vcm sits 12 to 16 mV under 0.565 vdd (1.005, 0.899 and 1.090 V at tt, ss and ff, 27 C), because RA returns about 5 % less than the replica draws. The trim of RG on the Gm run takes this in at tt.

### Ready and settling

Run `tclsh benches/design/bias.tcl wake`, the deck of the sign-off rows bias_ready and bias_ready_level. Times are from the enable edge.

| corner | netlist | ready (ns) | dac at ready over final | dac within 1 % (ns) | gm_it within 2 % (ns) |
|---|---|---|---|---|---|
| tt, 27 C | schematic | 103.3 | 0.937 | 136.2 | 306.4 |
| ss, 85 C | schematic | 137.4 | 0.942 | 174.2 | 352.2 |
| ff, -40 C | schematic | 76.7 | 0.928 | 101.2 | 297.6 |
| tt, 27 C | extracted | 147.9 | 1.009 | 152.9 | 365.5 |
| ss, 85 C | extracted | 195.4 | 1.008 | 200.0 | 415.6 |
| ff, -40 C | extracted | 110.3 | 1.008 | 112.8 | 409.6 |

The sign-off rows on the extracted cell, from the bias-only sign-off run named under Layout, give the same figures: ready 147.86, 195.44 and 110.25 ns and levels 1.0087, 1.0077 and 1.0077 at tt, ss and ff, against the project rows' 200 ns and 0.9. The plan's window is 100 to 200 ns. Over temperature (`tclsh benches/design/bias.tcl temperature -netlist build/extracted/bias.spice`) the extracted cell's ready stays between 110.3 (ff, -40 C) and 195.4 ns (ss, 85 C), and 184.2 ns at ss, -40 C.

ODP puts a sixth gate on vpb, and ready comes 3.3 to 4.6 ns later on the schematic and 3.8 to 5.0 ns later on the extracted cell than before dac_p was added (99.3, 132.8 and 73.4 ns, and 143.5, 190.4 and 106.5 ns). At ss the extracted cell now keeps 4.6 ns against the 200 ns row. With the n row routed as before dac_p, the dip of the dac current after ready stays under 1 %. At tt the current peaks 1.4 % over its final value 2 ns after ready and dips 0.7 % under it at 168 ns (a scratch copy of the wake deck on the extracted cell), so its 1 % time follows ready closely. At ss that time is 200.0 ns against 195.2 ns before dac_p, later by about as much as ready.

The extraction adds about 45 ns, of which 17 ns at tt is the detector's node y. Its 28.7 fF of wiring charge from the small difference between YB and YN near the threshold, so the extracted cell trips at the final current rather than at 0.94 of it. The same extracted netlist without the wiring capacitance of y gives 130.7, 174.8 and 96.8 ns. The detector's currents (6 um devices, about 13 uA each) and its low inverter threshold were chosen to keep ss under 200 ns on the extracted cell. The first extracted layout, with 1 um detector devices, the default inverter and CF 10 x 10 um, read 274.5 ns at tt and 330.6 ns at ss.

The replica's shift current settles 220 to 300 ns after ready on the extracted cell, because the units' it line (the it diode and the gates of the shift sinks, about 0.46 pF per unit) charges from the limited shift current. It stands on the pending list as tafso:bias:replica_settling, for the wake bench to weigh.

### Replica Gm against 1/R

Run `tclsh benches/design/bias.tcl gm`. One unit transconductor (cells/gm_unit.spice) takes gm_ib and gm_it from the bias, its inputs sit at 0.565 vdd with a differential step of plus and minus 20 mV, and its outputs are held at 0.565 vdd. Gm is the slope of the difference of the output currents. The shift resistor is the unit's own geometry (four segments of 20 um) at the same corner.

| corner | Gm (uA/V) | shift R (kohm) | Gm times shift R |
|---|---|---|---|
| tt | 50.00 | 83.45 | 4.172 |
| ss | 41.24 | 94.88 | 3.913 |
| ff | 58.00 | 71.62 | 4.154 |

These are the three sign-off corners. At ff, 85 C the residual exceeds the plan's 10 %. Gm times R stays within 6.2 % of its tt value at ss and 0.4 % at ff. The rerun with the pfet ODP gives the same figures. At the fixed bias currents of the unit transconductor note (Characterisation), the same product moves by -12 % at ss and +14 % at ff. The cause of the remaining 6 % at ss was not studied. The plan allows a residual of 10 % between the RC and the Gm/C factor.

### Start-up

Run `tclsh benches/design/bias.tcl startup`. Enable is high from the first instant and the transient starts from initial conditions without an operating point (uic): every node at zero, the gate lines at their sleep rails with enable high, the gate lines at the opposite rails, and a half-started core (pfet lines at 1.35 V, nfet lines at 0.7 V). The table gives the time to the last entry of the dac current into 1 % of its final value, on the extracted cell.

| corner | zero | rails | opposite rails | half-started |
|---|---|---|---|---|
| tt | 138.4 ns | 169.9 ns | 102.5 ns | 147.1 ns |
| ss | 185.6 ns | 224.5 ns | 117.4 ns | 184.7 ns |
| ff | 101.0 ns | 149.5 ns | 87.8 ns | 132.8 ns |

Against the cell before dac_p the times move by -12 to +15 ns. Like the wake run's 1 % time, this figure is the last entry into 1 %, so it moves with the peak and the dip around ready as well as with the load on vpb. From every state, on both netlists, the dac current, the shift current and ready reach the wake run's final values (8.520, 6.997 and 10.31 uA of dac current at tt, ss and ff), within 0.02 % for the dac current and 0.7 % for the shift current. The largest shift error, 0.63 %, is ff from the opposite rails on the schematic, where the replica is still settling at the end of the run. The DC operating point of the enabled cell, found without initial conditions, lands on the running state (ea and eb within 12 mV) at the nine points of the temperature table (scratch decks of the same models, not part of the runner).

### Noise

Run `tclsh benches/design/bias.tcl noise`: ngspice's noise analysis of the dac output current from 1 kHz to 100 MHz, integrated by lib/tafso/noise.tcl.

| corner | density at 1 kHz (pA per root Hz) | at 2 MHz | rms from 62.5 kHz to 2 MHz (nA) | relative (ppm) |
|---|---|---|---|---|
| tt | 70.2 | 4.65 | 8.40 | 986 |
| ss | 57.1 | 4.31 | 7.45 | 1064 |
| ff | 88.1 | 5.13 | 9.78 | 949 |

The filter's corner (RF into CF and the gates on vpb, 15 ns) lies well above the band, so the line passes the core's noise. About 0.1 % rms of the reference current in the band is large against the DAC's 0.1 % unit matching and against the 79 dB thermal line of the stage, where it enters as a gain noise of DAC1. The DAC's own gate line filters it further. The budget is open, on the pending list as tafso:bias:reference_noise, for the DAC issue, which designs that line. A filter corner under the band would need a time constant of several microseconds, which the wake-up time forbids.

### Sleep current

Run `tclsh benches/design/bias.tcl sleep`, an operating point with enable low and the receivers connected. The worst point is ff, 85 C, with 98.5 nA. The other corners stay under 16 nA. The tally by device is in the leakage note. The lvt mirrors at l 1 um carry most of it. At ff, 85 C the dac and dac_p pins pass 6.4 and 6.5 nA into their receivers.

## Second calculations

### Zero-TC current

At tt, 27 C the operating point gives VBE(Q1) = 0.7122 V, and the kit's resistors give 15.29 kohm for R1 and 143.15 kohm for R3 (a run of the same corner with each resistor at 1 V). With UT = 25.865 mV at 300.15 K, ln(8) UT = 53.79 mV, so the core carries 3.518 uA, PP adds 6.2/16 of it (1.363 uA), and R3 carries 0.7122 / 143.15 k = 4.975 uA. The hand figure of the zero-TC sum is 6.338 uA.

| quantity | hand (uA) | simulated (uA) | difference |
|---|---|---|---|
| core current, PB | 3.518 | 3.487 | -0.9 % |
| VBE branch, P3 | 4.975 | 4.987 | +0.2 % |
| PTAT share, PP | 1.351 (6.2/16 of PB) | 1.463 | +8.3 % |
| VBE copy, PC | 4.987 (P3) | 5.687 | +14.0 % |
| zero-TC sum, NZ | 6.338 | 7.149 | +12.8 % |

The branches agree with the hand figures within 1 %, but the sum misses the 5 % that the issue asked for. PP and PC carry more than their width ratios because their drains sit at nz (0.75 V), about 1.05 V below vdd, while PB and P3 sit at 0.59 and 0.50 V of source-drain voltage, and lvt pfets at l 1 and 2 um lose that much to channel-length modulation. Four attempts with longer mirrors, each with the sum against the hand figure and the schematic's ready time, show the trade (runs of an earlier sizing with CF 10 x 10 um and the first detector):

| attempt | change | sum against hand | ready, tt / ss / ff (ns) |
|---|---|---|---|
| 1 | P3 and PC 64/2 um | +7.0 % | 183.7 / 229.3 / 145.8 |
| 2 | also PA, PB at 32/4 and PP at 12.4/4 um, CF 7 x 7 um | +5.6 % | 158.0 / 203.3 / 122.0 |
| 3 | P3 and PC 128/4 um, PA, PB, PP at l 4 um | +3.0 % | 320.8 / 380.0 / 263.4 |
| 4 | attempt 3 with CF 5 x 5 um | +3.0 % | 178.2 / 223.1 / 148.4, tripping at 11 % of the final current |

Long mirrors load v3 and vpg, and the lines then settle more slowly than the 200 ns of ready allow. Attempt 4 also shows the detector's limit: it compares the filtered line with the unfiltered one at the same instant, so it measures 90 % of the final current only while vz settles before vpb. The cell keeps the short mirrors, and the miss stands with its best figure within the ready limit, +12.8 %, on the pending list as tafso:bias:zero_tc_hand. A cascode on PP and PC would remove it. It is not drawn in this release. The outputs add two more such gains (NL carries 2.12 times NZ, and the dac output 0.56 times PZ), so the dac pin carries 8.520 uA.

### Ready time

vz comes within 64 mV of its final 1.077 V 76.7 ns after the edge at tt on the extracted cell, when vpb still sits 0.382 V above that final value (wake waveforms of the extracted run). vpb then follows through RF (61.6 kohm) into CF (75.6 fF from an AC run of the kit's model), the gates of the six l 1 um pfets on vpb (23.2 um2, about 0.13 pF) and 32.0 fF of extracted wiring, so tau = 61.6 k x 0.241 pF = 14.8 ns. The output pfets run at gm/I = 6.8 per volt (4/1 um at 8.9 uA, a two-point DC run of the kit's model), so the detector's 0.88 of the current needs vpb within ln(1/0.88) / 6.8 = 18.8 mV of vz. That takes tau ln(382 / 18.8) = 44.6 ns, and the hand estimate of ready is 76.7 + 44.6 = 121 ns. The extracted cell without y's wiring gives 130.7 ns (8 % above the hand figure), and with it 147.9 ns.

## Fault

tests/faults/bias_cap_times_ten.patch sets CF to 18.97 x 18.97 um, ten times its area. The [[fault]] entry bias_cap_times_ten_ready expects it to fail the project row bias_ready, and the bias-only sign-off run catches it: 256.42 to 449.19 ns against 200 ns. The wake runs on the patched cell (`tclsh benches/design/bias.tcl wake -netlist FILE`, with the schematic and the extraction of a patched copy of the tree) give:

| corner | ready, clean (ns) | ready, fault (ns) | ratio | dac at ready over final |
|---|---|---|---|---|
| tt, schematic | 103.3 | 274.7 | 2.7 | 0.898 |
| ss, schematic | 137.4 | 361.2 | 2.6 | 0.906 |
| ff, schematic | 76.7 | 203.1 | 2.6 | 0.883 |
| tt, extracted | 147.9 | 344.0 | 2.3 | 0.942 |
| ss, extracted | 195.4 | 449.2 | 2.3 | 0.946 |
| ff, extracted | 110.3 | 256.4 | 2.3 | 0.932 |

The fault moves ready 2.3 to 2.7 times, not about ten times. CF is only a third of the capacitance on vpb, and the start-up (about 75 ns on the extracted cell) and the detector do not scale with it. A larger CF brought the ratio to 4 to 5, but not within 200 ns on the extracted cell: CF 10 x 10 um with the earlier start-up gave 147.8 ns clean and 658.2 ns with the fault at tt on the schematic, and its extracted cell needed 274.5 ns at tt. With ready near 450 ns at most, the fault would add about 250 ns to the stage's enable-to-valid figure, so it may not fail that limit, which the plan expects of it. Its entry on the enable-to-valid limit comes with the wake bench, and until then it stays on the pending list with these figures.

## Open points

- The hand calculation of the zero-TC sum misses the 5 % asked for, at +12.8 % (tafso:bias:zero_tc_hand), and the output mirrors carry drain-voltage gains of up to 12 %.
- The full scale falls by 4.8 % at ss, 1.62 V, -40 C (tafso:bias:cold_headroom).
- The replica's shift current settles 220 to 300 ns after ready (tafso:bias:replica_settling).
- The reference's noise, 0.1 % rms in the band, is not budgeted (tafso:bias:reference_noise).
- The ten-fold CF moves ready 2.3 to 2.7 times (Fault).
- In the stage dac_p runs 3.1 to 5.3 % above dac, because ODAC's drain sits near 1.03 V and ODP's near 0.65 V (Zero-TC current).
- The extracted cell's ready at ss, 85 C is 195.4 ns, 4.6 ns under the 200 ns row.
- 94 devices against 30 in the plan's device budget (CI budget note).
- No Monte Carlo run was made of the core, the replica or the detector.
