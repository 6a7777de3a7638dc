Design review
=============

The plan had two reviews before the first cell was drawn. The first was done in three passes on
ordinary operation, limits and mode changes, and budgets, and its findings were folded into the plan
before any design work. The second listed three cases that came from reading the plan and the
specification. Each finding below keeps its failing case, the fix that the plan or the design carries,
and the test, run or pending row that covers it. A part that is not built yet says so, and its case
stands on the pending list (signoff/pending) until its bench runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 26 18

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - Rectangular window in the SNDR bench
     - high
     - Shaped noise is not periodic in 1024 points, so its leakage fills the band. On an ideal loop one
       pass read 48 dB with a rectangular window against 68 dB with Hann, another 47.7 dB worst over 40
       start phases.
     - Periodic Hann window, signal from bins 6 to 8, DC bins 0 to 2 excluded, margin taken from the
       1024-point scatter.
     - Not built yet (sndr bench and its post script). Pending: modulator:spec:sndr_peak.
   * - 2
     - Full scale proportional to temperature
     - high
     - DAC and ladder fed by ln(8) UT/R put the full scale at 0.62 V at ff, -40 C and 0.955 V at ss,
       85 C, so a -1.5 dBFS tone set in volts is +0.7 dBFS at ff.
     - DAC1, DAC2 and the ladder take a zero-TC current forced across a resistor matched to Rin.
     - Not built yet (bias, DAC). Pending: tafso:cell:bias, tafso:cell:dac.
   * - 3
     - Wake figure passes a dead block
     - high
     - With the final value taken from the same run, a block stuck at the mid code reads 0 ns and a bias
       with a 4 us time constant reads 687 ns.
     - 512-sample run, final value compared with the expected code within a quarter LSB.
     - Not built yet (wake bench and its tests with a stuck and a slow stream). Pending:
       modulator:spec:enable_to_valid.
   * - 4
     - Ten-fold bias capacitor not reliably caught
     - high
     - With codes running while the DAC is weak, a slower bias gave a better figure (516 ns nominal,
       328 ns with the fault).
     - A ready detector holds the mid code, parks the DACs and resets the integrators until the bias is
       at 90 %.
     - Not built yet. Pending: tafso:fault:bias_cap_times_ten.
   * - 5
     - Leakage of minimum-length pfets
     - high
     - A pfet_01v8 at L = 0.15 um leaks 25 to 236 nA per um at ff, 1.95 V, 85 C, so about 26 um of off
       pfet uses the whole 2 uA.
     - Every pfet powered in sleep is pfet_01v8_hvt or has L >= 0.35 um, or sits behind a long-channel
       header. doc/leakage.md tallies the off devices.
     - Comparator: every pfet is pfet_01v8_hvt (design/sizes.tcl), sleep current in doc/comparator.md.
       The rest is not built yet. Pending: modulator:spec:powerdown_current.
   * - 6
     - Transconductor tracking against linearity
     - medium
     - Weak inversion tracks 1/R but is linear only to about 9 mV, while quadratic cancellation needs
       strong inversion, where gm follows sqrt(mu I).
     - Strong-inversion units with a replica loop that servoes Gm to 1/R.
     - Units and loop built. gm_model holds at all 27 crossings of supply and temperature, at the
       sizing's fixed currents. Pending: tafso:gm_unit:replica_bias.
   * - 7
     - x1 overdrives the Gm units
     - medium
     - At k = 1.33 and -1.5 dBFS x1 reaches 0.8 V differential, 2.7 times the 0.3 V linear range.
     - C1 about 2.2 pF per side, more kg1 and kff1 units, search rejects out-of-range states, sndr bench
       prints the state peaks.
     - Not built yet. Pending: modulator:spec:sndr_peak, tafso:search.
   * - 8
     - DAC mismatch takes the whole budget
     - high
     - sigma(I)/I of 0.25 % cut a 68 dB loop to 62 dB mean and 56.5 dB worst of twelve draws, and the
       corner runs carry no mismatch.
     - DAC sized for 0.1 %, locked row sndr_mismatch over 30 seeds at each corner.
     - Not built yet. Pending: modulator:spec:sndr_mismatch.
   * - 9
     - Comparator offset only at tt
     - medium
     - StrongARM dynamic offset moves with supply and threshold, yet Monte Carlo ran at tt only.
     - The locked row names tt, ss and ff (30 seeds each).
     - Built: comparator_offset bench on the extracted comparator, 30 seeds at tt, ss and ff
       (doc/comparator.md gives the figures and their runs).
   * - 10
     - Near-equal pole frequencies
     - medium
     - At a separation of 1e-9 the closed forms lose 2.3e-7 relative, while an exact-equality test
       raises nothing.
     - Error below 1e-6 of the larger square.
     - Not built yet (synthesis). Pending: tafso:synth.
   * - 11
     - CI time
     - medium, high on 2 cores
     - About 18,000 full-stage periods at about 14 CPU-minutes per 1088 periods is about 4 CPU-hours.
     - Count periods, measure CPU per period on a stand-in, MSA as a three-step bisection, runs in
       parallel, print nproc and stage times.
     - CI budget note: the plan's count of 8.4 T and 47 CPU-minutes of fixed work, the settings
       study, and the stand-in under the stage settings (235.7 iterations and 0.56 s of CPU a period
       for seven extracted comparators), which puts a 550-device stage at 11.8 to 16.5 CPU-minutes a
       run against 7.5 on 2 cores. Still open. CI prints nproc and stage times. Pending:
       tafso:ci_budget.

