# Quantizer comparator

The 3-bit flash quantizer uses seven copies of one comparator, clocked at 64 MHz (Ts = 15.625 ns). The comparator samples on the rising clock edge, and the latch bank that follows reads q on the falling edge, so a decision has half a period (7.8 ns). The threshold is zero differential input, and the ladder shifts the input levels of each comparator.

## Circuit

The core is a StrongARM latch. A clocked nfet tail (TAIL) feeds the nfet input pair (INP, INN), whose drains fn and fp feed the cross-coupled nfets (LNP, LNN) and pfets (LPP, LPN). Four reset pfets pull outn, outp, fn and fp to vdd while the clock is low. A NAND gate and an inverter form the gated clock clkg = clk AND en.

Each latch output drives one NAND2 buffer, sn = nand(outn, vdd) and sp = nand(outp, en), and the buffers set a NOR SR latch, q = nor(sp, qb) and qb = nor(sn, q). The buffers load outn and outp equally, and both return to the same state in every reset phase, so the stored decision never reaches the latch nodes. An earlier version with NAND3 gates directly on outn and outp showed about 1 mV of hysteresis (9 mV with its first sizes), because the input capacitance of those gates depends on the stored state.

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode 0.9 V |
| clk | in | 64 MHz clock, the rising edge samples |
| en | in | enable, active high |
| q, qb | out | decision, q is high when inp > inn |
| vdd, vss | supply | 1.8 V nominal |

While clkg is low the latch is in reset and draws no static current. On the rising edge of clkg the tail turns on, the pair discharges fn and fp at a rate set by the input, and the cross-coupled pair regenerates once outn and outp have dropped by about one threshold. When inp > inn, outn falls first, sn rises and q is set. During reset both buffers output low and the SR latch holds. With en low, clkg stays low and sp is forced high, so q = 0, qb = 1 and the core stays in reset.

The schematic is cells/comparator.spice, written by `bin/tafso netlist comparator cells/comparator.spice` from the COMPARATOR section of design/sizes.tcl. Each finger is a separate instance with the junction area of a lone finger, as Magic extracts it, so the schematic draws its mismatch finger by finger like the layout.

## Sizes

| Group | Devices | Model | w (um) | l (um) | nf |
|---|---|---|---|---|---|
| pair | INP, INN | nfet_01v8 | 4.0 | 0.25 | 8 |
| tail | TAIL | nfet_01v8 | 3.0 | 0.15 | 1 |
| latch_n | LNP, LNN | nfet_01v8 | 2.0 | 0.15 | 1 |
| latch_p | LPP, LPN | pfet_01v8_hvt | 4.0 | 0.5 | 1 |
| reset | ROP, RON, RFP, RFN | pfet_01v8_hvt | 0.5 | 0.15 | 1 |
| gate_n, gate_p | clock gate | nfet_01v8, pfet_01v8_hvt | 1.26, 2.52 | 0.15 | 1 |
| buffer_n, buffer_p | output buffers | nfet_01v8, pfet_01v8_hvt | 0.84, 0.84 | 0.15 | 1 |
| sr_n, sr_p | SR latch | nfet_01v8, pfet_01v8_hvt | 0.84, 2.52 | 0.15 | 1 |

The schematic has 47 devices, 16 of them pair fingers. Every pfet is a high-threshold device, because vdd stays on in sleep and a minimum-length pfet_01v8 would leak.

## Sizing

### Offset

The kit models mismatch as a threshold shift drawn for each instance, with a standard deviation of A / sqrt(w l) (w and l in um). For nfet_01v8, A = 3.356 mV um, multiplied by the geometry factor

g(w, l) = (0.992 + 0.064/l) (0.965 + 0.245/w) (0.999 + 0.056/(w l)).

For pfet_01v8_hvt, A = 5.5 mV um without a geometry factor. A side of nf fingers averages nf independent draws, and the difference between the two sides is sqrt(2) times a side.

The sensitivity is the trip-point shift per threshold shift of one side, found with a 10 mV source in series with the gate of every finger of that side on the schematic at tt (`tclsh benches/design/comparator.tcl sensitivity -corner tt`).

| Group | Finger sigma (mV) | Pair difference (mV) | Sensitivity | At the input (mV) |
|---|---|---|---|---|
| pair | 4.53 | 2.27 | 1.000 | 2.27 |
| latch_n | 11.2 | 15.9 | 0.059 | 0.94 |
| latch_p | 3.89 | 5.50 | -0.004 | 0.02 |
| reset, output buffers | | | 0.004 or less | |

The root sum of squares is 2.46 mV. The extracted cell over 30 seeds gave 1.9 to 2.1 mV (Results), which is within the scatter of a 30-sample sigma (about 13 %) of the prediction plus the sampling error of the small latch term. The pair dominates, so the latch devices stay short and fast. The total pair width (32 um a side) sets the offset, and the short 0.25 um length keeps the gate area and the input capacitance moderate.

### Speed and current

The decision time was first dominated by the clock gate and the SR latch, which had been kept at minimum width to limit the hysteresis of the earlier topology. With the buffers in place they were widened, and the tail went from 1 to 3 um. On the extracted cell at ss with a fixed 10 mV input, the decision splits as below (`stages -corner ss -netlist build/extracted/comparator.spice`). The previous sizes are those of the first layout with buffers (tail 1 um, clock gate 0.42/0.84 um, SR latch 0.42/0.84 um, buffers 0.42 um), extracted from that layout.

| Stage | Previous sizes (ns) | Current sizes (ns) | Current, schematic (ns) |
|---|---|---|---|
| clk to clkg | 0.53 | 0.24 | 0.12 |
| clkg to outn (integration and regeneration) | 1.34 | 0.58 | 0.40 |
| outn to sn (buffer) | 0.68 | 0.35 | 0.16 |
| sn to q (SR latch) | 0.89 | 0.45 | 0.08 |
| total | 3.45 | 1.62 | 0.75 |

