# Sleep leakage

With en low the stage keeps vdd, and the powerdown row holds it to 2 uA. The OTA's reference divider has no enable and keeps its 9 uA in sleep, which fails that row. The cells below draw leakage only. We tally the transistors that are off in sleep, cell by cell, by model, width and length, with the drain current that they carry. Every figure is at ff, 1.95 V and 85 C.

## Method

Each cell has a small template deck that holds it in its sleep state: supplies, en low, and the clock as the cell sees it in sleep. `benches/design/leakage.tcl` puts the cell's netlist into that deck, runs an ngspice operating point (`op`) on one thread, and reads id, vgs and vds of every kit transistor of the cell from ngspice's device vectors (for example `@m.xdut.xtail_0.msky130_fd_pr__nfet_01v8[id]`).

- A device is off when |VGS| is below 0.1 V.
- VGS is taken from the terminal that acts as the source, the lower of the two diffusions for an nfet and the higher one for a pfet. Magic writes drain and source in either order. In the extracted comparator X17 (BPN2) reads vgs = -1.64 V against its written source, where the schematic's BPN2 reads 0 V (devices.txt of the two comparator runs).
- The off leakage of a group is the sum of |Id| over its off devices. Two off devices in series both count, so the sum is a device figure and not a current of the cell.
- The supply current of the same run is the figure for the cell. It also holds junction leakage and ngspice's gmin (1e-12 S by default) across every reverse-biased junction, so it reads above the off leakage.

The runner exits non-zero when ngspice fails, when the operating point did not converge (a failed gmin or source stepping, a singular matrix, or the fallback to a transient operating point), when a device value is missing or not a number, and when the netlist has no transistor. It writes the deck, ngspice's log, the table and one line per device (devices.txt) into its output folder.

## Comparator

In sleep the quantizer's shared gate holds clkg low, so the latch stays in reset, and en low forces sp high, so q = 0 and qb = 1. The template is benches/design/comparator_sleep_leakage.sp.

| Pin | Sleep level |
|---|---|
| en, clkg | 0 V |
| inp, inn | 0.9 V |
| vdd | 1.95 V |
| vss | 0 V |

The tally of the extracted cell is below.

| Model | w (um) | l (um) | Devices | Off | Off leakage (pA) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.84 | 0.15 | 8 | 3 | 91.41 |
| nfet_01v8 | 2 | 0.15 | 2 | 2 | 0.00 |
| nfet_01v8 | 3 | 0.15 | 1 | 1 | 60.89 |
| nfet_01v8 | 5 | 0.2 | 6 | 2 | 0.00 |
| pfet_01v8_hvt | 0.5 | 0.15 | 4 | 0 | 0.00 |
| pfet_01v8_hvt | 0.84 | 0.15 | 4 | 3 | 124.89 |
| pfet_01v8_hvt | 2 | 0.15 | 2 | 2 | 0.00 |
| pfet_01v8_hvt | 2.52 | 0.15 | 4 | 2 | 4.21 |
| total | | | 31 | 15 | 281.40 |

The supply current of the same run is 353.30 pA. The schematic gives the same rows and figures without the two pair dummies (nfet_01v8, 5/0.2 um, every terminal on vss), so 29 devices with 13 off, and the same 353.30 pA. This agrees with the operating point of the sleep deck in the comparator note (0.3529 nA). The quantizer's seven comparators therefore take about 2.5 nA of the 2 uA row.

- Leakage flows where the full supply sits across an off device: the pull-ups of sn (BNP1, BNP2, 124.89 pA), the pull-downs of qb (SBN1, SBN2, 65.82 pA), the tail with its drain at 0.77 V (60.89 pA) and BPN2 under the en input of the sp gate (25.59 pA).
- The cross-coupled pairs and BPP1 are off with their drain and source at the same level, so they carry no current.
- The input pair is not counted as off. The tail node rises to 0.77 V, so the pair sits at VGS = 0.13 V and carries the tail's leakage.
- Every pfet of the cell is a pfet_01v8_hvt, so no minimum-length pfet_01v8 leaks here.

Runs, from the repository root with PDK_ROOT set (the extracted netlist from `signoff extract signoff/modulator.toml comparator`):

```
tclsh benches/design/leakage.tcl -netlist build/extracted/comparator.spice -cell comparator -deck benches/design/comparator_sleep_leakage.sp -out build/design/leakage/comparator_extracted
tclsh benches/design/leakage.tcl -netlist cells/comparator.spice -cell comparator -deck benches/design/comparator_sleep_leakage.sp -out build/design/leakage/comparator
```

## Device reference

Each device below is 1 um wide with its gate on its source and body, and 1.95 V from drain to source, so its drain current is its leakage per um of width.

