# DAC

The dac cell holds both feedback DACs of the stage. DAC1 feeds the front-end integrator's virtual grounds with seven complementary units, each of which sources a unit current into one side and sinks one from the other. DAC2 feeds the quantizer's summing node with seven n units for the direct term k0. Both take the thermometer code from the latch bank, which changes half a period after sampling, and both switch their units between the two sides and never off, so their currents are NRZ. The units keep their gate lines charged through sleep, so that the DACs come back at their full current at enable without waiting for the lines.

The schematic is cells/dac.spice, written by `bin/tafso netlist dac` from the DAC section of design/sizes.tcl. The layout is layout/dac.tcl.

## Ports

| port | direction | description |
|---|---|---|
| en | input | high to run, low to sleep; connects the sources to the outputs |
| ready | input | the bias's ready; connects the gate lines to their diodes |
| ref_n | input | the bias's dac current, sourced into the n diode |
| ref_p | input | the bias's dac_p current, sourced into the short mirror of the p diode |
| d0 to d6 | input | thermometer code from the latch bank |
| db0 to db6 | input | its complement, switching with d and crossing it at half the supply |
| i1p, i1n | output | DAC1, into the front-end integrator's virtual grounds |
| i2p, i2n | output | DAC2, into the summing node |
| vdd, vss | supply | 1.8 V nominal |

A high bit sinks a DAC1 unit from i1p and sources one into i1n, and sinks a DAC2 unit from i2p instead of i2n.

## Design

- **Sources.** The kit's models stop at l 20 um, so a source is a chain of devices in series. An n source is four nfet_01v8 of 6/20 um and a p source two pfet_01v8 of 30/20 um, for 80 and 40 um of channel. The devices of a source sit at mirror positions of its array, so that its centroid is the array's centre. In strong inversion the current's spread at a fixed current falls with the total channel length alone, not with the width. Two n devices in series (4/20 um each) gave a unit spread of 0.106 % at ff on the extracted cell, over the 0.1 % that the sources are sized for (Matching below).
- **Lines.** The n diode ND is three n sources in parallel, so a unit carries a third of the bias's dac current. It sets the n line gn, about 1.03 V at tt. The p diode PD is three p sources and sets gp, about 0.42 V at tt and 0.20 V at ss, 1.62 V, -40 C. That is too low for a copy of gn to feed it, because an n source needs about 0.45 V of drain voltage. The bias therefore gives a second copy of its filtered line (dac_p), and a short mirror NK and NF (l 8 um) sinks it from PD. The bias's dac_p output carries about 3 % more than its dac output, because ref_p sits near 0.65 V and ref_n near 1.03 V, so NF is 3 % narrower than NK.
- **DAC1.** Each unit has an n source and a p source, each with its own steering pair to i1p and i1n. The steering switches are nfet_01v8_lvt (0.42/0.15 um) and pfet_01v8_lvt (0.84/0.35 um). Regular devices do not pass 0.9 V at ss, 1.62 V, -40 C: an nfet switch there has a threshold of 0.96 V with its body effect, and the ones we first drew dropped 0.27 V of the n source's drain headroom.
- **DAC2.** Each unit is an n source with a steering pair to i2p and i2n. Its sources are the same as DAC1's, so DAC2 carries the same unit current. Two p returns, RP and RN, each carry 3.5 units into i2p and i2n, so the summing node's common mode does not move with the DACs.
- **Parking.** In sleep the sources stay on their held gates, with their drains cut off from the outputs by the park switches. The n sides of each DAC share one nfet_01v8_lvt switch per output (8/0.15 um). Every p source has its own pfet_01v8_lvt switch (2/2 um). A shared p switch drops a voltage that follows the code, which moves the large drains of all p sources with it and left a slow tail after every transition (Glitch below). The p switches are long because an lvt pfet at l 0.35 um leaks 248 nA per um of width at ff, 1.95 V, 85 C, and 0.9 nA at l 2 um.
- **Hold switches.** HN (pfet_01v8_lvt, 0.42/1 um, gate readyb) connects gn to ref_n, and HP (nfet_01v8, 0.42/1 um, gate ready) connects gp to pr, the drain of NF. An nfet cannot pass gn at 1.62 V and a pfet cannot pass gp, hence one of each.
- **Diode parking.** The diodes' own drains (nd and pd) are parked like the sources' until ready, by KD (pfet_01v8_lvt, 4/0.35 um, in series with ND) and KE (nfet_01v8, 2/0.35 um). From enable to ready, DNA and DNB run ND into vdd and DPA and DPB run PD into vss (Sleep and wake below). In sleep SN pulls ref_n to vss and SP pulls pr to vdd, so that HN and HP stay well off and the bias's off-state leakage on ref_n has somewhere to go.
- **Returns.** RP and RN are single 51.2/20 um devices on gp. A single 20 um channel carries about 2.5 % more than half as much width on two in series, so they are 2.5 % narrower than 3.5 p sources.

