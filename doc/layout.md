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
| latch n | BNN2 BNN1 SBN2 SBN1 LNP, mirrored LNN BPN1 BPN2 SQN1 SQN2, then GN2 GN1 GN3 | down |
| upper p | BNP2 BNP1 SBP2 SBP1 RFP ROP LPP, mirrored LPN RON RFN BPP1 BPP2 SQP1 SQP2, then GP1 GP2 GP3 | up |

- The input pair is common-centroid in one row: each side is split into two units of nf/2 fingers and placed A B B A, so the tail node is shared across the row. An odd nf falls back to single-finger units in ABBA sequence, whose centroids differ by a fraction of a pitch.
- A dummy finger (DL, DR) of the pair's w and l sits one item gap beyond each end of the pair, which is the spacing between the pair's own fingers. Its gate pad is tied to both strips by a met1 plate, and the strips run straight down to the tap under the pair, so it needs no track. LVS drops it as a shorted device, and the schematic has no dummies.
- The output buffers and the SR latch sit beside the latch rows. The buffer on outn and the SR half that drives qb are on the left, their mirror images on the right, so outn and outp carry the same gates at mirrored places. The clock gate is at the right end of both rows, outside the mirrored core, and the two rows are centred on the core rather than on their own width.
- The clkg column stands over the clock gate at the right end, not on the axis. The clock gate outputs (GN3, GP3) reach it over short segments at the right end of the channel between the two logic rows, so clkg has no track over the latch halves there. The tail gate is reached by a track under the tail row, where only the tail device is near.
- The reset gates take clkg from the top channel. Their rails rise at the pads nearest the axis (ROP and RON), and the clkg track lies between outn and outp, so both overlap it over the same length at the same spacing wherever it runs.
- Under the pair, the drains fn and fp each run between two tail tracks of equal length, and their strips reach the same depth, so both see the same coupling.
- In the gate channels of the two logic rows, outn and outp take the two middle tracks with q and qb outside them. q is beside outn in the lower channel and beside outp in the upper one, and qb the other way round. In the upper channel clkg runs between outn and outp, in the order qb outn clkg outp q from the row.
- The columns are mirrored about the axis, in the order tail vdd sn qb fn outn inp inn outp fp q sp en clk clkb clkg vss, with gaps that bring each column over its pins. The slot on the axis is empty. Only clk, clkb and clkg have no column at the mirrored place.
- Substrate taps run under the vss rail, under the pair and at the bottom edge of the n-well, all tied to vss. The vss strips of the tail and of the n logic go straight up to the tap above them. The n-well spans the upper p row with its tap under the vdd rail, inset 0.2 um from the cell sides.
- The vdd and vss rails are met1, 0.48 um wide, run the full cell width and abut in a row of cells. Implants and the n-well reach up to 0.15 um beyond the rails, which neighbours share.

## Size

| layout and sizes | cell (rails) | GDS extent |
|---|---|---|
| current layout, current design/sizes.tcl (pair w 4 l 0.25 nf 8, tail w 3) | 21.49 x 29.75 um | 651.87 um2 |
| clkg column on the axis, current sizes | 21.49 x 30.17 um | 661.00 um2 |
| clkg column on the axis, tail w 1 and smaller logic devices | 21.49 x 28.17 um | 617.52 um2 |
| before the buffers (pair w 8 l 0.25 nf 4, logic in rows of its own) | 9.60 x 36.73 um | 364.15 um2 |

The pair with 4 um fingers is 4.6 um high, and moving the logic beside the latch rows removed two rows with their channels. The upper p row, with the clock gate at its right end, sets the width, and the pair row of 16 single-finger devices and two dummies is only slightly narrower. The wider tail and the 2.52 um p devices of the clock gate and the SR latch made the cell 2 um taller. Moving the clkg column to the clock gate took one track out of the channel between the logic rows, which saved 0.42 um of height.

## Ports

| port | layer | place |
|---|---|---|
| inp, inn | met3 | short columns just above the pair |
| clk, en, q, qb | met3 | columns over the two logic rows, from 11.5 to 27.5 um |
| vdd | met1 | top rail |
| vss | met1 | bottom rail |

## Verification

Run from the repository root with the current design/sizes.tcl and cells/comparator.spice regenerated from it:

    signoff run signoff/modulator.toml --only drc,lvs,pex -v

