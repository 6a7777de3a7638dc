# Comparator layout

The comparator is drawn by a Magic script, layout/comparator.tcl, from the sizes in design/sizes.tcl (section COMPARATOR). Every transistor comes from the kit's device generators, so the script only decides where the devices go and how they are wired. It writes build/gds/comparator.gds and leaves build/mag/comparator.mag with the generated device cells beside it. The Makefile runs it from the repository root:

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/comparator.tcl

The script exits with status 1 and a message on standard error when anything fails, for example a missing size group.

## Scripts

- layout/draw.tcl holds what later cells can reuse: device generation, rows of devices, a channel router for met2 tracks, met3 columns, supply rails with their taps, the n-well and port labels. Coordinates are kept in Magic's internal units of 5 nm.
- layout/comparator.tcl reads the sizes, lists the devices of each row with their nets, and calls `draw::build` with the rows, the column order and the ports.

Each size group is drawn parametrically from its w, l and nf. A group with fingers shorter than 0.26 um is drawn as single-finger devices, because the generator alternates gate contacts between top and bottom on such fingers. Longer fingers stay in one multi-finger device with shared diffusion. The geometry of each generated device (diffusion, contact strips and gate pads) is read back from its .mag file, so the script follows any change of size without hand-tuned offsets.

Routing uses three layers in fixed directions:

- met1 inside the devices: source and drain strips, gate pads, a rail over the pads of neighbouring devices on one gate net, and the short risers that bring a pin to its track.
- met2 horizontal tracks in the channels between rows. Each row turns its gates to one side and its strips to the other, so every sub-channel takes pins from one row only. Tracks are assigned left edge first. A net and its mirror image take the same track where they do not overlap.
- met3 vertical columns, one per net that reaches more than one sub-channel, on a 0.63 um pitch. Nets at different heights may share a column.

Setting the environment variable DRAW_TRACE prints the track assignment with the span of every segment in um, and the height of every row.

## Floorplan

Rows from the vss rail at the bottom to the vdd rail at the top:

| row | devices | gates face |
|---|---|---|
| tail | TAIL | down |
| input pair | DL, INP and INN in ABBA order, DR | up |
| latch n | BNN2 BNN1 SBN2 SBN1 LNP, mirrored LNN BPN1 BPN2 SQN1 SQN2 | down |
| upper p | BNP2 BNP1 SBP2 SBP1 RFP ROP LPP, mirrored LPN RON RFN BPP1 BPP2 SQP1 SQP2 | up |

- The input pair is common-centroid in one row: each side is split into two units of nf/2 fingers and placed A B B A, so the tail node is shared across the row. An odd nf falls back to single-finger units in ABBA sequence, whose centroids differ by a fraction of a pitch.
- A dummy finger (DL, DR) of the pair's w and l sits one item gap beyond each end of the pair, which is the spacing between the pair's own fingers. Its gate pad is tied to both strips by a met1 plate, and the strips run straight down to the tap under the pair, so it needs no track. LVS drops it as a shorted device, and the schematic has no dummies.
- The output buffers and the SR latch sit beside the latch rows. The buffer on outn and the SR half that drives qb are on the left, their mirror images on the right, so outn and outp carry the same gates at mirrored places.
- clkg is a port, since the clock gate moved to the quantizer, and its column stands on the axis. The tail gate is reached by a track under the tail row, where only the tail device is near.
- The reset gates take clkg from the top channel. Their rails rise at the pads nearest the axis (ROP and RON), and the clkg track lies between outn and outp, so both overlap it over the same length at the same spacing wherever it runs.
- Under the pair, the drains fn and fp each run between two tail tracks of equal length, and their strips reach the same depth, so both see the same coupling.
- In the gate channels of the two logic rows, outn and outp take the two middle tracks with q and qb outside them. q is beside outn in the lower channel and beside outp in the upper one, and qb the other way round. In the upper channel clkg runs between outn and outp, in the order qb outn clkg outp q from the row.
- The columns are mirrored about the axis, in the order tail vdd sn qb fn outn inp clkg inn outp fp q sp en vss, with gaps that bring each column over its pins. clkg takes the slot on the axis.
- Substrate taps run under the vss rail, under the pair and at the bottom edge of the n-well, all tied to vss. The vss strips of the tail and of the n logic go straight up to the tap above them. The n-well spans the upper p row with its tap under the vdd rail, inset 0.2 um from the cell sides.
- The vdd and vss rails are met1, 0.48 um wide, run the full cell width and abut in a row of cells. Implants and the n-well reach up to 0.15 um beyond the rails, which neighbours share.

