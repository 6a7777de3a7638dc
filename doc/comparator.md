# Quantizer comparator

The 3-bit flash quantizer uses seven copies of one comparator, clocked at 64 MHz (Ts = 15.625 ns). The comparator samples on the rising clock edge, and the latch bank that follows reads q on the falling edge, so a decision has half a period (7.8 ns). The threshold is zero differential input, and the ladder shifts the input levels of each comparator.

The cell is the lean version that the device budget of the stage asks for: 29 devices in the schematic and 31 extracted with the two pair dummies, where the previous cell had 47 and 49. It takes the gated clock from one gate shared by the seven comparators in the quantizer, and its pair is sized for an offset sigma near 5 mV instead of 2 mV.

## Circuit

The core is a StrongARM latch. A clocked nfet tail (TAIL) feeds the nfet input pair (INP, INN), whose drains fn and fp feed the cross-coupled nfets (LNP, LNN) and pfets (LPP, LPN). Four reset pfets pull outn, outp, fn and fp to vdd while clkg is low.

Each latch output drives one NAND2 buffer, sn = nand(outn, vdd) and sp = nand(outp, en), and the buffers set a NOR SR latch, q = nor(sp, qb) and qb = nor(sn, q). The buffers load outn and outp equally, and both return to the same state in every reset phase, so the stored decision does not reach the latch nodes through them. An earlier version with NAND3 gates directly on outn and outp showed about 1 mV of hysteresis, because the input capacitance of those gates depends on the stored state.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode 0.9 V |
| clkg | in | gated clock (clk AND en) from the quantizer's shared gate, the rising edge samples |
| en | in | enable, active high |
| q, qb | out | decision, q is high when inp > inn |
| vdd, vss | supply | 1.8 V nominal |

While clkg is low the latch is in reset and draws no static current. On the rising edge of clkg the tail turns on, the pair discharges fn and fp at a rate set by the input, and the cross-coupled pair regenerates once outn and outp have dropped by about one threshold. When inp > inn, outn falls first, sn rises and q is set. During reset both buffers output low and the SR latch holds.

With en low the shared gate holds clkg low, so the core stays in reset and draws only leakage, and sp is forced high, so q = 0 and qb = 1 whatever the inputs do. The cell relies on the gate for the first half of this: a clkg that kept toggling with en low would clock the core, although q would still stay low.

The schematic is cells/comparator.spice, written by `bin/tafso netlist comparator cells/comparator.spice` from the COMPARATOR section of design/sizes.tcl. Each finger is a separate instance with the junction area of a lone finger, as Magic extracts it, so the schematic draws its mismatch finger by finger like the layout.

## Sizes

| Group | Devices | Model | w (um) | l (um) | nf | Previous cell |
|---|---|---|---|---|---|---|
| pair | INP, INN | nfet_01v8 | 5.0 | 0.2 | 2 | 4.0 / 0.25, nf 8 |
| tail | TAIL | nfet_01v8 | 3.0 | 0.15 | 1 | same |
| latch_n | LNP, LNN | nfet_01v8 | 2.0 | 0.15 | 1 | same |
| latch_p | LPP, LPN | pfet_01v8_hvt | 2.0 | 0.15 | 1 | 4.0 / 0.5 |
| reset | ROP, RON, RFP, RFN | pfet_01v8_hvt | 0.5 | 0.15 | 1 | same |
| buffer_n, buffer_p | output buffers | nfet_01v8, pfet_01v8_hvt | 0.84, 0.84 | 0.15 | 1 | same |
| sr_n, sr_p | SR latch | nfet_01v8, pfet_01v8_hvt | 0.84, 2.52 | 0.15 | 1 | same |
| gate_n, gate_p | clock gate | | | | | 1.26, 2.52 / 0.15, moved to the quantizer |

Every pfet is a high-threshold device, because vdd stays on in sleep and a minimum-length pfet_01v8 would leak.

## Sizing

### Offset

The kit models mismatch as a threshold shift drawn for each instance, with a standard deviation of A / sqrt(w l) (w and l in um). For nfet_01v8, A = 3.356 mV um, multiplied by the geometry factor

g(w, l) = (0.992 + 0.064/l) (0.965 + 0.245/w) (0.999 + 0.056/(w l)).

For pfet_01v8_hvt, A = 5.5 mV um without a geometry factor. A side of nf fingers averages nf independent draws, and the difference between the two sides is sqrt(2) times a side.

