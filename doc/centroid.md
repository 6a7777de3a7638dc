# Centroid check

`bin/tafso centroid GDS CELL` checks the matched arrays of a cell on the GDS that sign-off reads. It finds every array from the extracted devices, never from the layout script, measures how far the centroid of each unit group lies from the centroid of its array, and counts the places around the units that no dummy fills. It exits 0 only when every array passes, and 1 on a failed array or when the check cannot run.

    bin/tafso centroid build/gds/dac.gds dac

Each array is named by its gate net and followed by its two figures:

    array g: sky130_fd_pr__nfet_01v8 w 2.000 um l 0.500 um, 8 units in 2 groups, 16 dummies, pitch 1.480 um
    centroid_offset_pitch = 0.000
    ring_gaps = 0

The figures are printed as `name = number`, so a signoff command bench can judge them directly. A set of devices that looks like an array but is none is listed first in a line starting with `note:`, and is not checked. Every failure is named on standard error with the group or the gap positions. PDK_ROOT must point to the kit, and Magic must be on the PATH.

## Flow

The check runs in two steps.

- layout/checks/centroid_extract.tcl runs in Magic with the kit's startup file. It reads the GDS, flattens the cell into CELL_flat, extracts it without parasitics and writes CELL_flat.ext and CELL_flat.gates into build/centroid/CELL/, together with magic.log. The folder is emptied first, so an old extraction is never read.
- lib/tafso/centroid.tcl (package tafso::centroid) reads both files and does the analysis in plain Tcl, so it is tested without Magic.

A device record in Magic's .ext places the device by a box of one unit at the lower-left corner of its gate. That corner tells neither the extent nor the orientation of the device, and the DAC draws its units turned a quarter with long dummies in its ring. The Magic step therefore selects the gate region at each corner and writes its bounding box to the .gates file, one line `X Y GX1 GY1 GX2 GY2` per device. All positions below are centres of these gate boxes.

## Rules

| item | rule |
|---|---|
| dummy | a transistor whose gate, source and drain are all on one net (the substrate is not counted) |
| array | at least 8 transistors that are not dummies, of one model, one W and one L, with one gate net, forming two or more unit groups. At least one source or drain net must join two of them. |
| shared nets | the gate net, plus the choice among the four largest other nets that splits the array into the most groups while each chosen net reaches every group |
| unit group | devices joined through nets that are not shared. Devices with no private net are in parallel and make one group together. |
| pitch | the smallest spacing between neighbouring unit positions in x or y. Positions within half a unit gate of each other count as one. |
| centroid_offset_pitch | the largest distance from a group's centroid to the array's centroid, in pitches. It fails when the printed figure exceeds 0.100. |
| sites | the unit positions on each axis, with one more step beyond each end. The eight neighbours of every unit are checked. |
| held site | a unit stands on it, or it lies less than half a step beyond the gate box of a dummy of the array's model on both axes, the box first being trimmed by up to half a unit gate |
| single row or column | across the row, the nearest dummy on each side sets the step if its gate box lies within one pitch of the units' boxes. Otherwise that side is open. |
| ring_gaps | the number of sites that are not held. Any gap fails. |