The wiring and junction capacitance of the layout doubles the delay of the schematic, mostly in the logic, so the logic was sized on the extracted cell. The supply current is the charge of the switched node capacitances, so it does not follow a bias current.

## Results

Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C) and ff (1.95 V, -40 C), and the input common mode is 0.9 V. Every figure is for the extracted layout (build/extracted/comparator.spice from `signoff extract signoff/modulator.toml comparator` at commit a79dfab) unless the run says schematic.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Offset sigma, 30 seeds (mV) | 1.99 | 2.11 | 1.88 | sign-off |
| Offset mean, 30 seeds (mV) | -0.69 | -0.63 | -0.73 | sign-off |
| Offset range, 30 seeds (mV) | -4.50 to 2.75 | -4.75 to 3.25 | -4.25 to 2.50 | sign-off |
| Hysteresis, 30 seeds (mV) | 0 or -0.5 | 0 or -0.5 | 0 or -0.5 | sign-off |
| Offset without mismatch (mV) | 0 | 0 | 0 | nominal |
| Decision time at 1 mV (ns) | 1.32 | 1.96 | 0.98 | timing |
| Decision time at 10 mV (ns) | 1.11 | 1.60 | 0.85 | timing |
| Supply current, 1 mV input (uA) | 26.1 | 24.8 | 26.7 | timing |
| Cin in reset (fF) | 34.0 | 33.5 | 34.8 | cin |
| Cin after the decision (fF) | 74.2 | 72.6 | 76.0 | cin |

The sign-off figures are from `signoff run signoff/modulator.toml` in a clean clone of commit a79dfab (run by .ci/run), which passed the row at 2.115 mV, its worst corner being ss. The bench resolves 0.25 mV, so a hysteresis of -0.5 mV is one ramp step. The nominal offset is from `signoff sim signoff/modulator.toml comparator_offset --corner C --samples 0` on the same layout, and a finer ramp of 0.1 mV steps gave -0.05 mV at every corner (doc/layout.md, Offset).

At ss the decision at 1 mV (10 mV) takes 3.43 ns (2.99 ns) with a 0.7 V common mode and 1.82 ns (1.45 ns) with 1.1 V (`timing -corner ss -vcm 0.7` and `-vcm 1.1`). The quantizer should therefore keep its comparator inputs at 0.9 V or above.

With en low and the clock running, the supply current is 1.55 nA at ff, 1.95 V and 85 C and 1.05 nA at tt, and q stays below 0.02 % of vdd (`sleep -corner ff -temp 85`, `sleep -corner tt`). The static leakage at ff and 85 C is 0.46 nA with the clock low and 0.50 nA with it high.

## Checks of the figures

- Offset: the kit's mismatch constants and the measured sensitivities predict 2.46 mV, against 1.9 to 2.1 mV over 30 seeds (Sizing).
- Decision time: two decks agree at ss on the extracted cell with 10 mV input, 1.60 ns from the timing deck (alternating input) and 1.62 ns from the stages deck (fixed input).
- Input capacitance: after the decision the pair is in strong inversion, and its gate area of 8 um2 per side at 8.3 fF/um2 gives 66 fF before overlap and wiring, against 74.2 fF simulated at tt.
- Sleep current: no second calculation was made. The power-down row will measure the quantizer in the stage.

## Runs

Every design run starts from the repository root with PDK_ROOT set, and has the form `tclsh benches/design/comparator.tcl KIND -corner CORNER [options]`. The runs above added `-netlist build/extracted/comparator.spice -out build/design/extracted`. The runner copies the deck of the kind into the output folder, sets the model section, supply, temperature, common mode and seed, runs at most four ngspice jobs at a time on one thread each, and prints one line per run. A run that fails, prints an ngspice error or prints no figure makes the runner exit non-zero.

| Kind | Deck | Figures |
|---|---|---|
| offset | benches/design/comparator_offset_mc.sp | trip points, offset, hysteresis for each seed, with the mean and sigma |
| sensitivity | benches/design/comparator_offset_mc.sp | trip-point shift for a 10 mV gate source on one side of each group (schematic only) |
| timing | benches/design/comparator_timing.sp | decision time at 1 mV and 10 mV, supply current while converting |
| stages | benches/design/comparator_stages.sp | delay of each stage at a fixed 10 mV input |
| cin | benches/design/comparator_cin.sp | input capacitance at inp in reset and after the decision |
| sleep | benches/design/comparator_sleep.sp | supply current with en low, static leakage, state of q and qb |

The offset deck finds each trip point by bisection over the differential input between -40 mV and +40 mV, ten halvings to 78 uV. It is the quick design check; the row is judged by benches/comparator_offset.sp (doc/comparator_offset.md). The timing deck alternates the sign of the input every period, so q or qb toggles at each decision, and the delay runs from the 50 % point of the rising clock to the first of q or qb crossing vdd/2. The supply current is averaged over whole periods and leaves out the clock source. The sleep deck integrates the supply charge on a small capacitor, because the clock feedthrough peaks are far larger than the leakage. Cin is the imaginary part of the inp admittance at 1 MHz.

## Open points

- The supply current is 25 to 27 uA, above the 20 uA per comparator of the plan's quantizer budget. Seven comparators take about 0.19 mA, which leaves 0.16 mA of the quantizer's 0.35 mA for the ladder.
- The decision at 1 mV with a 0.7 V input common mode takes 3.4 ns at ss. It is inside the half period, but the margin shrinks, so the quantizer's common mode is a choice for the quantizer issue.