Every pfet that is powered in sleep is at l 0.35 um or more, or hvt. The cell has 161 devices in its schematic.

## Sleep and wake

The lines keep their charge through sleep. In sleep the bias takes ready low and turns its dac and dac_p outputs off. HN and HP then part each line from its reference, and the park switches cut every drain off from the outputs, the diodes' drains included, so that no source has anywhere to send its current. At enable the drains of the sources are switched back onto i1p, i1n, i2p and i2n while the stage still holds its integrators shorted, and the diodes run into the rails. Once the bias's ready rises, the diodes' drains return to their references and HN and HP join the lines to them.

| state | en | ready | source drains | diode drains | lines |
|---|---|---|---|---|---|
| running | high | high | outputs | references | on their diodes |
| sleep | low | low | parked | parked | floating, held by their charge |
| enabled, bias not ready | high | low | outputs, integrators shorted | rails | floating |

When a drain is parked its source's channel leaves saturation, and the extra charge of the channel comes from the floating line. gn falls by 166 mV and gp rises by 103 mV within microseconds of sleep at tt. The charge comes back when the drain returns, so a line returns to its running value only once every drain on it is back where it was. A first version parked the sources alone and left the diodes' drains on their references. Those drains stayed collapsed until the references returned, and the diodes' part of the charge came back only through their own loop, with the line's time constant of 1.1 to 2.0 us (C over g of the droop run). DAC1 then sat about 10 % low from 200 to 500 ns after enable and entered 1 % only 2.9 to 4.4 us after enable at every corner (the same short runs on that netlist). Parking the diodes' drains and running them into the rails from enable to ready gives their charge back together with the sources'. Pulling ref_n to vss and pr to vdd in sleep keeps HN and HP off by a margin: without them both nodes floated, and a second of sleep at ff, 85 C moved gn by +34 mV and gp by -34 mV instead of the figures below.

The runs below are made by `tclsh benches/design/dac.tcl KIND` (short, long, first, droop and trap), on the schematics of the bias and the DAC unless a table says otherwise. The decks instantiate both cells, with the bias's receivers of its wake bench, the code d = 1010101 on the DAC and its outputs into 0.9 V sources. Every deck uses gear integration (Simulator settings below), reltol 1e-4 and a step cap of 500 ps. A 100 ps cap gave the same times within 1 ns. The final currents are those of an operating point of the running stage in the same deck, and every run ends within 3 ppm of them. Times are from the enable edge.

### Short sleep

`tclsh benches/design/dac.tcl short`: the stage runs until 200 ns, sleeps for 1 us and is enabled again.

| corner | ready (ns) | DAC1 at ready | DAC1 within 1 % (ns) | DAC1 within 0.1 % (ns) | DAC2 within 1 % (ns) | DAC2 within 0.1 % (ns) |
|---|---|---|---|---|---|---|
| tt, 27 C | 104.1 | 1.030 | 139.3 | 207.2 | 109.8 | 348.8 |
| ss, 85 C | 138.7 | 1.025 | 172.9 | 479.9 | 136.9 | 1431 |
| ff, -40 C | 77.2 | 1.032 | 108.8 | 163.1 | 81.0 | 110.4 |

DAC1 is 1.7 times its final current 20 ns after enable (3.4 times at ss), while the channels take back their charge, and it is still 2.5 to 3.2 % high at ready. It enters 1 % 31 to 35 ns after ready.

### Long sleep and hold time

`tclsh benches/design/dac.tcl droop` gives each line's capacitance, the diode's conductance and the leakage into the line in sleep, with the lines held at their running voltages. The hold time is the sleep after which that leakage alone moves DAC1 by 1 % or 0.1 %.