## Size

| layout and sizes | cell (rails) | GDS extent |
|---|---|---|
| lean cell, current design/sizes.tcl (pair w 5 l 0.2 nf 2, latch_p w 2 l 0.15, no clock gate) | 15.90 x 28.85 um | 469.72 um2 |
| lean cell with latch_p w 4 l 0.5 | 15.90 x 30.33 um | 493.62 um2 |
| previous cell (pair w 4 l 0.25 nf 8, clock gate in the cell) | 21.49 x 29.75 um | 651.87 um2 |
| previous cell with the clkg column on the axis | 21.49 x 30.17 um | 661.00 um2 |
| before the buffers (pair w 8 l 0.25 nf 4, logic in rows of its own) | 9.60 x 36.73 um | 364.15 um2 |

The columns set the width of the lean cell: with the clock gate gone, the logic rows hold 14 devices and the pair row 4 and two dummies, and the 25 column slots at 0.63 um pitch span 15.9 um. The 5 um pair fingers make the pair row taller than before, and the short latch pfets took 1.5 um off the upper p row. The GDS extent is the sign-off's figure comparator.area_um2.

## Ports

| port | layer | place |
|---|---|---|
| inp, inn | met3 | short columns just above the pair |
| clkg | met3 | column on the axis |
| en, q, qb | met3 | columns over the two logic rows |
| vdd | met1 | top rail |
| vss | met1 | bottom rail |

## Verification

Run from the repository root with the current design/sizes.tcl and cells/comparator.spice regenerated from it:

    signoff run signoff/modulator.toml --only drc,lvs,pex -v

| check | result |
|---|---|
| drc | pass comparator: no violation |
| lvs | pass comparator: 29 devices and 8 ports match |
| pex | pass comparator: 90.29 fF and 0 resistors of wiring |

The schematic has 29 devices, 4 of them pair fingers. The two dummies are extracted and then dropped by LVS, so the extracted netlist has 31 devices.

In the extraction of the same layout (`signoff extract signoff/modulator.toml comparator`) the nets carry in total, and couple to clkg:

| nets | total (fF) | to clkg (fF) |
|---|---|---|
| fn, fp | 10.36, 10.47 | 0.42, 0.51 |
| outn, outp | 12.37, 12.42 | 1.47, 1.44 |
| q, qb | 9.70, 10.02 | 0.09, 0.28 |
| sn, sp | 6.81, 6.81 | 0.08, 0.07 |
| inp, inn | 1.68, 1.37 | 0.16, 0.14 |

The outn and outp totals differ by 0.05 fF and their couplings to clkg by 0.03 fF. clkg couples 0.09 fF more to fp than to fn, which is the largest difference left between mirror nets of the core. The extraction of the previous cell had fn and fp at 18.0 and 18.1 fF and outn and outp at 13.6 and 13.7 fF, so the smaller pair and the short latch pfets took about 40 % off the latch nodes.

## Offset

The nominal offset is taken from the extracted cell with

    signoff sim signoff/modulator.toml comparator_offset --corner CORNER --samples 0

whose bisection resolves 0.125 mV (comparator offset note).

| corner | offset (mV) | hysteresis (mV) |
|---|---|---|
| tt | 0.5 | -0.25 |
| ss | 0.625 | -0.5 |
| ff | 0.5 | -0.25 |

In the previous cell the offset came almost entirely from clkg. There, setting every clkg coupling in the extracted netlist to the mean of its mirror pair moved the offset at tt from -2.25 to +0.05 mV, and the sensitivity was about 4 mV per fF of difference between clkg to outn and clkg to outp, and about 3.5 mV per fF between clkg to fn and clkg to fp. With the column on the axis, the 0.09 fF between clkg to fp and clkg to fn would give about 0.3 mV at that sensitivity, and more with the smaller pair, so it is the likely source of the +0.5 mV. This was not confirmed by averaging the couplings. The offset is a tenth of the mismatch sigma.

## Open points

- clkg couples 0.09 fF more to fp than to fn. The shapes that carry the difference were not found.
- The 25 column slots set the cell width, and the tail and vss columns stand at the cell edges. Moving both inward would narrow the cell by up to 1.3 um.
- The stored decision reaches the latch through the layout (hysteresis about -0.4 mV, comparator note, Open points). q couples 1.71 fF to outp and qb 1.64 fF to outn, and the channel orders that balance q and qb against outn and outp were kept from the previous cell.
- Antenna rules are not run by signoff for this cell.
