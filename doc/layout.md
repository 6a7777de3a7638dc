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

Setting the environment variable DRAW_TRACE prints the track assignment and the height of every row.

## Floorplan

Rows from the vss rail at the bottom to the vdd rail at the top:

| row | devices | gates face |
|---|---|---|
| logic n | SQN3 SQN2 SQN1, GN2 GN1 GN3, SBN1 SBN2 SBN3 | up |
| tail | TAIL | down |
| input pair | INP and INN in ABBA order | up |
| latch n | LNP, mirrored LNN | down |
| upper p | RFP ROP LPP, mirrored RON RFN LPN | up |
| logic p | SQP3 SQP2 SQP1, GP1 GP2 GP3, SBP1 SBP2 SBP3 | down |

- The input pair is common-centroid in one row: each side is split into two units of nf/2 fingers and placed A B B A, so the tail node is shared across the row. An odd nf falls back to single-finger units in ABBA sequence, whose centroids differ by a fraction of a pitch.
- The latch and reset devices are mirrored about the cell's axis, and so are the SR latch halves in the logic rows, with the clock gate in the middle.
- Under the pair, the drains fn and fp each run between two tail tracks of equal length, and their strips reach the same depth, so both see the same coupling.
- The columns are mirrored about clkg, in the order tail q outn fn vdd inp clk clkg clkb inn en fp outp qb vss. fn and fp have quiet neighbours (vdd and en), and outn and outp have q and qb.
- Substrate taps run under the vss rail, under the pair and at the bottom edge of the n-well, all tied to vss. The n-well spans the two p rows with its tap under the vdd rail, inset 0.2 um from the cell sides.
- The vdd and vss rails are met1, 0.48 um wide, run the full cell width and abut in a row of cells. Implants and the n-well reach up to 0.15 um beyond the rails, which neighbours share.

## Size

| sizes | cell (rails) | GDS extent |
|---|---|---|
| current design/sizes.tcl (pair w 8 l 0.25 nf 4) | 9.60 x 36.73 um | 364.15 um2 |
| first committed sizes (pair w 2 l 0.5 nf 4) | 9.60 x 27.54 um | |

With the current sizes the input pair row alone is 8.6 um high, so the cell is taller than the 30 um aimed for. The width stays below the height, as wanted for seven comparators side by side in the quantizer.

## Ports

| port | layer | place |
|---|---|---|
| inp, inn | met3 | short columns just above the pair |
| clk, en, q, qb | met3 | columns over most of the cell height |
| vdd | met1 | top rail |
| vss | met1 | bottom rail |

## Verification

Run from the repository root with the current design/sizes.tcl and cells/comparator.spice regenerated from it:

    signoff run signoff/modulator.toml --only drc,lvs,pex -v

| check | result |
|---|---|
| drc | pass comparator: no violation (kit KLayout deck and Magic full rules) |
| lvs | pass comparator: 35 devices and 8 ports match |
| pex | pass comparator: 117.3 fF and 0 resistors of wiring |

An earlier revision of the scripts passed the same run on the first committed sizes (42 devices and 8 ports matched, 93.69 fF). The final scripts were also built on the first committed sizes and on two more size sets, one with an odd pair finger count and pair fingers under 0.26 um, one with three-finger pair units and two-finger logic. Each was checked with the kit's KLayout deck and Magic's full rules, run as signoff runs them, and with `signoff extract`: no violation, and the layout matched the schematic every time. These three were not put through a full signoff run.

In the extraction of the current layout (`signoff extract signoff/modulator.toml comparator`) fn carries 15.86 fF and fp 16.17 fF in total, and outn 15.22 fF against 15.81 fF for outp. The outn and outp difference comes from the logic rows, where en and the clock nets pass closer to outp.

## Open points

- No dummy fingers are drawn at the ends of the pair, so the outer A units see a different edge than the inner B units. Dummies would need a vss connection above the pair, where the inp and inn columns now sit.
- The height exceeds 30 um with the wide pair. Moving the SR latch and clock gate beside the latch rows, or folding the 8 um pair fingers, would bring it down.
- Antenna rules are not run by signoff for this cell.
