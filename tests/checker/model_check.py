#!/usr/bin/env python3
import math
import sys

import numpy as np
from scipy.interpolate import RegularGridInterpolator

RELATIVE = 0.005


# GBW = gm / (2 pi C), with C summed from its parts: C1 with the Gm-unit inputs
# and wiring, the 16 x 16 um MIM at 2.0 fF/um2 and 0.15 fF/um of perimeter at
# tt, times the corner's factor, and 0.34 pF of the OTA's own
def load(mim_factor):
    return 2.5e-12 + mim_factor * (2.0e-15 * 16 * 16 + 0.15e-15 * 64) + 0.34e-12


def read(path):
    header = None
    rows = []
    with open(path) as handle:
        for line in handle:
            if line.startswith("#") or not line.strip():
                continue
            if header is None:
                header = line.split()
                continue
            rows.append([float(field) for field in line.split()])
    if header[:4] != ["l", "vds", "vsb", "vgs"]:
        raise ValueError(f"{path}: unexpected header {header}")
    return header, np.array(rows)


def grid(path, length, name, vds=None):
    """Columns vgs and NAME at one length, vsb 0, interpolated in vds where asked."""
    header, data = read(path)
    data = data[np.isclose(data[:, 0], length) & np.isclose(data[:, 2], 0.0)]
    if not len(data):
        raise ValueError(f"{path}: no rows at l {length} and vsb 0")
    grids = [np.unique(data[:, 1]), np.unique(data[:, 3])]
    table = np.full([len(grid) for grid in grids], np.nan)
    column = header.index(name)
    for row in data:
        table[np.searchsorted(grids[0], row[1]), np.searchsorted(grids[1], row[3])] = row[column]
    return RegularGridInterpolator(grids, table), grids[1]


def gm(path, length, vds, vgs, width):
    values = {name: grid(path, length, name)[0]([[vds, vgs]])[0] for name in ("id_w", "gm_id")}
    return values["gm_id"] * values["id_w"] * width


def divider(path, length, vds, density, current, resistance):
    """1 / (1 + R gds) of the shift sink, at the gate-source voltage where id_w meets the density."""
    id_w, vgs = grid(path, length, "id_w")
    gds_id = grid(path, length, "gds_id")[0]
    currents = id_w(np.column_stack([np.full(len(vgs), vds), vgs]))
    gate = np.interp(density, currents, vgs)
    return 1 / (1 + resistance * gds_id([[vds, gate]])[0] * current)


def main():
    arguments = sys.argv[1:]
    if len(arguments) not in (15, 16):
        raise SystemExit("model_check.py: 15 arguments, and the MIM factor as an optional 16th")
    (path, length, vds, vgs, width, sink_path, sink_length, gate, density, current, resistance,
     unit_gm, ota_gm, capacitance, gbw) = arguments[:15]
    capacitance_expected = load(float(arguments[15]) if len(arguments) == 16 else 1.0)
    expected_gm = gm(path, float(length), float(vds), float(vgs), float(width)) * divider(
        sink_path, float(sink_length), float(gate), float(density), float(current), float(resistance))
    expected_gbw = float(ota_gm) / (2 * math.pi * capacitance_expected)
    checks = [
        ("unit gm", float(unit_gm), expected_gm),
        ("OTA capacitance", float(capacitance), capacitance_expected),
        ("OTA GBW", float(gbw), expected_gbw),
    ]
    failed = False
    for name, printed, expected in checks:
        error = abs(printed / expected - 1)
        print(f"{name}: tafso {printed:.6g}, numpy {expected:.6g}, relative difference {error:.2e}")
        failed |= not error < RELATIVE
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
