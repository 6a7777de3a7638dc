# gm/ID tables

tafso sizes and predicts from tables of one transistor finger swept in ngspice at each sign-off corner. `bin/tafso gmid` writes one deck per family and corner, runs it and writes gmid/FAMILY_CORNER.tbl. The families, the bias grid and the corners are listed in gmid/sweeps.tcl, and the corners there must equal those of the locked specification (tests/gmid.test compares them).

    bin/tafso gmid                                   every family and corner
    bin/tafso gmid -family pfet_01v8_lvt_w2p7 -corner ss

The models are loaded as the sign-off loads them: the section tt, ss or ff of the kit's combined library, with the nominal resistor and capacitor files swapped for the high ones at ss and the low ones at ff. Each run gets the sign-off's ngspice settings (`ngbehavior=hsa`, one thread), without which a DC sweep in strong inversion drifts by about 5e-5 from an operating point.

## Families

| family | model | finger width (um) | lengths (um) | used by |
|---|---|---|---|---|
| nfet_01v8_w2 | nfet_01v8 | 2 | 0.15, 0.5, 1, 2 | sizing |
| pfet_01v8_w2 | pfet_01v8 | 2 | 0.15, 0.5, 1, 2 | sizing |
| nfet_01v8_lvt_w19 | nfet_01v8_lvt | 19 | 0.15, 0.18, 0.5, 1 | OTA input pair and n booster |
| pfet_01v8_lvt_w2p7 | pfet_01v8_lvt | 2.7 | 0.35, 1, 2, 4 | unit transconductor core |
| nfet_01v8_w2p5, nfet_01v8_w25 | nfet_01v8 | 2.5, 25 | 0.5 | OTA bias diode and tail |
| res_high_po_0p35 | res_high_po_0p35 | 0.35 | 10 to 300 | level-shift resistors |

The kit's models are binned in width, so a table serves only devices in its own width bin, and tafso looks a device up by its model and exact finger width. The OTA's bias diode (2.5 um) and tail fingers (25 um) lie in different bins, and their width ratio of 80 gives 877 uA of tail current at tt instead of 800 uA, so each has a table.

## Grid

- VDS 0.1, 0.3, 0.6, 1.0 and 1.5 V, VSB 0, 0.3 and 0.6 V.
- VGS from 0 to the corner's vdd in 25 mV steps, with vdd added as the last point where the step does not land on it (ss).
- Voltages are magnitudes referred to the source, so a pfet row holds VSG, VSD and VBS.

Each row gives id_w (A/um), gm_id, gds_id and gmb_id (1/V) and cgg_w (F/um). The resistor tables give the resistance of one body against its length.

## Reading

lib/tafso/gmid.tcl loads a table and interpolates multilinearly in VDS, VSB and VGS. A length must be one of the table's, and a point outside the grid fails with the coordinate and its range. `vgs_for` inverts id_w by bisection. tests/gmid.test covers the limits, interpolation between unequal neighbours in both orders, garbled and missing tables, the rebuild of two committed tables and spot checks against fresh ngspice operating points.

The transistor tables hold 4,380 to 5,475 rows each (250 to 310 kB), 3.3 MB in all. Writing all of them takes about 10 s of CPU on 4 jobs.