Second review
-------------

These cases were found by reading the plan. The first two were checked with the shortest simulation
that could show them, the third by arithmetic. The rule that follows from each is written here as the
block's requirement, and a case stays on the pending list until its block and bench are built. The OTA
of case 2 and the DAC of case 1 are built.

.. list-table::
   :header-rows: 1
   :widths: 4 14 30 30 22

   * - #
     - case
     - finding
     - rule for the block
     - covered by
   * - 1
     - DAC mirror gates cannot recharge within the wake-up time
     - Holds, and is worse than the case says. With seven 700 um2 nfet units (four 10.3/17 um devices
       in series each, 0.41 V overdrive, 3.76 pF) released from the rail, the diode reference brings the
       summed current to 90 % after 10.9 us at tt and 11.8 us at ss. Even an ideal gate step on one unit
       reaches 90 % only after 316 ns (tt), because a 68 um channel forms slowly, and a 150 ns ideal
       precharge draws 18 pC per polarity (120 uA mean) and still leaves 3.5 us to 90 %. An ideal stiff
       hold of the gate line through sleep with the drains switched at wake-up gives 164 ns (tt) and
       189 ns (ss) to 90 %. Runs: benches/design/review_dac_gate.sp at tt and ss (the ss copy changes
       the library section, 1.62 V and 85 C).
     - The DAC gate lines are never pulled to a rail in sleep. They keep their bias charge through
       sleep, isolated from the reference, and only the drains are switched, into a dump node or with
       the integrators held in reset, because switching the drains on injects about 4 pC. Keeping the
       DAC running into a dump node in sleep would cost about 46 uA and break the 2 uA power-down row,
       so it is not an option. The DAC and bias issue simulates the chosen scheme at every corner before
       the DAC is drawn, with the hold droop over a long sleep.
     - Built: the DAC holds gn and gp through sleep behind HN and HP and parks every drain,
       its diodes' included, and runs the diodes into the rails from enable to ready (DAC note,
       Sleep and wake). Runs: `tclsh benches/design/dac.tcl short|long|first|droop` at tt, ss
       and ff. After 1 us of sleep DAC1 is within 1 % 109 to 173 ns after enable on the
       schematic and 116 to 200 ns on the extracted cells. The lines hold DAC1 within 1 % for
       0.68 s at ss, 85 C, and after a second there DAC1 is within 1 % 276 ns after enable.
       The first enable after power-up takes 10 to 14.4 us. The stage's ready must wait for
       the DAC, which no cell does yet: pending tafso:dac:ready_wait and tafso:dac:first_enable.
   * - 2
     - The OTA phase-margin bench uses a heavier load than the integrator
     - Holds. A single-stage macromodel with a fixed 350 MHz second pole, set to 200 MHz in the
       unity-gain bench (2.2 pF and 0.3 pF of OTA input on the output), has 60.3 degrees there and
       36.1 degrees at 509 MHz in the real integrator (Rin, C1 to the virtual ground, 0.3 pF at the
       virtual ground and on the output, DAC open). About 1.5 pF more per output restores 60.7 degrees.
       Run: benches/design/review_ota_network.sp.
     - The ota_loop bench probes two networks, the unity-gain loop for the 60 dB gain row and the
       integrator network itself (Rin, C1 to the virtual ground, DAC and Gm-unit loads), and prints the
       lower phase margin of the two as phase_margin_deg.
     - Built: benches/ota_loop.sp breaks both networks at the OTA inputs and its post script
       prints the lower margin as phase_margin_deg. On the extracted OTA the integrator network is
       the lower at every point (doc/ota.md, Loop gain and phase margin).
   * - 3
     - The mismatch row adds DAC errors to an ideal loop
     - A stage at 58.5 dB on the sndr row and a DAC sample at 58.5 dB in the ideal loop (63.4 dB at ss)
       together give 10^-5.85 + (10^-5.85 - 10^-6.34) = 2.36e-6 of error power, or 56.3 dB, so both
       rows can pass while the die misses 58 dB. The case holds by arithmetic.
     - The dac_mismatch bench adds the extracted stage's excess error power at that corner (its sndr
       result against the ideal loop's) to each mismatch sample before it computes the SNDR. The 58 dB
       limit stays.
     - Not built yet. Pending: tafso:review:mismatch_with_stage_error.