| corner | C of gn, gp running (pF) | C/g of gn, gp (ns) | leakage into gn, gp (fA) | sleep within 1 % | within 0.1 % |
|---|---|---|---|---|---|
| tt, 27 C | 41.8, 66.3 | 1549, 1384 | 0.10, -0.65 | 307 s | 31 s |
| ss, 85 C | 41.2, 64.7 | 1991, 1663 | 49.4, -284 | 0.68 s | 68 ms |
| ff, -40 C | 42.6, 68.2 | 1140, 1121 | under 0.11, under 0.05 | more than 1600 s | more than 160 s |
| ff, 85 C | 41.4, 65.5 | 1637, 1390 | 49.4, -285 | 0.81 s | 81 ms |

- The leakage is the reverse current of the hold switches' own diffusions: HN's drain into its n-well at 85 C, and HP's drain into the substrate, which sets the hold time at 85 C.
- The decks lower gmin to 1e-18 S. ngspice's default of 1e-12 S puts 0.4 to 0.9 pA into each line, more than the junctions leak, and would give 0.16 to 0.21 s. At -40 C the operating point converges only down to 1e-16 S, so that row is a bound.
- The kit's fet models carry no gate tunnelling (igcmod and igbmod are 0), so the hold times at 27 C and -40 C are upper bounds from the model.

`tclsh benches/design/dac.tcl long` runs one second of sleep as a transient with a 10 ms step cap, from the running stage at tt, 27 C, ss, 85 C and ff, 85 C. Two wake runs then start from a sleeping operating point with the lines set by .ic: parked at the lines 10 us into the sleep, and slept at the lines after the whole second.

| corner | gn, gp droop over 1 s (mV) | start | ready (ns) | DAC1 at ready | DAC1 within 1 % (ns) | within 0.1 % (ns) |
|---|---|---|---|---|---|---|
| tt, 27 C | 0.002, -0.007 | parked | 104.8 | 1.030 | 147.2 | 2604 |
| tt, 27 C | | slept | 104.8 | 1.030 | 147.3 | 2596 |
| ss, 85 C | 0.82, -3.14 | parked | 139.4 | 1.025 | 185.0 | 3280 |
| ss, 85 C | | slept | 139.4 | 1.038 | 276.3 | 3849 |
| ff, 85 C | 0.81, -3.04 | parked | 88.7 | 1.058 | 145.2 | 1526 |
| ff, 85 C | | slept | 88.7 | 1.070 | 228.8 | 3344 |

At 85 C the transient's droop agrees with the leakage over the sleeping capacitance within 5 %. A second at 85 C leaves DAC1 1.2 to 1.3 % high, which its loop removes with the line's time constant, so the 0.1 % times grow to 3 to 4 us. A long sleep at -40 C was not run.

### First enable

`tclsh benches/design/dac.tcl first` starts without an operating point, every node at 0 V, the supply up and enable rising at 100 ns. The supply's step at the first time point carries gp to vdd through the p sources' gates, so both lines start fully off.

| corner | ready (ns) | DAC1 within 1 % (ns) | DAC1 within 0.1 % (ns) |
|---|---|---|---|
| tt, 27 C | 105.0 | 11960 | 15330 |
| ss, 85 C | 139.6 | 14410 | 18690 |
| ff, -40 C | 77.8 | 9961 | 12610 |

The references charge the lines alone: gp must fall 1.38 V on 67 pF with the 8.3 uA of NF, and gn rise 1.10 V on 42 pF with 8.2 uA. A supply ramp was not simulated.

### What ready must see

After a sleep of up to a second, DAC1 is within 1 % of its current 31 to 35 ns after the bias's ready on the schematic (short sleep) and up to 137 ns after it (slept at ss, 85 C), which is 280 ns after enable at the worst. The stage's ready, which releases the integrators and the latches, must therefore wait for the bias's ready and for 300 ns after enable. For 0.1 % it must wait 0.5 us after a short sleep and 4 us after a second at 85 C. After the first enable following power-up it must wait 15 us, which fails the 1 us enable-to-valid row. The bias's ready detector does not see the DAC's lines, and no cell holds the loop for these times yet. Both are on the pending list (tafso:dac:ready_wait, tafso:dac:first_enable). With 300 ns the stage's enable-to-valid figure, about t_ready plus 36 samples, would be about 0.86 us against the 1 us limit.

### Charge at enable

The integrators are shorted until ready, so only the charge after ready reaches the loop. The table gives each pin's current less its final value, integrated to 1 us after enable, from the enable edge and from ready. One DAC1 unit over one clock period (15.625 ns) carries about 43 fC.

