# Quantizer comparator

The 3-bit flash quantizer uses seven copies of one comparator, clocked at 64 MHz (Ts = 15.625 ns). The comparator samples on the rising clock edge, and the latch bank that follows reads q on the falling edge, so a decision has half a period (7.8 ns). The threshold is zero differential input. The ladder shifts the input levels of each comparator.

## Circuit

The core is a StrongARM latch. A clocked nfet tail (TAIL) feeds the nfet input pair (INP, INN), whose drains fn and fp feed the cross-coupled nfets (LNP, LNN) and pfets (LPP, LPN). Four reset pfets pull outn, outp, fn and fp to vdd while the clock is low. A NAND gate and an inverter form the gated clock clkg = clk AND en. An SR latch of two NAND3 gates holds the decision for the whole period (q = nand3(outn, qb, vdd), qb = nand3(outp, q, en)).

| Port | Direction | Function |
|---|---|---|
| inp, inn | in | differential input, common mode 0.9 V |
| clk | in | 64 MHz clock, the rising edge samples |
| en | in | enable, active high |
| q, qb | out | decision, q is high when inp > inn |
| vdd, vss | supply | 1.8 V nominal |

While clkg is low the latch is in reset and draws no static current. On the rising edge of clkg the tail turns on, the pair discharges fn and fp at a rate set by the input, and the cross-coupled pair regenerates once outn and outp have dropped by about one threshold. When inp > inn, outn falls first and sets q. During reset both outputs are high, so the SR latch keeps its state. With en low, clkg stays low and qb is forced high, so q = 0 and the core stays in reset.

The schematic is cells/comparator.spice, written by `bin/tafso netlist comparator cells/comparator.spice` from the COMPARATOR section of design/sizes.tcl. Each finger is a separate instance.

## Sizes

| Group | Devices | Model | w (um) | l (um) | nf |
|---|---|---|---|---|---|
| pair | INP, INN | nfet_01v8 | 8.0 | 0.25 | 4 |
| tail | TAIL | nfet_01v8 | 1.0 | 0.15 | 1 |
| latch_n | LNP, LNN | nfet_01v8 | 2.0 | 0.15 | 1 |
| latch_p | LPP, LPN | pfet_01v8_hvt | 4.0 | 0.5 | 1 |
| reset | ROP, RON, RFP, RFN | pfet_01v8_hvt | 0.5 | 0.15 | 1 |
| logic_n | clock gate and SR latch nfets | nfet_01v8 | 0.42 | 0.15 | 1 |
| logic_p | clock gate and SR latch pfets | pfet_01v8_hvt | 0.42 | 0.15 | 1 |

The cell has 35 devices, 17 in the StrongARM core and 18 in the logic. Every pfet is a high-threshold device, because vdd stays on in sleep.

## Sizing

### Offset

The kit models mismatch as a threshold shift drawn for each instance. Its standard deviation is A / sqrt(w l) with w and l in um. For nfet_01v8, A = 3.356 mV um, multiplied by the geometry factor

g(w, l) = (0.992 + 0.064/l) (0.965 + 0.245/w) (0.999 + 0.056/(w l)).

For pfet_01v8_hvt, A = 5.5 mV um without a geometry factor. Both constants are in the matching-constant section of the kit's global model parameters. A side of nf fingers averages nf independent draws, so its deviation is the finger's divided by sqrt(nf), and the difference between the two sides is sqrt(2) times a side.

The sensitivity column below is the trip point shift per threshold shift of one side. We measured it with a 10 mV source in series with the gate of every finger of that side, on the nominal tt models.

| Group | Finger sigma (mV) | Side sigma (mV) | Pair difference (mV) | Sensitivity | At the input (mV) |
|---|---|---|---|---|---|
| pair | 3.03 | 1.51 | 2.14 | 1.000 | 2.14 |
| latch_n | 11.2 | 11.2 | 15.9 | 0.051 | 0.81 |
| latch_p | 3.89 | 3.89 | 5.50 | -0.008 | 0.04 |
| reset (outputs and fn, fp) | | | | below 0.008 | |
| SR latch inputs | | | | below 0.008 | |

The root sum of squares is 2.29 mV, close to the 2.2 to 2.3 mV of the Monte Carlo runs. The pair dominates, so the latch devices stay short and fast. With the previous sizes (pair 2.0/0.5 with 4 fingers) the pair alone gave 3.05 mV.

### Hysteresis

The NAND3 inputs of the SR latch sit directly on outn and outp, and their gate capacitance depends on the stored state. The input nfet of the gate whose output is low has its source tied to vss through the stack and its channel formed, while the other one has a floating source. The output node that holds the previous decision is therefore loaded more and falls later, which favours the previous decision. With the previous sizes the offset run at tt gave a mean hysteresis of 9.26 mV (and an offset sigma of 4.49 mV), so a 1 mV input could not toggle q.

Four sizing choices reduce it:

- logic_n and logic_p at the minimum width (0.42 um) shrink the state-dependent capacitance.
- A wide pair (32 um per side) puts more capacitance on fn and fp. The integration phase lasts longer and the input gains more before outn and outp move. The total width counts, not W/L, so a length of 0.25 um keeps the gate area and Cin moderate.
- A single 1 um tail finger keeps the pair at a low overdrive.
- The 4/0.5 latch pfets add capacitance on outn and outp.