| Model | l (um) | Id per um of width |
|---|---|---|
| nfet_01v8 | 0.15 | 43.12 pA |
| pfet_01v8 | 0.15 | 49.32 nA |
| pfet_01v8 | 0.35 | 0.10 pA |
| pfet_01v8_hvt | 0.15 | 63.46 pA |

A minimum-length pfet_01v8 leaks about 780 times as much as a pfet_01v8_hvt of the same size, and 0.35 um of length takes it below the nfet. The 49.32 nA falls inside the plan's range of 25 to 236 nA per um, of which we measured only the 1 um width. The plan's other two figures are not reproduced here. We read 43.12 pA for the nfet against its 63 pA, and 0.10 pA of drain current for the 0.35 um pfet against its 3.7 pA per um.

Run: `tclsh benches/design/leakage.tcl -cell leakage_devices -netlist benches/design/leakage_devices.sp -deck benches/design/leakage_devices.sp -out build/design/leakage/devices` (the deck defines its four devices itself).

## Bias

In sleep en low pulls the bias's pfet gate lines to vdd and its nfet gate lines to vss, and opens the divider of the replica's input common mode (bias note, Design). The template is benches/design/bias_sleep_leakage.sp. It holds the outputs where the stage's receivers hold them: the OTA's and the unit's diodes are in the deck, dac and ladder sit on 0.7 V sources, and dac_p sits on 0.65 V, the voltage of the DAC's short nfet diode at tt.

| Model | w (um) | l (um) | Devices | Off | Off leakage (pA) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 8 | 1 | 12.85 |
| nfet_01v8 | 0.53 | 2 | 1 | 1 | 3.24 |
| nfet_01v8 | 1.26 | 18 | 2 | 2 | 0.69 |
| nfet_01v8 | 2 | 0.15 | 1 | 1 | 107.52 |
| nfet_01v8 | 2 | 1 | 1 | 1 | 0.01 |
| nfet_01v8 | 2.46 | 1 | 1 | 1 | 5.32 |
| nfet_01v8 | 2.67 | 1 | 1 | 1 | 5.60 |
| nfet_01v8 | 4 | 1 | 1 | 1 | 11.13 |
| nfet_01v8 | 5 | 0.15 | 1 | 1 | 446.35 |
| nfet_01v8 | 6 | 2 | 2 | 2 | 0.02 |
| nfet_01v8 | 8 | 2 | 3 | 3 | 27.87 |
| nfet_01v8 | 16 | 2 | 4 | 4 | 223.67 |
| nfet_01v8_lvt | 16 | 1 | 2 | 1 | 0.00 |
| nfet_01v8_lvt | 24 | 1 | 1 | 1 | 528.65 |
| pfet_01v8 | 3 | 0.5 | 1 | 1 | 0.01 |
| pfet_01v8_hvt | 0.42 | 0.15 | 7 | 0 | 0.00 |
| pfet_01v8_hvt | 0.42 | 0.3 | 1 | 0 | 0.00 |
| pfet_01v8_hvt | 0.42 | 4 | 1 | 1 | 0.00 |
| pfet_01v8_hvt | 0.84 | 0.15 | 2 | 1 | 62.45 |
| pfet_01v8_lvt | 0.76 | 1 | 1 | 1 | 4386.39 |
| pfet_01v8_lvt | 1.07 | 2 | 1 | 1 | 0.49 |
| pfet_01v8_lvt | 2 | 1 | 2 | 2 | 1836.86 |
| pfet_01v8_lvt | 2 | 2 | 2 | 2 | 1836.13 |
| pfet_01v8_lvt | 2.7 | 2 | 2 | 2 | 1980.63 |
| pfet_01v8_lvt | 4 | 1 | 3 | 3 | 19246.67 |
| pfet_01v8_lvt | 4.47 | 1 | 1 | 1 | 7389.66 |
| pfet_01v8_lvt | 5.28 | 1 | 1 | 1 | 8263.37 |
| pfet_01v8_lvt | 6 | 1 | 1 | 1 | 8213.27 |
| pfet_01v8_lvt | 6.2 | 2 | 1 | 1 | 2279.69 |
| pfet_01v8_lvt | 7.4 | 2 | 1 | 1 | 0.87 |
| pfet_01v8_lvt | 8 | 0.5 | 1 | 1 | 0.01 |
| pfet_01v8_lvt | 8 | 1 | 1 | 1 | 0.01 |
| pfet_01v8_lvt | 8 | 2 | 1 | 1 | 0.05 |
| pfet_01v8_lvt | 16 | 2 | 2 | 2 | 5155.58 |
| pfet_01v8_lvt | 32 | 1 | 2 | 2 | 38214.92 |
| total | | | 64 | 47 | 100239.97 |