| corner, kind | from enable: i1p, i1n, i2p, i2n (fC) | from ready: i1p, i1n, i2p, i2n (fC) |
|---|---|---|
| tt, short | -69, -634, 696, 463 | -18, -21, 4, 5 |
| ss, short | 25, -532, 775, 533 | -21, -22, -2, 1 |
| ff -40 C, short | -173, -716, 581, 373 | -9, -12, 15, 15 |
| ss, long, slept | -55, -657, 708, 459 | -75, -108, -54, -58 |
| ff 85 C, long, slept | -124, -838, 748, 459 | -115, -169, -83, -89 |

After a short sleep the loop takes at most 22 fC per pin, half a unit period. After a second at 85 C the droop's correction gives up to 169 fC. The switching of the drains puts up to 0.8 pC into a pin before ready, where the shorted integrators take it. The review's estimate for the switched drains of seven 700 um2 units on an ideal held line was about 4 pC.

### On the extracted cells

`tclsh benches/design/dac.tcl short -netlist build/extracted/dac.spice -bias build/extracted/bias.spice` repeats the short sleep on both extracted cells.

| corner | ready (ns) | DAC1 at ready | DAC1 within 1 % (ns) | DAC1 within 0.1 % (ns) | DAC2 within 1 % (ns) |
|---|---|---|---|---|---|
| tt, 27 C | 149.3 | 1.000 | 154.6 | 2487 | 165.3 |
| ss, 85 C | 197.4 | 1.001 | 199.7 | 2408 | 216.0 |
| ff, -40 C | 111.1 | 0.998 | 115.6 | 2149 | 124.0 |

The extracted bias is ready 34 to 59 ns later than the schematic, by which time DAC1's own transient has settled, so DAC1 is within 1 % 2 to 5 ns after ready. The wiring on the diodes' drains (nd 43.5 fF, pd 64.8 fF) then leaves DAC1 up to 0.43 % high, which the lines remove with their time constant, so 0.1 % takes 2.1 to 2.5 us. For a few nanoseconds at the ready edge DAC2 dips to a third of its current. The charge after ready is still small, -10 to -40 fC per pin.

## Unit currents and full scale

The sign-off bench benches/dac_static.sp runs the extracted bias and DAC together at each corner and at -40, 27 and 85 C. Each unit is read from the change of the outputs when its bit alone goes high, so every unit is measured with its own wiring and switches, and the outputs sit at 0.9 V. A DAC1 unit is the mean of its n and p sources. The full scale is 14 units across a res_high_po of 19.6 um standing in for Rin (20.5 kohm at tt), the differential input that the DAC balances. Figures from `signoff run signoff/modulator.toml`:

| corner | ref_n (uA) | ref_p (uA) | DAC1 unit (uA) | DAC2 unit (uA) | DAC1 full scale (uA a side) | full scale (V) | n ratio error (%) | p against n (%) |
|---|---|---|---|---|---|---|---|---|
| tt, -40 C | 8.280 | 8.649 | 2.735 | 2.757 | 19.14 | 0.762 | 0.100 | 1.64 |
| tt, 27 C | 8.172 | 8.570 | 2.720 | 2.721 | 19.04 | 0.779 | 0.109 | 0.09 |
| tt, 85 C | 7.900 | 8.312 | 2.644 | 2.630 | 18.51 | 0.782 | 0.116 | 1.02 |
| ss, -40 C | 6.716 | 7.040 | 2.196 | 2.234 | 15.37 | 0.674 | 0.189 | 3.51 |
| ss, 27 C | 6.842 | 7.213 | 2.263 | 2.277 | 15.84 | 0.714 | 0.170 | 1.21 |
| ss, 85 C | 6.660 | 7.057 | 2.221 | 2.216 | 15.55 | 0.723 | 0.161 | 0.40 |
| ff, -40 C | 9.923 | 10.34 | 3.296 | 3.304 | 23.07 | 0.810 | 0.101 | 0.51 |
| ff, 27 C | 9.685 | 10.13 | 3.237 | 3.225 | 22.66 | 0.818 | 0.113 | 0.73 |
| ff, 85 C | 9.360 | 9.823 | 3.142 | 3.116 | 21.99 | 0.820 | 0.127 | 1.64 |

