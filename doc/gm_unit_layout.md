# Unit transconductor layout

The unit transconductor is drawn by layout/gm_unit.tcl from the sizes in design/sizes.tcl (section UNIT TRANSCONDUCTOR), with the shared procedures in layout/draw.tcl (layout note, OTA layout note). Every transistor, resistor and capacitor comes from the kit's generators. The script writes build/gds/gm_unit.gds and leaves build/mag/gm_unit.mag beside the generated cells. It is built from the repository root with

    make build/gds/gm_unit.gds

and exits with status 1 and a message on standard error when a size group is missing, or when the shift resistors are not of four segments (nf 4 in the sizes, which the netlist writer also draws as four series segments) that lie on the 5 nm grid.

## Floorplan

Five routed rows lie between the vss rail and the vdd rail. The bypass capacitors and the level-shift resistors lie in a band under the vss rail. Heights are measured from the bottom of the vss rail.

| row | height (um) | devices, left to right | gates face |
|---|---|---|---|
| bias | 1.50 to 18.07 | MT MR SSP, mirrored SSN MQ MB | up |
| sink | 19.97 to 25.04 | KN SFN, ND, mirrored SFP KP | down |
| BN | 27.07 to 28.06 | BN | up |
| core | 29.54 to 32.86 | MP CP RP, mirrored RN CN PV | down |
| load | 35.73 to 53.84 | QN LN, PF, mirrored LP QP, then BP | up |
| level shift | -23.00 to -2.60 | CFP left and CFN right, RSP and RSN under both | |

- BN has a 16 um gate, so it takes a row of its own. It sits on the p-tap over the sink row, which both rows use for their vss strips.
- Each signal path stays on one half of the cell from the input to the output. On the left are inp, gp, fn and outn (SSP, CP, SFN, KN, QN), on the right their mirror images.
- Every row is levelled on its gate side, so that the pads of one gate net share a rail. The 8 um mirrors of the bias row and BP in the load row reach their strip channels through long met1 risers.
- The columns are mirrored about the axis, in the order outn {vss vdd} it pr fn inp gp md gn inn fp vbn vbp ib outp, where braces hold nets that share a slot at different heights. The pitch is 0.63 um, so the outermost columns stand at 4.41 um either side of the axis. vss ends at the p-tap under BN and vdd begins at the n-tap under the load row.
- lp and ln need no column, because QP and LP (QN and LN) turn their shared node to the same channel.

## Matching

- CP and CN stand next to the axis of the core row with the replicas RP and RN between them, in the order CP RP RN CN. The md drains of the replicas face each other across the axis, and the core drains fn and fp face the vdd strips of the replicas.
- ND sits on the axis of the sink row between SFN and SFP, which are drawn as one two-finger device each with vss strips at both ends. KN and KP are at the row ends.
- PF sits on the axis of the load row between LN and LP, all three on one pr rail. QN and QP stand outside the loads with their ln and lp strips next to the loads' drains.
- SSP and SSN are mirrored on both sides of the axis in the bias row, with the it mirror MT and the ib mirror MB at the ends. The drains gp and gn face the axis, where their columns go down to the level shift.
- MP and PV are the p reference pair, at the two ends of the core row. MQ and MR, which feed vbp and pr, are mirrored in the bias row.
- BP has no partner and stands at the right end of the load row, on the vbp rail of QP. Its vdd strip faces the outp strip of QP.

## Level shift

The two MIM capacitors lie side by side under the vss rail, 1.2 um apart, with their top plates towards the axis. The bottom plates keep 1.2 um from any other met3, so only inp and inn run into them: each column stands over its own plate and 1.2 um from the other. gp and gn end 1.2 um above the plates and reach their top plates through a via3 and a met4 strap.

The resistors lie under the capacitors in eight horizontal lines at a 0.83 um pitch, centred on the axis. Each resistor is four straight segments of 20 um. RSP takes the two lines at each end of the stack and RSN the four in the middle, so both have one centroid and each is its own mirror image about the axis. RSP has its nodes at the left end and RSN at the right. The joints are met1 at the line ends, except the one from the second to the seventh line, which runs in met2 across the joints of RSN. The four nodes reach their columns in met2 under the plates and rise to via2 just under the vss rail.

## Taps and well

Substrate taps run under the vss rail and under BN, both tied to vss. The n-well spans the core and load rows, with n-taps under the vdd rail and between the two p rows. The load row is 18.1 um high, so the tap under the vdd rail alone would leave the core row beyond the 15 um latch-up distance.

For the n-tap between the rows, draw.tcl now ends a tap strip of kind ntap 0.2 um inside the cell sides, as the vdd tap already did. The comparator and the OTA have only p-taps between rows and are unchanged.

## Ports

| port | layer | place |
|---|---|---|
| inp, inn | met3 | columns at -1.26 and 1.26 um, from -3.27 to -0.14 um, joined to the bottom plates |
| outn, outp | met3 | columns at -4.41 and 4.41 um, from 25.18 to 35.59 um |
| it | met3 | column at -3.15 um, from 1.04 to 18.54 um |
| ib | met3 | column at 3.78 um, from 1.04 to 18.96 um |
| vdd | met1 | top rail |
| vss | met1 | bottom rail |

## Size

The cell is 45.32 um wide between the rail ends and 78.34 um high from the bottom of the capacitors to the top of the vdd rail. signoff reports a GDS extent of 3576.8 um2. The two 20 x 20 um capacitors side by side set the width, and the rows are at most 22 um wide. The bias and load rows, with their 16 um fingers, set most of the height.

## Verification

The figures below come from these commands, run on the tree of the commit that changes this note:

    make build/gds/gm_unit.gds
    signoff run signoff/modulator.toml -j 6
    signoff extract signoff/modulator.toml gm_unit

| check | result |
|---|---|
| drc | pass, no violation |
| lvs | pass, 36 devices and 8 ports match |
| pex | pass, 384.8 fF and 0 resistors of wiring |

The extracted cell has 26 transistors (SFP and SFN as two fingers each), 8 resistor segments and 2 capacitors, and the schematic has the same segments.

In the extraction (build/extracted/gm_unit.spice) the signal nets carry in total:

| nets | total (fF) |
|---|---|
| gp, gn | 54.43, 54.27 |
| inp, inn | 50.81, 50.55 |
| outn, outp | 7.02, 7.93 |
| fn, fp | 6.09, 6.16 |
| ln, lp | 5.41, 5.48 |

The largest terms are 145.0 fF between vdd and vss, most of it the n-well, and 38.4 fF from gp to inp and from gn to inn, which lie in parallel with the bypass capacitors.

## Open points

- outp carries 0.91 fF more than outn. The vbp track from BP to its column runs over the outp half of the load row's strip channel (1.48 fF from outp to vbp against 0.59 fF from outn), and BP's vdd strip stands beside QP (2.41 fF from outp to vdd against 1.83 fF).
- fn couples 1.31 fF to pr and fp 1.50 fF to vbn, through the tracks of MP and PV over the core row. The totals of fn and fp differ by 0.07 fF.
- The lower halves of the 8 um mirrors in the bias row and the space under BP in the load row are empty. The 16 um fingers of SSP, SSN, QP and QN set the height of those rows.
- Antenna rules are not run by signoff for this cell.
