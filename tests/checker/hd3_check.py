#!/usr/bin/env python3
import sys

import numpy as np
from scipy.interpolate import CubicSpline

POINTS = 4096


def static_hd3(path, amplitude):
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["v-sweep", "current"]:
            raise ValueError(f"{path}: unexpected header {header}")
        data = np.loadtxt(handle)
    transfer = CubicSpline(data[:, 0], data[:, 1])
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    spectrum = np.abs(np.fft.rfft(transfer(amplitude * np.sin(phase))))
    return 20 * np.log10(spectrum[3] / spectrum[1]), 2 * spectrum[1] / POINTS / amplitude


def main():
    path, amplitude, transient_hd3, transient_gm, decibels = sys.argv[1:]
    hd3, gm = static_hd3(path, float(amplitude))
    print(f"HD3: static {hd3:.2f} dB, transient {float(transient_hd3):.2f} dB")
    print(f"Gm at the amplitude: static {gm * 1e6:.2f} uA/V, small signal {float(transient_gm):.2f} uA/V")
    return 0 if abs(hd3 - float(transient_hd3)) <= float(decibels) and abs(gm * 1e6 / float(transient_gm) - 1) < 0.05 else 1


if __name__ == "__main__":
    sys.exit(main())