| check | result |
|---|---|
| drc | pass comparator: no violation |
| lvs | pass comparator: 47 devices and 8 ports match |
| pex | pass comparator: 141 fF and 0 resistors of wiring |

The schematic has 47 devices because every pair finger is its own device (16 for the pair). The two dummies are extracted and then dropped by LVS.

In the extraction of the same layout (`signoff extract signoff/modulator.toml comparator`) the nets carry in total, and couple to clkg:

| nets | total (fF) | to clkg (fF) | total with the clkg column on the axis (fF) | to clkg, column on the axis (fF) |
|---|---|---|---|---|
| fn, fp | 18.03, 18.10 | 0.09, 0.12 | 18.30, 18.58 | 0.37, 0.60 |
| outn, outp | 13.55, 13.67 | 1.18, 1.18 | 14.20, 14.57 | 1.22, 1.59 |
| q, qb | 10.39, 10.72 | 0.07, 0.21 | 11.00, 10.82 | 0.99, 0.28 |
| sn, sp | 8.12, 8.21 | 0.06, 0.16 | 8.11, 8.25 | 0.12, 0.33 |
| inp, inn | 5.02, 4.26 | 0.05, 0.01 | 5.10, 4.34 | 0.14, 0.17 |

Both columns are from the current design/sizes.tcl. The outn and outp couplings to clkg now differ by 0.002 fF. The track between them raised each from about 0.2 fF, but the totals of outn and outp fell because the long clkg tracks in the channel over the latch are gone.

The inp and inn difference comes from the pair's outer fingers, which are both inp (A units) and so are the ones next to the vss dummies, and from the inp track lying nearer the pair than the inn track. The inputs are driven from low impedance, and their load does not move the offset. The remaining outn and outp difference of 0.12 fF is spread over small couplings. outn has 0.18 fF more to vdd, which fits the buffer on outn having a vdd gate where the one on outp has an en gate. outp has 0.05 to 0.07 fF more to fp, q, sn, sp and en than outn has to the mirror nets. These were not traced to shapes. In an earlier extraction, the router's own left-edge order for the logic channels left outn and outp 1.04 fF apart (11.04 against 12.08 fF) at a lower total, and the fixed order was kept for the smaller difference.

## Offset

The nominal offset is taken from the extracted cell with

    signoff sim signoff/modulator.toml comparator_offset --corner CORNER --samples 0

whose ramp steps 0.5 mV. A finer figure comes from the same deck with `span=6m step=0.1m`, run on the same extracted netlist and corner.

| corner | offset, 0.5 mV steps (mV) | hysteresis, 0.5 mV steps (mV) | offset, 0.1 mV steps (mV) | offset with the clkg column on the axis, 0.5 mV steps (mV) |
|---|---|---|---|---|
| tt | 0 | -0.5 | -0.05 | -2.25 |
| ss | 0 | -0.5 | -0.05 | -2.25 |
| ff | 0 | -0.5 | -0.05 | -2 |

The hysteresis of -0.5 mV is one ramp step. With 0.1 mV steps it is 0 at every corner.

The offset came almost entirely from clkg. In the earlier layout, setting every clkg coupling in the extracted netlist to the mean of its mirror pair moved the offset at tt from -2.25 to +0.05 mV (0.1 mV steps). Doing the same for the couplings of fn, fp, outn and outp to nets other than clkg gave -2.35 mV, and for the couplings among the logic nets -2.25 mV. The sensitivity is about 4 mV per fF of difference between clkg to outn and clkg to outp, and about 3.5 mV per fF between clkg to fn and clkg to fp.

## Open points

- The pair was split into 4 um fingers to bring the height down. The mismatch offset of this layout is in doc/comparator.md (sigma 1.9 to 2.1 mV over 30 seeds at each corner).
- The cell is 21.5 um wide, more than twice the previous width, because the pair row holds 18 single-finger devices and the logic now shares the latch rows. Multi-finger pair units would be narrower, but the kit generator alternates gate contacts on fingers shorter than 0.26 um.
- clkg still couples 0.03 fF more to fp than to fn. The source was not found, and by the sensitivity above it is worth about 0.1 mV.
- fn couples 0.12 fF more to qb than fp to q, and q and qb differ by 0.33 fF in total, mostly to vss and clkg. These were not traced further, since the offset is within 0.1 mV at every corner.
- Antenna rules are not run by signoff for this cell.
