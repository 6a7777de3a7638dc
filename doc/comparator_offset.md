# Comparator offset

The row comparator_offset holds the sigma of the comparator's input-referred offset to 10 mV over 30 mismatch samples at tt, ss and ff. We measure it with the bench benches/comparator_offset.sp, which finds the input at which q switches by bisection, once coming from q = 0 (the rising trip) and once from q = 1 (the falling trip). Every trial is a short transient, and all of them run in one ngspice run. The post script benches/comparator_offset_post.tcl turns the record of the trials into the figures, with the trip-point code in lib/tafso/trip.tcl.

## Testbench

The comparator's clock port is driven at 64 MHz with 100 ps edges, en is held high, and q and qb each carry 2 fF. The inputs are driven by two controlled sources around a common mode, so that inp = vcm + vd/2 and inn = vcm - vd/2.

A trial starts from the DC operating point with the clock low, so the latch is in reset. The first rising edge, at 1 ns, decides on a preset input far on the old side (vth - span for the rising search, vth + span for the falling one), and the SR latch holds that decision. During the following low phase vd moves to the test value over 1 ns, and the second rising edge decides on it. The transient stops where the second falling edge starts, 24.4 ns after the start.

| parameter | value | use |
|---|---|---|
| vth | 0 V | threshold of the comparator, and centre of both searches |
| vcm | 0.9 V | input common mode |
| span | 32 mV | each search starts from vth - span to vth + span |
| halvings | 8 | trials in each search |
| period | 15.625 ns | clock period |
| edge | 100 ps | clock rise and fall time |
| start | 1 ns | start of the first rising edge |

q is read twice in every trial. The old decision is q at the last time point before the second rising edge, in the reset phase. The new decision is q and qb at the last time point, after 7.7 ns of the high phase. We read the new decision before the falling edge, because the reset pulls outn and outp high there and the SR latch then keeps, or slowly resolves, whatever level q had. A latch still regenerating at the end of its phase therefore shows up as an undecided q instead of being hidden. Stopping there also saves the reset phase.

Each search tests the middle of its bracket and keeps the half in which q changes. The rising search runs first and the falling one second, which makes 16 trials and 391 ns of transient in all. Between trials the deck sets the DC sources vpreset and vtest with alter, and destroys the trial's plot so that memory does not grow.

The deck writes one line per trial into comparator_offset.txt in the run folder, after two header lines:

| line | fields |
|---|---|
| supply | the supply in V |
| threshold | vth in V |
| rising or falling | vd of the test edge, q before the test edge, q and qb after the decision, all in V |

ngspice's echo writes every number with six significant digits. The deck itself prints no line of the form name = number, so the post script's two lines are the only figures of a run.

## Figures

| figure | definition |
|---|---|
| offset_mv | mean of the rising and falling trip points, less vth |
| hysteresis_mv | rising trip point less falling trip point |

A level counts as 1 above 75 % of the supply and as 0 below 25 %. After the decision q must be 1 with qb 0, or the reverse. The trials are grouped by direction, so their order in the record does not matter. In each direction the trip point lies halfway between the highest input that gave q = 0 and the lowest input that gave q = 1.

A positive offset means that the comparator needs inp - inn above vth to switch q high. A source of +V in series with the comparator's inp therefore moves offset_mv by -V. A positive hysteresis means that the rising trip lies above the falling one.

## Resolution

Eight halvings of 64 mV leave a bracket of 0.25 mV, so each trip point is within 0.125 mV of the true one. offset_mv is good to 0.125 mV and comes out on a grid of 0.125 mV. hysteresis_mv is good to 0.25 mV and comes out on a grid of 0.25 mV.

A hysteresis of ±0.25 mV can therefore come from two trips that are only microvolts apart, when a test input falls between them (sample 2 in the table under Timestep). The nominal comparator has its trips at vth, where the first trial of each search lies, and reads a hysteresis of ±0.25 mV for the same reason.

A final bracket wider than 0.25 mV fails the run, which catches a deck edited to a wider span or fewer halvings. The limit is the namespace variable resolution in lib/tafso/trip.tcl, and 0.1 uV is allowed above it for the six-digit rounding of two inputs.