- With no mismatch the seven units agree to the printed digit at every point (dac_unit_spread, 0.1 % allowed), because extraction with parasitics "c" adds no resistance and every source has the same devices.
- By hand a unit carries a third of its reference, because each diode is three sources of the unit's own size. An n source carries a third of ref_n within 0.19 % (dac_ratio, 1 % allowed). The p sources carry up to 3.5 % more or less than the n sources (dac_balance, 5 % allowed). At ss, -40 C NF's drain sits at 0.20 V, where it gives up 3.5 % against NK. The common-mode current into the virtual grounds is seven times that difference, about 0.5 uA at the worst.
- The full scale is 0.78 V at tt against the plan's 0.8 V, because the bias gives 8.17 uA into the long diode at 1.1 V, 4 % under its 8.52 uA into 0.7 V. It follows the bias's zero-TC current (bias note, Zero-TC current): over temperature it moves by 2.6 % at tt, 1.2 % at ff and 7 % at ss, and across the corners from 0.674 V (ss, -40 C, where the bias runs short of headroom) to 0.820 V. The ladder takes the same current, so the thresholds follow the full scale.
- The DAC draws about 47 uA from vdd at tt: 19 uA through DAC1's p sources, 19 uA through DAC2's returns and 8.6 uA through the p diode. The references come from the bias.

## Matching

The command bench benches/dac_units.tcl runs the extracted DAC at one corner and one mismatch sample, with ideal references, and prints every unit of both DACs. The row dac_unit_sigma holds unit 3's error against the mean of its sample's seven units, as a sigma over 30 seeds at each corner, to the 0.1 % that the sources are sized for. The dac_mismatch row will feed the same unit currents to the behavioural loop.

| corner | unit 3 against its sample's mean, 30 seeds, sigma (%) |
|---|---|
| tt | 0.059 |
| ss | 0.053 |
| ff | 0.069 |

`tclsh benches/design/dac_second.tcl` compares these with a prediction from the kit's threshold mismatch. For each device of a source the kit draws sw_mm_vth0 / sqrt(l w) times the geometry factor of its subcircuit (3.356 mV um for nfet_01v8, 5.856 mV um for pfet_01v8, 0.307 and 0.231 mV for the two sizes). The prediction takes each device's threshold sensitivity from an AC run of a stack with split gates (benches/design/dac_sensitivity.sp). A unit's sigma is half the root sum of squares of its two sources, times sqrt(6/7) against the mean of seven. The measured column is the deviation of all 210 units of 30 seeds from their sample's mean.

| corner | n source (%) | p source (%) | unit against mean, predicted (%) | measured, schematic (%) | measured, extracted (%) |
|---|---|---|---|---|---|
| tt | 0.060 | 0.102 | 0.054 | 0.056 | 0.054 |
| ss | 0.051 | 0.092 | 0.049 | 0.052 | 0.048 |
| ff | 0.075 | 0.117 | 0.064 | 0.065 | 0.063 |

The prediction holds within 7 %. With two 4/20 um devices in series per n source it read 0.085 % against 0.093 % measured at ff on the schematic, and the extracted cell gave 0.106 % on the row. A unit's spread at a fixed current falls with its total channel length, so the n sources now have four devices.

## Glitch

The sign-off bench benches/dac_glitch.sp toggles bit 3 of both DACs every period, driven by an ideal complementary pair of 100 ps ramps that cross at half the supply, and integrates each DAC's differential output over one period after a crossing, less an ideal step at the crossing. A skew between d and db takes charge at every unit transition, which the glitch bench, with its ideal pair, does not see. Figures of the extracted cell from `signoff run`:

| corner | DAC1 rising (fC) | DAC1 falling (fC) | delay (ps) | sum against the step's charge (%) | DAC2 rising, falling (fC) | DAC2 delay (ps) | DAC2 sum (%) |
|---|---|---|---|---|---|---|---|
| tt | 2.654 | -2.647 | 247.3 | 0.0042 | 0.507, -0.508 | 92.5 | 0.0016 |
| ss | 3.253 | -3.245 | 304.7 | 0.0044 | 1.235, -1.235 | 225.4 | 0.00004 |
| ff | 2.762 | -2.752 | 256.7 | 0.0060 | 0.506, -0.508 | 92.3 | 0.0022 |

The two edges carry equal and opposite charges, which is a delay of the whole step, mostly the feedthrough of the code lines through the steering switches' gates. It adds 0.25 to 0.30 ns to the loop's delay of half a period. Only the sum depends on the code, and it is held to 0.1 % of a step's charge over a period (dac_glitch_asymmetry). A first version with one p park switch shared by all p sources gave a delay of 411 ps at tt and 746 ps at ss on the schematic, with a tail that lasted beyond 6 ns, because the code-dependent drop of the shared switch moved the drains of every p source.

## Simulator settings

`tclsh benches/design/dac.tcl trap` steps the drain of a single nfet (3 um wide, gate on an ideal source) from 0 to 0.9 V and compares its current with a static copy, from 100 ns to 1 us after the step.

