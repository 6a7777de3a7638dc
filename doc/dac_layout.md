# DAC layout

The dac cell is drawn by layout/dac.tcl from the sizes in design/sizes.tcl (section DAC) and matches cells/dac.spice. It holds two common-centroid arrays of unit sources, one of n sources under the steering band of the cell and one of p sources over it, each inside a closed ring of dummies. A small control block right of the n array holds the park switches of the outputs, the inverters, the hold switches, the park switches and dump paths of the diodes, the sleep pulls SN and SP, the p returns RP and RN and the feed mirror NK and NF. All devices come from the generators of the kit. The script writes build/gds/dac.gds and leaves build/mag/dac.mag and build/mag/dac_control.mag beside the device cells. It is built from the repository root with

    make build/gds/dac.gds

and exits with status 1 and a message when a size group is missing, when the diodes differ from the units in model, w or l, or when a group has another finger count than the floorplan draws (three for the diodes, one for every other group).

## Floorplan

From the bottom of the cell up:

| block | height (um) | contents |
|---|---|---|
| n array | 0 to 159.9 | 68 n source devices in 4 rows of 17 and their ring, with the control block at its right |
| steering band | 159.9 to 184.5 | n steering pairs, code channel, p steering pairs with their park switches |
| p array | 184.5 to 339.9 | 20 p source halves in 4 rows of 5 and their ring, in one n-well |

- All source devices lie turned a quarter, width along x and gate pad to the left, so that their strips run along x and every channel between rows can carry a tap strip within the 15 um latch-up distance of every strip.
- The top tap of the n array is the vss rail of the steering band, and the bottom tap of the p array is its vdd rail. The n-well of the p array reaches down to the middle of the code channel and holds the p row of the steering band.
- The control block is the cell dac_control, built by `draw::build` from two routed rows, with RP and RN lying over its vdd rail and NK and NF lying under its vss rail, each with taps on both sides. NF (size group feed_copy) is narrower than NK and starts at the same left end, so the gate pads of the mirror line up. It stands with its gp column under the gp trunk of the p array and its top level with that of the n array, right under the steering band. Its vss rail meets the right tap column of the n array in met1, and its vdd reaches the vdd rail through a met2 strap at its right end.
- Every net that joins the steering band and the control block, and every port of the block, has a met3 column up to the top of the block. The column order keeps each output between its partner and its own n node (n1p i1p i1n n1n), and en and enb stand between the nets of DAC1 and those of DAC2. From left to right the columns are: pd gp pr ref_p readyb ready gn ref_n nd n2p i2p p2p en n1p i1p i1n n1n enb p2n i2n n2n. pd takes the slot left of gp, so that the gp column keeps its offset and the block stays within the width of the p array.

| control row | devices, left to right |
|---|---|
| n, gates up | SN IRN HP KE DPA DPB IEN KN1P KN1N KN2P KN2N |
| p, gates down | IRP HN KD DNB DNA SP IEP KP2P KP2N |

- The switches of each diode stand in a chain whose shared strips are neighbours, from gp over pr, pd and px to vss in the n row, and from gn over ref_n, nd and nx to vdd in the p row. The middle nodes px and nx are joined by a short met2 track and need no column.
- KD (park_diode_n, 4/0.35 um) sets the height of the p row, and the n row keeps the height of the 8 um park switches.

## Arrays

An n source is four devices in series, A (drain side), B, C and D (supply side), and a p source two, A and B. In the n array A and B stand in one column and C and D in the column mirrored through the centre, so that the four devices of a source have their centroid at the centre of the array. In the p array the B half sits at the place of the A half mirrored through the centre. The centroid of every source and of every diode finger is then the centre of its array. All units of an array have one orientation and one pitch.

| array | pitch x by y (um) | rows |
|---|---|---|
| n, 6/20 um | 7.00 by 27.58 | row 4 (A) and row 3 (B): NU0 NV0 NU1 NV1 NU2 NV2 NU3 ND ND ND NV3 NU4 NV4 NU5 NV5 NU6 NV6. Row 2 (C) and row 1 (D): the same in reverse order. |
| p, 30/20 um | 31.00 by 26.58 | row 2 (A): PU1 PD PU3 PD PU5. Row 1 (A): PU0 PU2 PD PU4 PU6. Row 3 and row 4 hold the B halves of rows 2 and 1 in reverse order. |

- In the n array DAC1 and DAC2 units alternate, with the three fingers of the diode in the middle. The p array has the diode in the middle of row 1 and at columns 1 and 3 of row 2.
- Both arrays have all A devices on the side of the steering band. In the n array every A device is in the row next to it. In the p array four rows are needed, so PU1, PU3, PU5 and two diode fingers sit one row further away.
- The n array is centred 19 um left of the cell axis, which keeps its right side where the control block meets it.
- The ring stands one pitch outside the units on every side. Each ring row is made of long dummies whose diffusion spans the whole width of the ring, corners included, and each unit row ends in a dummy of unit size at both ends. Gate, source and drain of each dummy are tied in met1 to the supply of the array, and LVS drops them as shorted devices.

| ring | rows (above and below) | row ends |
|---|---|---|
| n, nfet_01v8, l 20 um, on vss | three dummies of w 41, 48 and 41 um each | eight dummies of 6/20 um |
| p, pfet_01v8, l 20 um, on vdd | three dummies of w 61, 92 and 61 um each | eight dummies of 30/20 um |

The models of the kit stop at w 100 um, so every ring row is split at position boundaries, and the script stops with an error on a longer dummy. `bin/tafso centroid build/gds/dac.gds dac` finds both arrays with an offset of 0.000 pitch and no ring gap.