## Rejected runs

The post script prints no figure and exits with status 1 when:

- the record is missing or empty, lacks its supply or threshold line, or holds no trials
- a line has the wrong number of fields, an unknown first word, or a field that is not a finite number
- one direction has no trials, which is how a record cut short is caught
- q before the test edge is between the logic levels, or is not the old decision (0 for rising, 1 for falling)
- q and qb after the decision are not at opposite logic levels
- every trial of a direction gave the same decision, so that its trip lies outside the span
- a q = 1 lies at or below a q = 0 in the same direction
- the final bracket is wider than 0.25 mV

Note that a bisection only tests inside its own bracket, so a record written by the deck is always monotonic. The monotonic check is there for a record from another search, or for two runs written into one file.

## Timestep

The latch regenerates in a small fraction of the clock phase. With ngspice's default trtol the steps grow so long at that moment that outn and outp can sit at the metastable point for a whole clock phase, and decisions near a trip go either way. The bench sets trtol=1 and limits the step to period/16.

The ramp bench that preceded the bisection showed this on earlier schematics. With a pair of 4 x 2.0/0.5 um the default trtol gave decisions that changed from one period to the next over several millivolts. With a pair of 4 x 8.0/0.25 um it put the rising trip 1.5 mV below that of trtol=1, which matched a run limited to tmax=10p. A run with tmax=5p stopped with "Timestep too small", so a tighter limit than 10p is not a usable reference. On the extracted comparator of commit a79dfab the three settings agreed.

We compared the settings again on the bisection bench, on the schematic of the redesigned comparator (pair of 2 x 5.0/0.2 um, latch pfets of 2.0/0.15 um) at tt. The decks were the run.sp of samples 1 and 2 (`.option seed=1` and `seed=2`) from `signoff sim signoff/modulator.toml comparator_offset --corner tt --schematic --samples 2`, run again with one setting changed. The last row is the bench with 14 halvings, whose bracket is 4 uV.

| setting | sample 1 offset, hysteresis | sample 2 offset, hysteresis | CPU time |
|---|---|---|---|
| bench (trtol=1, tmax=period/16) | -1.375, 0 mV | 5.500, 0.25 mV | 1.1 s, 0.95 s |
| trtol=1, tmax=10p | -1.375, 0 mV | 5.625, 0 mV | 9.5 s, 8.7 s |
| default trtol | -1.625, 0 mV | 5.125, 0 mV | 0.67 s, 0.94 s |
| bench with 14 halvings | -1.328, 0.035 mV | 5.500, 0.004 mV | 1.5 s, 1.5 s |

The bench made exactly the decisions of tmax=10p for sample 1. For sample 2 the two differ only at the test input of 5.5 mV on the falling search, which lies within 4 uV of both trips. With the default trtol every trip moved by 0.28 to 0.38 mV against the 14 halvings, more than the 0.125 mV that the bracket allows, so the bench keeps trtol=1.

## Cost

One run of the bench on the extracted lean comparator takes 1.2 to 1.6 s of CPU time on one thread, about a ninth of the ramp bench that preceded it on the extracted cell of that time (pair of 8 x 4.0/0.25 um, clock gate in the cell). We timed sample 1 of each corner by running again, twice, the deck that `signoff sim signoff/modulator.toml comparator_offset --corner C --samples 2` wrote, under `/usr/bin/time` with signoff's ngspice start-up file and OMP_NUM_THREADS=1, on 2026-12-21 with other runs on the machine.

| corner | ramp bench, previous cell | bisection bench, lean cell |
|---|---|---|
| tt | 11.6 s, 12.7 s | 1.2 s, 1.4 s |
| ss | 9.5 s, 10.6 s | 1.5 s, 1.4 s |
| ff | 13.7 s | 1.6 s, 1.6 s |