Two kinds of sets are noted and left out: devices that share no source or drain net (the DAC's nine enable switches on enb, each beside its own unit) and a set that forms one group, which is one device drawn as fingers.

The trim makes a dummy of the unit's size count from its centre, so it holds the nearest site, while a long dummy holds every site along its length. Holes inside an array count as ring gaps as well, because they are neighbours of units.

A rail is found by what it reaches rather than by how many devices it touches. For units of two devices in series, the supply touches only the lower device of each unit, which is half the array, while the drain line of the largest binary group can touch as many devices. Only the supply reaches every group, so only the supply is shared.

The offset limit is applied to the printed figure, so that a sign-off row on the same figure gives the same verdict.

## When the check cannot run

Each of these ends the check with exit status 1 and a message, and prints no figures:

- a missing, empty or unreadable GDS (Magic's "Error while reading" in its log), or a cell that the GDS does not hold
- PDK_ROOT unset or without the kit's Magic startup file, a Magic error, or no .ext or .gates file afterwards
- an unknown record in the .ext, a hierarchical record (use, merge), a garbled device record or gate box, a technology other than sky130A or no scale record
- no devices at all, which is what a GDS without its poly or diffusion layer gives
- a transistor without a gate box
- no matched array in the cell

## Scope

- Only transistors form arrays today. A MIM capacitor array would share its bottom plate, so it needs a row `csubckt 1` in the `kinds` table of lib/tafso/centroid.tcl and its own tests. The Magic step already writes gate boxes for the mimcap type.
- Bipolar devices carry no W and L in the .ext and are left out.
- Only the four largest nets are tried as rails.
- Units whose sources and drains are all private, for example thermometer units each degenerated by its own resistor, cannot be told from switches on a common gate line and are noted, not checked.
- Any eight fingers on one gate net that form two groups are held to the rules, so a pair drawn mirror-symmetric instead of common-centroid fails. On the current OTA, the p sources SPP and SPN (source_p, twelve pfet_01v8_lvt fingers on one gate net) are mirrored about the axis with no dummies, and the check reports 8.640 pitch and 30 gaps. The check is meant for cells that hold common-centroid arrays.
- Nets without a label appear under Magic's generated names, such as a_246_337#.

## Tests

tests/centroid.test runs with `tclsh tests/all.tcl 'centroid*'` in about 5 s, of which about 4 s are Magic.

The analysis is tested on .ext excerpts with their gate boxes in tests/cases/centroid_*_ext.txt and centroid_*_gates.txt. They do not end in .ext, because the repository ignores that name as build output. The cases cover parsing, groups of parallel fingers, of devices in series and of binary-weighted series units, parallel diode fingers, one device drawn as eight fingers and seven units, which are no array, and nine switches on one gate line, which are noted beside a passing array. The limits are met from both sides: offsets of 0.102 and 0.098 pitch, a dummy 0.48 and 0.52 of a step away from its site, and a dummy row 1.20 and 1.30 um from a single row at a pitch of 1.25 um. Two groups with offsets of 0.105 and 0.035 pitch are given in both orders, and the worse is reported each time. Rings with a dummy missing on a side or at a corner, with dummies of another model, with a ring device that is not shorted, and with turned units and long dummies (whole and one place short) are included. Garbled records, a missing technology or scale, a hierarchical or empty extraction, missing or garbled gate boxes and a missing file must all fail.

tests/cases/centroid_generate.tcl draws planted layouts in Magic with the kit's nfet_01v8 generator through layout/draw.tcl, into build/tests/centroid_cases/. No GDS is committed. Each layout is eight units of w 2 um and l 0.5 um in two rows, ABBA over BAAB, with a ring of 16 dummies.

| layout | expected |
|---|---|
| centroid_ok | passes, 0.000 pitch and no gap |
| centroid_swapped | the first A and B of the lower row exchanged, each moved by one pitch, fails at 0.250 pitch |
| centroid_no_corner | fails with 1 gap |
| centroid_no_side | fails with 1 gap |
| centroid_no_poly | gates, poly and poly contacts erased, fails with no devices |

A truncated, an empty and a missing GDS, a cell that is not in the GDS, a kit named nokit and a call without both arguments must fail as well.

## Result on the DAC

On build/gds/dac.gds as drawn by the current layout/dac.tcl, the check passes:

| array | units | groups | dummies | pitch (um) | centroid_offset_pitch | ring_gaps |
|---|---|---|---|---|---|---|
| nfet_01v8 w 6 um l 20 um (gn) | 68 | 15 | 14 | 7.000 | 0.000 | 0 |
| pfet_01v8 w 30 um l 20 um (gp) | 20 | 8 | 14 | 26.580 | 0.000 | 0 |

Neither gate line is labelled in the layout, so the check prints Magic's generated names for gn and gp. The n groups are sources of four devices in series and the p groups sources of two, each reference diode counts as one group of three such chains, and the ring rows are long dummies. The nine pfet_01v8_lvt enable switches are noted. An earlier state of the drawing failed the p array at 0.833 pitch, because the middle node of the p reference diode was joined to vdd, which split the diode into two groups.
