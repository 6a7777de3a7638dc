# SNDR measurement and the behavioural loop

## Code stream

Every sndr deck of the stage writes the decided codes into its run folder as `codes.dat`, with ngspice's `wrdata` and `wr_singlescale` and `wr_vecnames` set. The file has a header line `time code` and one row per clock period. The deck samples the latch outputs one period after each sampling edge, where they hold that edge's decision, and rounds their sum to an integer (the behavioural deck does this with `linearize` and `floor`).

## Post script

benches/sndr_post.tcl reads `$SIGNOFF_DIR/codes.dat` (or a path given as its argument) and prints `sndr_db` and `signal_dbfs`. The code is in lib/tafso/sndr.tcl.

- The first 64 samples are dropped and the next 1024 are analysed. A record of fewer than 1088 samples is an error.
- The DAC level (code - 3.5) is windowed with a periodic Hann window and transformed with tcllib's `math::fourier::dft`.
- The signal is bins 6 to 8 (tone at bin 7, 437.5 kHz), DC bins 0 to 2 are excluded, and noise plus distortion is the rest of bins 3 to 32 (2 MHz at 62.5 kHz a bin).
- Bin powers are scaled so that a coherent sine of amplitude A gives A^2/2 from its three bins. 0 dBFS is a sine of 3.5 code steps, the DAC's full scale.

The script prints no figure and exits 1 on a missing or empty file, a header without rows, a garbled line, columns other than `time code`, time that does not increase, fewer than 1088 samples, a code outside 0 to 7 or not an integer, zero noise power, and a record whose largest bin among 3 to 32 is not bin 7.

### Tests

tests/sndr.test runs the script on streams from tests/cases/sndr_generate.tcl. Each stream is a bin-7 sine plus noise, quantized to eight codes by an error-feedback noise shaper.

| stream | noise | known SNDR | script |
|---|---|---|---|
| sndr_multitone_above.dat | two tones at bins 18 and 29, fifth-order shaper | 58.199 dB | 58.199 dB |
| sndr_multitone_below.dat | the same, more tone power | 57.800 dB | 57.786 dB |
| sndr_above.dat | Gaussian, second-order shaper | 58.300 dB | 58.348 dB |
| sndr_below.dat | Gaussian, second-order shaper | 57.656 dB | 57.710 dB |
| sndr_below_step.dat | Gaussian, second-order shaper | 57.863 dB | 58.260 dB |

The known figure of a multitone stream follows from its construction: under the periodic Hann window each tone puts exactly its power into the noise bins, and the residual quantization error (about 1e-9, against 3e-6 of tone power) is added from direct DFT sums in the generator. The script must agree within 0.05 dB.

The known figure of a Gaussian stream is the error against the set sine with a rectangular window. A 27-bin estimate of Gaussian noise scatters about 0.8 dB between the two windows, so those cases hold only to 0.2 dB, and sndr_below_step reads on the wrong side of 58 dB. It stays in the suite as the listed miss `sndr-below-step`. The scatter matters for the stage as well: one 1024-point record near 58 dB can read 0.4 to 0.8 dB away from a long-record figure, which is why the SNDR budget is kept from the 1024-point scatter.

The bin-9 tone, each bad input above and the post script as a process (exit status, stderr, no figure) have their own cases.

### numpy check

tests/checker/sndr_check.py computes both figures with numpy alone. On sndr_multitone_above.dat it gives 58.1994 dB against the script's 58.199 dB, and on the exact loop's stream below 67.5207 dB against 67.521 dB. The test requires agreement within 0.05 dB, and shows that a window applied twice (15.3 dB) and bins shifted by one (7.0 dB) would each be caught.

## Behavioural loop

benches/design/loop_filter.inc is the stage's loop filter from bench elements, as a differential half circuit. One LSB of input, DAC level and quantizer step is 0.4/3.5 V per side, so 0 dBFS is 3.5 LSB.

- The first integrator is C1 = 2.2 pF fed by Rin = 20 kohm (a transconductance of 1/Rin), by DAC1 (5.71 uA per LSB, which is 20 uA at full scale) and by the resonator from x2.
- The second integrator is a transconductance into 1 pF, with x2 on the same scale as x1.
- The summing node is Rsum = 20 kohm, fed from x1, x2 and DAC2.

In periods and LSB the filter from the DAC to the quantizer input is -(kff s + ks c2n)/(s^2 + g c2n) - k0.

| coefficient | value | loop coefficient |
|---|---|---|
| kff | 1.83 | b11 = 1.83 |
| ks, c2n | 4.0, 0.25 | b10 = 1.00 |
| g | 0.0516 | (wp Ts)^2 = 0.0129 |
| k0 | 0.79 | k0 = 0.79 |

These are the plan's start point (architecture, Coefficients and RC spread). They match the discrete-time prototype (NTF zeros at wp Ts = (pi/16)/sqrt(3), Butterworth poles at an out-of-band gain of 3.0) to two decimals: `python3 tests/checker/behavioural_loop.py --prototype` fits b11 = 1.8348, b10 = 1.0005 and k0 = 0.7919 to its sampled pulse response. With the DAC's NRZ pulse delayed by Ts/2, k0 cancels the delay.

benches/design/loop_behavioural.sp closes the loop around it. Seven ideal comparators (XSPICE bridges and flip-flops) sample y on the rising clock edge, seven D-latches pass the code while the clock is low, and the DAC level is their sum. The latch clock runs 3 ps early, so that the bridge and latch delays and the 1 ps DAC ramp centre every DAC edge on the falling clock edge. The loop starts at code 4. ngspice sets trtol to 1 in any deck with XSPICE devices, so every closed-loop run is at trtol=1 whatever its options say.

tests/checker/behavioural_loop.py runs the same loop exactly. Between DAC edges the loop is linear, so its state, with the input sine and the held DAC level added, is carried over each half period by a matrix exponential. It writes the code stream and the sampled states of a bin-7 tone at -3 dBFS to tests/cases/behavioural_codes.dat and behavioural_states.dat.

| figure | value | run |
|---|---|---|
| SNDR, 1024 points | 67.52 dB | exact loop, `behavioural_loop.py --filter benches/design/loop_filter.inc --long 16` |
| SQNR, 16384 points | 67.94 dB | the same |
| peaks at the samples (x1, x2, y) | 0.71, 1.19, 3.58 | the same, in periods times LSB and in LSB |
| codes of the ngspice loop differing from the exact loop | 0 of 1088 | `tclsh benches/design/settings_study.tcl`, every setting with a step cap |
| SNDR of the ngspice loop through the post script | 67.521 dB | the same |

Without a step cap the ngspice loop decided some codes otherwise and read 68.57 dB. That is a new noise realisation, not a loss, and it shows why closed-loop SNDR cannot judge a setting. The open-loop proof is in the CI budget note (Simulation settings).