## Wiring

- **Gate lines.** gn and gp run in met1 through the middle of each unit row over all gate pads. A met3 trunk joins the rows, over the middle diode column of the n array and over the right end of column 4 of the p array. gn goes on to a track in the steering band and gp down to the control block.
- **Middle nodes.** In the n array the first middle node of each source (A to B) and the third (C to D) stay in their column and cross the channel straight in met1. The second (B to C) changes column and crosses the channel between rows 3 and 2 on 15 met2 tracks. A met1 bar across the three diode columns joins the first and the third middle node of the diode fingers. In the p array the middle nodes of row 2 cross to row 3 in the channel between them, and those of row 1 rise in met3 to tracks in the channel under row 4. The diode's middle node joins both channels.
- **Drains.** Each n drain leaves its strip in row 4 straight up in met2 at its column centre, crosses the top ring row and the vss rail, and turns into a met1 pin that lands on the bar joining the common strips of its steering pair. The p drains drop the same way, 7 um left of the column centre from row 1 and 7 um right of it from row 2, onto the park switch KPk of the unit, which lies over its steering pair. A row 1 drain line carries a stub up to row 2, so that all p drain lines have one length and pass over the same row.
- **Shared nets.** n1p, n1n, n2p and n2n run on tracks under the n row, i1p and i1n over the p row. Every pair of one DAC reaches its two tracks through the same pins. gn runs between the DAC2 and the DAC1 tracks.
- **Diode drains.** The three ND fingers rise to the nd track next to the vss rail, and the PD fingers drop to the pd track over the park row. Both tracks end at their columns over the control block, where KD joins nd to ref_n and KE joins pd to pr. nd carries 43.5 fF and pd 64.8 fF, most of it on these tracks.
- **Code lines.** The code lines stay in the channel between the two steering rows, on the gate side of both, where no output or shared net runs. The n gates take 14 tracks near the n row and the p gates 14 tracks near the p row. The two tracks of each line meet at the left end of the cell in a met1 pin, which carries the port.

In the extraction the drains of a kind are alike to a few percent:

| nets | total (fF) |
|---|---|
| na0 to na6 | 4.96 to 5.12 |
| nb0 to nb6 | 5.03 to 5.21 |
| pa0 to pa6 | 12.29 to 12.53 |
| pc0 to pc6 | 1.04 to 1.12 |

Without the stubs on the row 1 drains, pa1, pa3 and pa5 carried 12.3 to 12.5 fF against 9.7 to 9.9 fF for the others.

With the control block at the bottom of the lower band, its met3 columns were 82 um longer, and i1p, i1n and n1n carried 18 fF more, n1p and n2p 13 fF more and the wiring total 90 fF more. We keep it right under the steering band for that reason.

## Ports

| port | layer | place |
|---|---|---|
| d0 to d6, db0 to db6 | met1 | pins at the left end of the code channel |
| en, ready, ref_n, ref_p, i1p, i1n, i2p, i2n | met3 | columns at the top of the control block, with free met3 above them up through the band |
| vss | met1 | tap over the n array |
| vdd | met1 | tap under the p array |

## Size

The cell is 219.23 um wide and 340.07 um high, and signoff reports an area of 74579 um2, two and a half times the 0.03 mm2 planned for the DAC. The rings set most of it. The p array with its ring and taps is 219 um wide and 155 um high, and its 22 ring places take about as much as its 20 units. The n array with its ring is 135 um wide and 160 um high and sets the height of the lower band, and 23 um stay empty at its left. The control block at its right is 60 um wide, which RP and RN set, and 77 um high. Under it, 83 um of the lower band stay empty.

## Verification

Run from the repository root with the current design/sizes.tcl and cells/dac.spice:

    make layout
    signoff extract signoff/modulator.toml dac
    signoff run signoff/modulator.toml --only drc,lvs,pex -v
    bin/tafso centroid build/gds/dac.gds dac

| check | result |
|---|---|
| drc | pass dac: no violation |
| lvs | pass dac: 161 devices and 24 ports match |
| pex | pass dac: 6516 fF and 0 resistors of wiring |
| centroid | n array 0.000 pitch and 0 gaps, p array 0.000 pitch and 0 gaps |

The extracted netlist build/extracted/dac.spice has 189 transistors, the schematic's 161 and the 28 dummies of the rings. Of the wiring total, 4688 fF lie between vdd and vss, most of it the n-well of the p array. layout/draw.tcl is unchanged, and the other cells build as before.

## Open points

- The outputs and the shared nets of DAC1 are not equally loaded. i1p carries 48.4 fF and i1n 50.4 fF, n1p 46.5 fF and n1n 56.3 fF. n1n lies between n1p and gn on its tracks and beside enb in the control block, while n1p lies next to the n row and beside en.
- The code lines carry 15 to 72 fF each, most of it to their complements on the next track.
- In the n array the first and third middle nodes carry 2.7 fF (the diode's 8.9 fF) and the second 9.4 to 29.3 fF (nd_m2 13.3 fF), depending on how far apart the columns of a source are. In the p array the middle nodes carry 15.1 to 45.3 fF (pd_m1 62.2 fF). The supply side of a source holds its middle nodes near the supply, so this load slows the settling of a unit but does not change its current.
- The centroid check notes the nine p park switches on enb (KP0 to KP6, KP2P and KP2N), which have one size and one gate net, as devices that share no source or drain net, and does not treat them as an array.
- Antenna rules are not run by signoff for this cell.