The sensitivity is the trip-point shift per threshold shift of one side, found with a 10 mV source in series with the gate of every finger of that side on the schematic (`tclsh benches/design/comparator.tcl sensitivity -corner C`). The design runner's bisection resolves 0.08 mV, so a sensitivity is good to about 0.008.

| Group | Finger sigma (mV) | Pair difference (mV) | Sensitivity tt, ss, ff | At the input tt, ss, ff (mV) |
|---|---|---|---|---|
| pair | 4.71 | 4.71 | 1.000 | 4.71 |
| latch_n | 11.2 | 15.9 | 0.086, 0.098, 0.074 | 1.36, 1.55, 1.17 |
| latch_p | 10.0 | 14.2 | -0.004, 0.000, -0.004 | 0.06, 0, 0.06 |
| reset, output buffers | | | 0.004 or less | |

The root sum of squares is 4.90 mV at tt, 4.96 mV at ss and 4.85 mV at ff. Two fingers of 5.0/0.2 um a side are the fewest that still give a common centroid in one row (ABBA), and the short length keeps the input capacitance and the kickback low. The extracted cell over 30 seeds gave 4.77 to 4.93 mV (Results), within 2 % of the prediction. The design runner's 30 seeds on the schematic (`offset -corner C`) gave 5.38, 5.48 and 5.34 mV, within the scatter of a 30-sample sigma (about 13 %).

### Speed and current

With the smaller pair the latch nodes carry less capacitance, and the long latch pfets of the previous cell (4.0/0.5 um) became the slowest part of the regeneration. With them, the decision at ss and 1 mV took 2.21 ns on the extracted cell, over the 2 ns limit. Five variants were extracted and timed at ss (`tclsh benches/design/comparator.tcl timing -corner ss -netlist build/extracted/comparator.spice`, each in a scratch copy of the project):

| Change from the first lean sizes | 1 mV at ss (ns) | 10 mV at ss (ns) | supply at ss (uA) |
|---|---|---|---|
| none (latch_p 4.0/0.5) | 2.21 | 1.28 | 13.3 |
| latch_p 2.0/0.15 | 1.43 | 1.09 | 11.5 |
| latch_p 2.0/0.35 | 1.78 | 1.12 | 11.8 |
| latch_n 3.0/0.15 | 2.09 | 1.28 | 13.9 |
| tail 4.5/0.15 | 2.22 | 1.20 | 13.4 |
| pair 2 x 7.0/0.15 | 2.14 | 1.19 | 14.3 |

The short latch pfets were adopted. They are high-threshold devices and sit with zero drain-source voltage in reset, so the change adds no sleep leakage. The supply current is the charge of the switched node capacitances, so it does not follow a bias current. The tail and the reset gates are now charged by the shared gate through the clkg pin, so that part appears as the clock pin current below.

On the extracted cell at ss with a fixed 10 mV input, the decision splits as below (`stages -corner ss -netlist build/extracted/comparator.spice`). The previous cell's figures are from its own extracted layout, where the time ran from the ungated clock.

| Stage | Previous cell (ns) | Lean cell (ns) |
|---|---|---|
| clk to clkg (clock gate, now in the quantizer) | 0.24 | |
| clkg to outn (integration and regeneration) | 0.58 | 0.38 |
| outn to sn (buffer) | 0.35 | 0.30 |
| sn to q (SR latch) | 0.45 | 0.41 |
| total | 1.62 | 1.10 |

## Results

Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C) and ff (1.95 V, -40 C), and the input common mode is 0.9 V. The lean cell's figures are for the extracted layout of commit c368a6f (build/extracted/comparator.spice from `signoff extract signoff/modulator.toml comparator`), and the previous cell's for the extracted layout of commit a79dfab, unless the run says otherwise. The design runs drive the clock pin from an ideal source with 50 ps edges, so the lean cell's decision times start at clkg and leave out the shared gate, while the previous cell's include its own gate.