The figures are user and system time together. An earlier timing of the ramp bench on an idle machine (commit a79dfab) gave 17.0 to 18.5 s a run, or 26 CPU minutes for the 90 runs of a sign-off. The 90 runs of the bisection bench take about 2.2 CPU minutes, and the whole spec check of the sign-off in Results took 28 s of wall time on 8 cores, against 206 s for the offset row alone before.

On the schematic, a copy of the tt deck with `rusage all` added gave 0.30 s of netlist loading, 0.69 s of analysis, 1847 accepted and 314 rejected time points and 7760 iterations over the 16 trials. At ff the operating point of every trial needs dynamic gmin stepping, which adds about 2800 iterations.

## Second simulation

tests/offset_shift.test checks the sign and the scale of the measurement. It copies the deck into build/offset_shift, adds the tt models from sky130.lib.spice, the schematic cells/comparator.spice, vdd = 1.8 V and 27 C, and runs it twice with no mismatch: once as it is, and once with a +20 mV source between the bench's inp and the comparator's inp. offset_mv must move by -20 mV within 2 mV.

On the schematic of the redesigned comparator, `tclsh tests/all.tcl offset_shift.test` gave offset_mv = 0.0000 without the source and -20.0000 with it, so it moved by -20.0 mV.

The bisection was also held against the ramp bench on one cell. On the extracted comparator of commit bd89368 (the cell before the lean one), `signoff sim signoff/modulator.toml comparator_offset --corner tt --samples 30` ran once with each bench. The offsets of the 30 seeds agree within 0.125 mV, with a mean difference of 0.000 mV, and the sigma is 1.985 mV against 1.994 mV. The ramp read a hysteresis of 0 or -0.5 mV (its step), the bisection 0 or -0.25 mV.

## Results

The sign-off of the lean comparator (`make signoff` on 2026-12-21, the extracted cell of commit c368a6f) ran 30 seeds at each corner, and the clean-clone run of commit 0fa9850 through .ci/run gave the same sigmas.

| corner | offset sigma | offset mean | offset range | hysteresis_mv |
|---|---|---|---|---|
| tt | 4.84 mV | 0.55 mV | -9.625 to 12.250 mV | -0.25 or -0.5 |
| ss | 4.93 mV | 0.60 mV | -9.625 to 12.375 mV | -0.25 or -0.5 |
| ff | 4.77 mV | 0.49 mV | -9.625 to 12.125 mV | -0.25 or -0.5 |

The row passed at 4.93 mV, its worst corner. The hysteresis of the lean cell is negative at every seed. The design runner, whose bisection resolves 78 uV, read -0.39 mV on seeds 1 to 4 at tt, against -0.16 to -0.23 mV on the previous cell (`tclsh benches/design/comparator.tcl offset -corner tt -seeds 4 -netlist NETLIST`). The schematic reads 0 within that resolution, so the memory comes from the layout's coupling, and it grows as the smaller pair refers it to the input with less gain. It is 0.2 % of the quantizer step.

The ramp bench on the extracted comparator of commit a79dfab (pair of 8 x 4.0/0.25 um) gave, in the sign-off of that commit:

| corner | offset sigma | offset mean | offset range | hysteresis_mv |
|---|---|---|---|---|
| tt | 1.99 mV | -0.69 mV | -4.50 to 2.75 mV | 0 or -0.5 |
| ss | 2.11 mV | -0.63 mV | -4.75 to 3.25 mV | 0 or -0.5 |
| ff | 1.88 mV | -0.73 mV | -4.25 to 2.50 mV | 0 or -0.5 |

On the schematic of the lean comparator, `signoff sim signoff/modulator.toml comparator_offset --corner C --schematic` gave the figures below, nominal with `--samples 0` and for the first two samples with `--samples 2`.

| corner | nominal offset, hysteresis | sample 1 offset, hysteresis | sample 2 offset, hysteresis |
|---|---|---|---|
| tt | 0, 0.25 mV | -1.375, 0 mV | 5.500, 0.25 mV |
| ss | 0, 0.25 mV | -1.125, 0 mV | 5.625, 0 mV |
| ff | 0, -0.25 mV | -1.625, 0 mV | 5.375, 0 mV |