The hysteresis is now about 1 mV at every corner. It still lengthens the decision at 1 mV input, because the effective overdrive is the input minus half the hysteresis.

### Speed and current

The decision time is well inside half a period, so we spent the margin on hysteresis. A wider tail speeds the comparator up but raises the hysteresis. The supply current is about 9 uA, below the 20 uA budget, because the charge per decision is set by the node capacitances and not by a bias current.

## Results

These results are for the schematic. The offset figures use the mismatch sections (tt_mm, ss_mm, ff_mm) with `.option seed` 1 to 30, one seed per run. The mean and the sample standard deviation are taken over the 30 seeds. The other figures use the nominal sections. Corners are tt (1.8 V, 27 C), ss (1.62 V, 85 C) and ff (1.95 V, -40 C), and the input common mode is 0.9 V.

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Offset sigma (mV) | 2.21 | 2.27 | 2.20 | offset |
| Offset mean (mV) | 0.15 | 0.15 | 0.15 | offset |
| Hysteresis, mean of 30 seeds (mV) | 1.04 | 0.96 | 1.04 | offset |
| Decision time at 1 mV (ns) | 0.81 | 1.26 | 0.57 | timing |
| Decision time at 10 mV (ns) | 0.62 | 0.92 | 0.46 | timing |
| Supply current, 1 mV input (uA) | 9.41 | 9.14 | 9.46 | timing |
| Supply current, 10 mV input (uA) | 9.08 | 8.89 | 9.07 | timing |
| Cin in reset (fF) | 27.2 | 26.6 | 27.9 | cin |
| Cin after the decision (fF) | 69.3 | 68.0 | 70.8 | cin |

The offset at other input common modes was run at tt with seeds 1 to 10.

| Common mode (V) | Offset sigma (mV) | Offset mean (mV) | Hysteresis (mV) | Run |
|---|---|---|---|---|
| 0.7 | 1.81 | 0.30 | 0.93 | offset -vcm 0.7 -seeds 10 |
| 1.1 | 1.89 | 0.37 | 1.14 | offset -vcm 1.1 -seeds 10 |

At ss the decision time at 1 mV (and 10 mV) is 2.04 ns (1.60 ns) with a 0.7 V common mode and 1.14 ns (0.81 ns) with 1.1 V (timing -corner ss -vcm 0.7 and -vcm 1.1).

With en low and the clock running, the supply current at ff, 1.95 V and 85 C is 0.29 nA, and q stays below 0.01 % of vdd (sleep -corner ff -temp 85). The static leakage at the same corner is 0.15 nA with the clock low and 0.16 nA with the clock high. At tt the sleep current is 0.18 nA.

## Runs

Every run starts from the repository root with PDK_ROOT set, and has the form `tclsh benches/design/comparator.tcl KIND -corner CORNER [options]`. The runner copies the deck of the kind into build/design/comparator/, sets the model section, supply, temperature, common mode and seed, runs at most four ngspice jobs at a time on one thread each, and prints one line per run. A run that fails, prints an ngspice error or prints no figure makes the runner exit non-zero.

| Kind | Deck | Figures |
|---|---|---|
| offset | benches/design/comparator_offset_mc.sp | trip points, offset, hysteresis for each seed, with the mean and sigma |
| sensitivity | benches/design/comparator_offset_mc.sp | trip point shift for a 10 mV gate source on one side of each group |
| timing | benches/design/comparator_timing.sp | decision time at 1 mV and 10 mV, supply current while converting |
| cin | benches/design/comparator_cin.sp | input capacitance at inp in reset and after the decision |
| sleep | benches/design/comparator_sleep.sp | supply current with en low, static leakage, state of q and qb |

The offset deck finds each trip point by bisection over the differential input between -40 mV and +40 mV. Each step is a new transient of two clock periods. The first period decides on a preset input of -40 mV (up trip) or +40 mV (down trip), and the second one decides on the test input. Ten halvings leave a bracket of 78 uV, and its centre is the trip point. The offset is the mean of the up and down trip points and the hysteresis is their difference. This equals a slow ramp in both directions, because every internal node is reset each period and only the SR latch remembers the previous decision. One offset run takes 19 s of CPU time, of which 9 s is spent reading the model library.

The timing deck alternates the sign of the input every period, so q or qb toggles at each decision. The delay runs from the 50 % point of the rising clock to the first of q or qb crossing vdd/2. The supply current is averaged over whole periods, three with 1 mV and four with 10 mV input. The clock source drives only two gates and is not included. The sleep deck integrates the supply charge on a small capacitor, because the clock feedthrough peaks are far larger than the leakage. Cin is the imaginary part of the inp admittance at 1 MHz, with the clock low and with the clock high and a 10 mV input.

## Limitations

- The hysteresis comes from the SR latch loading the latch outputs directly, and sizing cannot remove it. A buffer on each of outn and outp ahead of the SR latch (an inverter each, with the SR latch changed to NOR gates to keep the polarity) would isolate the outputs from the state-dependent load, at the cost of four devices.
- The schematic carries no source or drain junction capacitance, because the netlist writer gives no ad, as, pd or ps. The extracted cell will be slower and draw more current, and its outputs carry more capacitance, so its hysteresis should be lower.
- At ss with a 0.7 V common mode the decision at 1 mV takes 2.04 ns, just above the 2 ns aim. It is still well inside the 7.8 ns half period.