| Figure | Lean tt | Lean ss | Lean ff | Previous tt | Previous ss | Previous ff | Run |
|---|---|---|---|---|---|---|---|
| Offset sigma, 30 seeds (mV) | 4.84 | 4.93 | 4.77 | 1.99 | 2.11 | 1.88 | sign-off |
| Offset mean, 30 seeds (mV) | 0.55 | 0.60 | 0.49 | -0.69 | -0.63 | -0.73 | sign-off |
| Offset without mismatch (mV) | 0.5 | 0.625 | 0.5 | 0 | 0 | 0 | nominal |
| Hysteresis, 30 seeds (mV) | -0.25 or -0.5 | -0.25 or -0.5 | -0.25 or -0.5 | 0 or -0.5 | 0 or -0.5 | 0 or -0.5 | sign-off |
| Decision time at 1 mV (ns) | 0.95 | 1.43 | 0.71 | 1.32 | 1.96 | 0.98 | timing |
| Decision time at 10 mV (ns) | 0.78 | 1.09 | 0.61 | 1.11 | 1.60 | 0.85 | timing |
| Supply current at 64 MHz, 1 mV input (uA) | 12.3 | 11.5 | 12.8 | 26.1 | 24.8 | 26.7 | timing |
| Clock pin current at 64 MHz (uA) | 1.80 | 1.60 | 1.98 | | | | timing |
| Cin in reset (fF) | 10.1 | 9.9 | 10.3 | 34.0 | 33.5 | 34.8 | cin |
| Cin after the decision (fF) | 19.8 | 19.2 | 20.5 | 74.2 | 72.6 | 76.0 | cin |
| Kickback per decision, each input, 1 mV (fC) | 9.48 | 8.98 | 9.91 | 35.41 | 33.83 | 36.57 | kickback |
| Kickback per decision, each input, 10 mV (fC) | 9.48 | 8.98 | 9.90 | 35.42 | 33.84 | 36.57 | kickback |
| Kickback inp less inn, 1 mV (fC) | -0.023 | -0.018 | -0.022 | -0.23 | -0.20 | -0.25 | kickback |
| Kickback inp less inn, 10 mV (fC) | 0.055 | 0.054 | 0.056 | 0.11 | 0.11 | 0.11 | kickback |

The sign-off figures of the lean cell are from `make signoff` on 2026-12-21 with the bisection bench of the comparator offset note, which passed the row at 4.93 mV, its worst corner being ss. Those of the previous cell are from the sign-off of commit a79dfab with the ramp bench, whose steps of 0.5 mV set the resolution of its hysteresis. The nominal offset is from `signoff sim signoff/modulator.toml comparator_offset --corner C --samples 0`. The kickback of the previous cell was measured on 2026-12-21 with the same deck on its extracted netlist, rebuilt from commit bd89368, whose comparator layout is that of a79dfab.

The kickback is the charge that the ideal input sources deliver to each input between the rising and the falling edge of clkg, and the reset phase returns it (returned charge within 1 % at every corner). Nearly all of it is common mode: the pair's channels form when the tail turns on. The part that depends on the decision (inp less inn) is under 0.06 fC, about a thousandth of one DAC1 unit's charge per period (2.86 uA over 15.6 ns, 45 fC). Seven comparators put about 66 fC on each side of the summing node in every period and take it back in reset, about a quarter of what the previous cell would have.

The supply current of the lean cell leaves out the charge of the tail and reset gates, which the shared gate delivers through clkg (clock pin current, 28 fC a period at tt, or about 16 fF at 1.8 V). Together, 14.1 uA at tt against the previous cell's 26.1 uA with its own gate. Seven comparators then take about 0.1 mA, which leaves 0.25 mA of the quantizer's 0.35 mA for the ladder and the gate.

At ss the decision at 1 mV (10 mV) takes 3.09 ns (2.60 ns) with a 0.7 V common mode and 1.48 ns (0.96 ns) with 1.1 V (`timing -corner ss -vcm 0.7` and `-vcm 1.1`), against 3.43 (2.99) and 1.82 (1.45) ns for the previous cell with its gate. The quantizer should therefore keep its comparator inputs at 0.9 V or above.

With en low, clkg held low and the inputs stepping by 10 mV every half period, the supply current is 0.35 nA at ff, 1.95 V and 85 C, 0.045 nA at ff (-40 C), 0.067 nA at ss and 0.037 nA at tt, and q stays below 0.002 % of vdd (`sleep -corner C`, `sleep -corner ff -temp 85`). The previous cell drew 1.55 nA at ff and 85 C with the clock running into its own gate.

## Checks of the figures

