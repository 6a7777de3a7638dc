# gm/ID tables

tafso sizes and predicts from tables of one transistor finger swept in ngspice. A table is swept at one corner and one temperature. The corner gives the transistor, resistor and capacitor models, and the model rows hold at every crossing of supply and temperature, so every sign-off corner has a table at -40, 27 and 85 C. A device's characteristics do not depend on the supply, so each table sweeps the gate up to the highest supply, 1.95 V, and serves all three supplies. `bin/tafso gmid` writes one deck per family, corner and temperature, runs it and writes gmid/FAMILY_CORNER_TEMPERATURE.tbl, for example nfet_01v8_w2_ss_m40c.tbl for ss at -40 C. gmid/sweeps.tcl lists the families, the bias grid, the corners, the supplies and the temperatures. Its corners must equal those of the locked specification, and its supplies and temperatures those of the gm_model and gbw_model rows (tests/gmid.test compares both).

    bin/tafso gmid                                   every family, corner and temperature
    bin/tafso gmid -family pfet_01v8_lvt_w2p7 -corner ss -temp -40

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
- VGS from 0 to 1.95 V, the highest supply, in 25 mV steps, with 1.95 V added as the last point.
- Voltages are magnitudes referred to the source, so a pfet row holds VSG, VSD and VBS.

Each row gives id_w (A/um), gm_id, gds_id and gmb_id (1/V) and cgg_w (F/um). The resistor tables give the resistance of one body against its length.

## Reading

lib/tafso/gmid.tcl loads a table and interpolates multilinearly in VDS, VSB and VGS. A length must be one of the table's, and a point outside the grid fails with the coordinate and its range. `vgs_for` inverts id_w by bisection. tests/gmid.test covers the limits, interpolation between unequal neighbours in both orders, garbled and missing tables, the rebuild of one transistor table and three resistor tables and spot checks against fresh ngspice operating points.

The 63 tables hold 1,185 or 4,740 rows each (78 or 310 kB), 12.4 MB in all. Writing all of them (`bin/tafso gmid -jobs 7`) took 43 s of CPU and 16 s of wall time.