Review of the CI-budget change
------------------------------

One pass on the change that set the simulation budget of the stage, by reading and arithmetic. Each
finding was fixed in the plan, and no limit was eased. The settings study of the simulation-settings
issue answers the second finding for the parts that exist. The rest wait for their blocks and benches.

.. list-table::
   :header-rows: 1
   :widths: 4 14 8 30 26 18

   * - #
     - finding
     - severity
     - failing case
     - fix
     - covered by
   * - 1
     - A 160-sample wake run cannot register the ten-fold bias fault
     - high
     - Bias ready at 170 ns at ss becomes 1.70 us (sample 109) with the fault. The final window of
       samples 96 to 159 then holds 13 mid codes, the quarter-LSB check voids the run, and a void run
       is no catch.
     - 64 samples asleep and 256 after enable, final value from samples 192 to 255.
     - Not built yet (wake bench, its slow-stream tests and the fault entry). Pending:
       modulator:spec:enable_to_valid, tafso:fault:bias_cap_times_ten.
   * - 2
     - Step control proved by comparing closed-loop SNDRs
     - high
     - One flipped decision makes a new noise realisation. Two correct 1024-point runs differ by 1.6
       to 2.5 dB rms, so a bound of 0.3 or 0.5 dB passes a 1 dB loss 15 to 20 % of the time.
     - Open-loop proofs, sample by sample: the behavioural loop filter driven by the exact loop's code
       stream, the stand-in's decisions against a 10 ps reference, and a replay into the extracted
       stage at tt and ss.
     - Built for the first two: benches/design/settings_study.tcl and the decision runs of
       benches/budget (CI budget note, Simulation settings). The replay needs the stage. Pending:
       tafso:review:settings_replay.
   * - 3
     - A one-corner fault row at the corner with the least margin
     - medium
     - With the clean stage at 57.5 dB at ss the ss row never passes, so a halved unit is never caught
       there. With the clean stage at 59.5 dB a harmless patch fails one run in five by scatter.
     - The halved unit at tt. The quartered pair only at a corner where the mean loss over four start
       phases exceeds the clean margin by about three scatter deviations, otherwise a listed miss.
     - Not built yet (the SNDR fault entries). Pending: tafso:fault:dac_unit_halved,
       tafso:fault:ota_pair_quartered_sndr.
   * - 4
     - Budget arithmetic
     - medium
     - The device table summed to 540, not 520. The quantizer row could not hold seven comparators of
       31 devices with its ladder and gate. Fault rebuilds, the model reading of fault runs and the
       wake lead-in were missing.
     - Device table of 550, 8.4 T, 47 CPU-minutes of fixed work, a 2-core bar of T at most 7.5
       CPU-minutes.
     - The CI budget note gives the table, the stand-in under the chosen settings and one timed fault
       rebuild. The first full-stage T waits for the stage. Pending: tafso:ci_budget.
   * - 5
     - The msa ramp prints the detector's limit
     - medium
     - At a DC input of 0.982 FS the mean code is 6.94, so a healthy loop shows 16-sample runs at the end
       code and any loop prints -0.44 to 0 dBFS.
     - Overload read from the states (quantizer input half a step past the last threshold, x1 or x2
       past their range), confirmed by a held DC run, with a numpy check of the script.
     - Not built yet (msa bench and its tests). Pending: tafso:spec:msa.