The supply current of the same run is 98.5 nA, about 5 % of the 2 uA row. The tally counts the 64 transistors of the schematic (cells/bias.spice), the pnps, resistors and capacitors not included.

- The lvt pfets carry nearly all of it, because an lvt pfet with its gate on vdd still conducts at l 1 um. The VBE pair P3 and PC (32/1 um) take 38.2 nA, the dac, dac_p and ladder outputs (4/1 um) 19.2 nA, ota_ibn (4.47/1 um) 7.4 nA, and the ready detector's YA and YB 16.5 nA.
- The lvt pfets at l 2 um (PA and PB, the replica's CP and CN) leak a quarter to a tenth as much per um as those at l 1 um.
- The start-up's SI, a pfet_01v8 of 3/0.5 um, leaks 0.01 pA. As an lvt pfet of 1/0.5 um it took about 66 nA in an earlier sizing, which is why it is a pfet_01v8.
- Every pfet that sees vdd in sleep meets the plan's rule (hvt, or l 0.35 um or more), but the rule does not bound lvt devices, which leak 0.6 to 6 nA per um at l 1 um in this table.

Run, from the repository root with PDK_ROOT set:

```
tclsh benches/design/leakage.tcl -netlist cells/bias.spice -cell bias -deck benches/design/bias_sleep_leakage.sp -out build/design/leakage/bias
```

## DAC

In sleep the bias takes ready low and leaves ref_n and ref_p unpulled, and the latch bank holds the mid code on d and db. SN pulls ref_n to vss and SP pulls pr to vdd. The template is benches/design/dac_sleep_leakage.sp. With nothing driving gn and gp, the operating point is the state after a sleep long enough for the lines to settle where their leakage balances, not the held state of a short sleep.

| Pin | Sleep level |
|---|---|
| en, ready | 0 V |
| ref_n, ref_p | 1 Gohm to vdd, the bias's off outputs |
| d0 to d3, db4 to db6 | 1.95 V |
| d4 to d6, db0 to db3 | 0 V |
| i1p, i1n, i2p, i2n | 0.9 V |
| vdd | 1.95 V |

The tally of the schematic (cells/dac.spice):

| Model | w (um) | l (um) | Devices | Off | Off leakage (pA) |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | 0.15 | 3 | 2 | 25.71 |
| nfet_01v8 | 0.42 | 1 | 1 | 1 | 0.33 |
| nfet_01v8 | 1 | 0.15 | 2 | 1 | 33.56 |
| nfet_01v8 | 2 | 0.35 | 1 | 0 | 0.00 |
| nfet_01v8 | 6 | 20 | 68 | 0 | 0.00 |
| nfet_01v8 | 23.3 | 4 | 1 | 0 | 0.00 |
| nfet_01v8 | 24 | 4 | 1 | 0 | 0.00 |
| nfet_01v8_lvt | 0.42 | 0.15 | 28 | 14 | 0.17 |
| nfet_01v8_lvt | 8 | 0.15 | 4 | 4 | 14329.25 |
| pfet_01v8 | 1 | 0.35 | 2 | 1 | 0.09 |
| pfet_01v8 | 30 | 20 | 20 | 0 | 0.00 |
| pfet_01v8 | 51.2 | 20 | 2 | 0 | 0.00 |
| pfet_01v8_hvt | 0.84 | 0.15 | 3 | 0 | 0.00 |
| pfet_01v8_lvt | 0.42 | 1 | 1 | 0 | 0.00 |
| pfet_01v8_lvt | 0.84 | 0.35 | 14 | 0 | 0.00 |
| pfet_01v8_lvt | 2 | 2 | 9 | 9 | 12244.54 |
| pfet_01v8_lvt | 4 | 0.35 | 1 | 0 | 0.00 |
| total | | | 161 | 32 | 26633.65 |

The supply current of the same run is 18.2 nA, 2 nA of it through the two 1 Gohm stand-ins.

- The lvt park switches carry almost all of it: the four n park switches (8/0.15 um) 14.3 nA and the nine p park switches (2/2 um) 12.2 nA. The lvt steering switches leak nothing, since their sources float behind the park switches.
- The p park switches are at l 2 um because an lvt pfet leaks 248 nA per um at l 0.35 um, 4.7 nA at l 1 um and 0.9 nA at l 2 um here (a scratch deck of one device of each length, gate and source on vdd, drain at 0.9 V). At 4/0.35 um they gave 4.6 uA for the cell.

Run, from the repository root with PDK_ROOT set:

```
tclsh benches/design/leakage.tcl -cell dac
```