- Offset: the kit's mismatch constants and the measured sensitivities predict 4.90, 4.96 and 4.85 mV, against 4.84, 4.93 and 4.77 mV over 30 seeds in the sign-off (Sizing).
- Decision time: two decks agree at ss on the extracted cell with 10 mV input, 1.09 ns from the timing deck (alternating input) and 1.10 ns from the stages deck (fixed input).
- Input capacitance: after the decision the pair is in strong inversion, and its gate area of 2 um2 per side at 8.3 fF/um2 gives 16.6 fF before overlap and wiring, against 19.8 fF simulated at tt.
- Kickback: a second copy of the cell in the same deck has each input held on 10 pF, and the charge that the capacitor gives up over the evaluation phase is the kickback. At tt and 10 mV it gives 9.59 fC against 9.51 fC from the source current on inp, and within 1 % at every corner. tests/design_runner.test repeats the comparison on the schematic at tt within 5 %, with the returned charge of the reset phase. As a hand figure, the channel charge of the pair in strong inversion is about Cox W L (VGS - VT) = 8.3 fF/um2 x 2 um2 x 0.5 V = 8.3 fC a side, before overlap.
- Clock pin current: 28 fC a period at tt is 15.6 fF at 1.8 V. The gates of the tail (3.0/0.15 um) and the four reset pfets (0.5/0.15 um) hold about 6 fF of oxide at 8.3 fF/um2, their overlaps about 2.5 fF at the nfet model's 0.245 fF/um a side, and the clkg wiring 7.2 fF in the extraction, about 16 fF in all.
- Sleep current: the operating point and the charge meter of the sleep deck agree (0.3529 and 0.3529 nA at ff, 85 C). No hand calculation was made. The power-down row will measure the quantizer in the stage.

## Runs

Every design run starts from the repository root with PDK_ROOT set, and has the form `tclsh benches/design/comparator.tcl KIND -corner CORNER [options]`. The runs above added `-netlist build/extracted/comparator.spice -out DIR`. The runner copies the deck of the kind into the output folder, sets the model section, supply, temperature, common mode and seed, runs at most four ngspice jobs at a time on one thread each, and prints one line per run. A run that fails, prints an ngspice error or prints no figure makes the runner exit non-zero.

| Kind | Deck | Figures |
|---|---|---|
| offset | benches/design/comparator_offset_mc.sp | trip points, offset, hysteresis for each seed, with the mean and sigma |
| sensitivity | benches/design/comparator_offset_mc.sp | trip-point shift for a 10 mV gate source on one side of each group (schematic only) |
| timing | benches/design/comparator_timing.sp | decision time at 1 mV and 10 mV, supply current while converting, clock pin current |
| stages | benches/design/comparator_stages.sp | delay of each stage at a fixed 10 mV input |
| cin | benches/design/comparator_cin.sp | input capacitance at inp in reset and after the decision |
| kickback | benches/design/comparator_kickback.sp | charge into each input per decision at 1 mV and 10 mV, with the held-input check and the returned charge |
| sleep | benches/design/comparator_sleep.sp | supply current with en low, static leakage, state of q and qb |

The offset deck finds each trip point by bisection over the differential input between -40 mV and +40 mV, ten halvings to 78 uV. It is the quick design check; the row is judged by benches/comparator_offset.sp (comparator offset note). The timing deck alternates the sign of the input every period, so q or qb toggles at each decision, and the delay runs from the 50 % point of the rising clock to the first of q or qb crossing vdd/2. The supply current is averaged over whole periods and leaves out the clock source. The clock pin current is the charge that the clock source delivers while it is high, over one period. The sleep deck integrates the supply charge on a small capacitor, because the displacement currents of the input steps are far larger than the leakage. Cin is the imaginary part of the inp admittance at 1 MHz.

## Open points

- The lean cell's hysteresis is about -0.4 mV on the extracted layout (design runner, seeds 1 to 4 at tt), against about -0.2 mV for the previous cell, and 0 on the schematic. It is 0.2 % of the quantizer step. The coupling that carries the stored decision into the latch was not traced.
- The nominal offset of the extracted cell is +0.5 to +0.6 mV, where the previous cell read 0 (comparator layout note, Offset).
- The decision at 1 mV with a 0.7 V input common mode takes 3.1 ns at ss. It is inside the half period, but the margin shrinks, so the quantizer's common mode is a choice for the quantizer issue.
- The decision times leave out the shared gate. Its delay and the skew between the seven clkg loads belong to the quantizer.
