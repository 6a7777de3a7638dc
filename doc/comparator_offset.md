# Comparator offset

The row comparator_offset holds the sigma of the comparator's input-referred offset to 10 mV over 30 mismatch samples at tt, ss and ff. We measure it with the bench benches/comparator_offset.sp, which drives one comparator with a slow differential ramp and finds the input at which q switches, once with the input rising and once with it falling. The post script benches/comparator_offset_post.tcl turns the waveforms into the figures, with the trip-point code in lib/tafso/trip.tcl.

## Testbench

The comparator is clocked at 64 MHz with en held high and decides on every rising clock edge. Its inputs are driven by two controlled sources around a common mode, so that inp = vcm + vd/2 and inn = vcm - vd/2. The differential input vd starts at vth - span on the first rising edge, moves by one step per clock period up to vth + span and then back down to where it started. That gives 101 decisions on the way up and 100 on the way down, and a transient of 3.16 us. q and qb each carry 2 fF.

| parameter | value | use |
|---|---|---|
| vth | 0 V | threshold of the comparator, and centre of the ramp |
| vcm | 0.9 V | input common mode |
| span | 25 mV | the ramp runs from vth - span to vth + span |
| step | 0.5 mV | change of vd per clock period |
| period | 15.625 ns | clock period |

The deck writes time, vd, q, clk and the node thr, which is held at vth, into comparator_offset.dat in the run folder. ngspice interpolates the output onto a grid of period/16 (option interp), so that the file stays near 0.5 MB.

## Figures

| figure | definition |
|---|---|
| offset_mv | mean of the rising and falling trip points, less vth |
| hysteresis_mv | rising trip point less falling trip point |

The post script finds the clock edges at half the clock swing. For each clock period it reads vd at the rising edge and q at the following falling edge, where the decision has settled and the SR latch holds it. q counts as 1 above 75 % of the swing and as 0 below 25 %. The sequence of periods is split at the turning point of vd into a rising and a falling ramp. On the rising ramp q must go from 0 to 1, and on the falling ramp from 1 to 0. A trip point lies halfway between the last input with the old decision and the first input with the new one.

A positive offset means that the comparator needs inp - inn above vth to switch q high. A source of +V in series with the comparator's inp therefore moves offset_mv by -V. A positive hysteresis means that the rising trip lies above the falling one.

## Resolution

Each trip point is within half a step (0.25 mV) of the true one, so offset_mv is good to 0.25 mV and hysteresis_mv to 0.5 mV. Both come out on a grid of 0.25 mV.

Should q toggle near a trip, the trip point is the middle of the range from the last input before the first new decision to the first input after the last old one. The error then grows to half of that range. A window wider than 1 mV between the first new and the last old decision fails the run.

## Rejected runs

The post script prints no figure and exits with status 1 when:

- the data file is missing, empty or holds no data lines, lacks one of the columns time, vd, v(q), v(clk) and v(thr), or has a line with another number of fields or a field that is not a finite number
- time does not increase, the clock does not switch, or the data end inside a clock period
- q is between 25 % and 75 % of the swing at a falling edge
- vd does not rise and fall steadily, or does not return to its starting value, which is how a file cut after both trips is caught
- q has the new value at the start of a ramp or the old one at its end, so that the trip lies outside the ramp
- q toggles over more than 1 mV of input, or the input moves by more than 1 mV in the period of a trip
- the thr column changes, or differs from the centre of the ramp by more than half a step, which would mean that the threshold is not the vth of the deck

## Timestep

The latch regenerates in a small fraction of the clock phase. With ngspice's default trtol the steps grow so long at that moment that outn and outp can sit at the metastable point for a whole clock phase, and decisions near a trip go either way. The bench sets trtol=1. We compared it with a run limited to tmax=10p, both on the schematic of the comparator before the output buffers were added (pair of 4 x 8.0/0.25 um, NAND3 SR latch on the latch nodes) at tt, sample 1 (`.option seed=1`, section tt_mm), with a ramp of 40 mV span:

| setting | rising trip | falling trip | CPU time |
|---|---|---|---|
| default trtol | 0.75 mV | 0.75 mV | 6.0 s |
| trtol=1 | 2.25 mV | 0.75 mV | 10.3 s |
| trtol=1, tmax=10p | 2.25 mV | 0.75 mV | 109 s |

With the sizes before the current ones (pair of 4 x 2.0/0.5 um), the default trtol gave decisions that changed from one period to the next over several millivolts, while trtol=1 stayed within one step of tmax=10p. A run with tmax=5p stopped with "Timestep too small" at 23.4 ns, so a tighter limit than 10p is not a usable reference.

On the current extracted comparator the three settings agree. Sample 1 at tt of the sign-off of commit a79dfab, run again with each setting, gave offset_mv = 0.25 and hysteresis_mv = 0 every time, in 11.5 s of CPU with the default trtol, 19.9 s with trtol=1 and 209 s with trtol=1 and tmax=10p. One sample does not show that the hazard is gone with the output buffers, so the bench keeps trtol=1.

## Cost

One run of the extracted comparator takes about 17 s of CPU time on one thread, nearly all of it in the transient. We timed sample 1 of each corner by running again the deck that the sign-off of commit a79dfab wrote (`ngspice -b run.sp` in its run folder): 17.0 s at tt, 17.1 s at ss and 18.5 s at ff. The 90 runs of a full sign-off take about 26 CPU minutes, which that sign-off spread over 8 cores in 206 s. The span was cut from 40 to 25 mV to save a third of that. The largest offset seen in those 90 samples is 4.75 mV, and the sigma is near 2 mV, so a trip outside the ramp (which fails the run) would take a sample beyond 10 sigma.

## Second simulation

tests/offset_shift.test checks the sign and the scale of the measurement. It copies the deck into build/offset_shift, adds the tt models from sky130.lib.spice, the schematic cells/comparator.spice, vdd = 1.8 V and 27 C, and runs it twice with no mismatch: once as it is, and once with a +20 mV source between the bench's inp and the comparator's inp. offset_mv must move by -20 mV within 2 mV.

With the current sizes, `tclsh tests/all.tcl` gave offset_mv = 0.0000 without the source and -20.0000 with it, so it moved by -20.0 mV.

## Results

The sign-off of commit a79dfab (`signoff run signoff/modulator.toml` in a clean clone, through .ci/run) ran the bench on the extracted comparator with 30 seeds at each corner.

| corner | offset sigma | offset mean | offset range | hysteresis_mv |
|---|---|---|---|---|
| tt | 1.99 mV | -0.69 mV | -4.50 to 2.75 mV | 0 or -0.5 |
| ss | 2.11 mV | -0.63 mV | -4.75 to 3.25 mV | 0 or -0.5 |
| ff | 1.88 mV | -0.73 mV | -4.25 to 2.50 mV | 0 or -0.5 |

The row passed at 2.115 mV, its worst corner. A hysteresis of -0.5 mV is one ramp step, and a run with 0.1 mV steps on the nominal extracted cell read 0 (doc/layout.md, Offset).
