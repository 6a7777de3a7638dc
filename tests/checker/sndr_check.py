#!/usr/bin/env python3
import argparse
import sys

import numpy as np

SETTLE = 64
LENGTH = 1024
TONE = 7
BAND = 32
FULL_SCALE = 3.5


def codes(path):
    with open(path) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != ["time", "code"]:
        raise ValueError(f"{path}: no 'time code' header")
    data = np.array([[float(field) for field in line.split()] for line in lines[1:]])
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < SETTLE + LENGTH:
        raise ValueError(f"{path}: fewer than {SETTLE + LENGTH} rows of two fields")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: time does not increase")
    values = data[:, 1]
    if np.any(values != np.round(values)) or np.any(values < 0) or np.any(values > 7):
        raise ValueError(f"{path}: a code is not an integer from 0 to 7")
    return values


def figures(values, window_twice=False, shift=0):
    window = 0.5 * (1.0 - np.cos(2.0 * np.pi * np.arange(LENGTH) / LENGTH))
    levels = values[SETTLE:SETTLE + LENGTH] - 3.5
    windowed = levels * window * (window if window_twice else 1.0)
    powers = 2.0 * np.abs(np.fft.rfft(windowed)) ** 2 / (LENGTH * np.sum(window ** 2))

    # signal and noise bins, moved together by the shift
    tone = TONE + shift
    band = np.arange(3 + shift, BAND + shift + 1)
    signal = powers[band[np.abs(band - tone) <= 1]].sum()
    noise = powers[band[np.abs(band - tone) > 1]].sum()
    if not window_twice and shift == 0 and band[np.argmax(powers[band])] != TONE:
        raise ValueError(f"the largest in-band bin is not {TONE}")
    return 10.0 * np.log10(signal / noise), 10.0 * np.log10(signal / (FULL_SCALE ** 2 / 2.0))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("path")
    parser.add_argument("--window-twice", action="store_true")
    parser.add_argument("--shift-bins", type=int, default=0)
    options = parser.parse_args()
    sndr, dbfs = figures(codes(options.path), options.window_twice, options.shift_bins)
    print(f"sndr_db = {sndr:.4f}")
    print(f"signal_dbfs = {dbfs:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