| l (um) | trap, 1 ns cap: at 100 ns | at 1 us | peak error | trap, 100 ps cap: peak error | gear: peak error |
|---|---|---|---|---|---|
| 1 | 0.998 | 0.999 | 0.002 | 0.0002 | under 1e-12 |
| 8 | 0.965 | 0.957 | 0.044 | 0.0001 | under 1e-12 |
| 20 | 0.787 | 0.817 | 0.221 | 0.051 | under 1e-12 |

The trapezoidal rule rings on the intrinsic charge of long devices wherever an ideal source holds their drain. The error alternates in sign from one step to the next and its mean over the window is 1.000000 at every length, but any single sample can be off by up to the peak. Every DAC deck therefore uses gear. The stage's settings use the trapezoidal rule. Charge integrated on C1 averages the ringing out, but a sampled state does not, so the settings proof with the DAC in the stage must show whether the charge of every period holds, or the stage's benches must take gear (pending tafso:settings:gear).

## Sleep current

`tclsh benches/design/leakage.tcl -cell dac` runs the schematic at ff, 1.95 V, 85 C with enable and ready low and the mid code on the switches. Its operating point is the state after a sleep long enough for the lines to settle where their leakage balances. The cell draws 18.2 nA, 2 nA of it through the stand-ins for the bias's off outputs. The off devices carry 26.6 nA between them, because off devices in series both count (leakage note, Method), most of it in the n park switches (nfet_01v8_lvt 8/0.15 um, 14.3 nA for four) and the p park switches (pfet_01v8_lvt 2/2 um, 12.2 nA for nine). An lvt pfet at l 0.35 um leaks 248 nA per um of width there, which with 4 um wide park switches gave 4.6 uA for the cell in an earlier sizing.

## Layout

The layout is described in the DAC layout note. Both source arrays are common-centroid inside closed rings of dummies, and the centroid check (`make centroid`, centroid check note) finds every source's centroid at 0.000 pitch from its array's centre with no gap in either ring. The cell is 219.2 x 340.1 um (dac.area_um2 = 74579 um2), against the plan's estimate of about 0.03 mm2 for the DAC. The rings and the 80 um n sources take most of it.

## Budgets

| item | plan | this cell |
|---|---|---|
| devices, extracted | 90 | 189 (161 in the schematic and 28 ring dummies) |
| current at tt | 0.1 mA | 47 uA from vdd |
| area | about 0.03 mm2 | 0.075 mm2 |

The device count is on the pending list as tafso:dac:device_budget, and its cost in the stage's T is in the CI budget note.

## Tests

- tests/dac_units.test: the unit currents from the printed currents of each code (known units, the worst deviation in both orders, a missing or garbled current, a dead DAC), the deck that sets each bit alone, the command bench outside signoff, and the second calculation against hand figures.
- tests/dac_benches.test: dac_static.sp and dac_glitch.sp on behavioural stand-ins of the bias and the DAC (tests/cases/dac_standin.spice) with known units, references, a 50 ps delay and 0.35 fC planted on the rising edges only.
- tests/dac_runner.test: the design runner's options and its post-processing of recorded waveforms.
- tests/centroid.test: the centroid check (centroid check note).

## Open points

- The stage's ready must wait 300 ns after enable, and 15 us after the first enable following power-up, for DAC1 to be within 1 % (What ready must see). No cell does yet (tafso:dac:ready_wait, tafso:dac:first_enable).
- The cell has 189 extracted devices against 90 in the plan (tafso:dac:device_budget), and 0.075 mm2 against about 0.03 mm2.
- The stage's trapezoidal settings ring on the DAC's sources (tafso:settings:gear).
- The dac_mismatch row waits for the behavioural loop (modulator:spec:sndr_mismatch), and the halved-unit fault for the sndr bench (tafso:fault:dac_unit_halved).
- The reference's in-band noise (bias note, Noise) is filtered by the lines' poles near 100 and 115 kHz (C/g of gn and gp at tt, Long sleep and hold time), which has not been budgeted against the stage's thermal line.
- At the extracted cell's ready edge DAC2 dips to a third of its current for a few nanoseconds, which reaches the summing node directly.
- Not run: the first enable with a supply ramp, a long sleep at -40 C, codes other than 1010101 in the wake runs, Monte Carlo of the wake, the real OTA's virtual grounds in place of 0.9 V sources, and the long and first runs on the extracted cells.
