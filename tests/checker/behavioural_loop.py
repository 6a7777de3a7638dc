#!/usr/bin/env python3
"""Exact run of the stage's behavioural loop (benches/design/loop_filter.inc).

The loop is linear between DAC edges, so its state is carried from edge to
edge with the matrix exponential of the filter augmented by the input sine and
the held DAC level: half a period from the sampling edge to the latch edge and
half a period on to the next sample. Writes the code stream in the form of the
sndr deck's codes.dat and the sampled states in volts, as ngspice would.
"""
import argparse
import math
import re
import sys

import numpy as np
from scipy import linalg

PARAMETERS = ("kff", "ks", "c2n", "g", "k0", "ts", "lsb", "rin", "c1")
HEADER = "# Written by tests/checker/behavioural_loop.py; do not edit.\n"


def parameters(path):
    found = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"^\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)\s*$", line)
            if match:
                found[match[1]] = float(match[2])
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise ValueError(f"{path} gives no {', '.join(missing)}")
    return found


def run(values, samples, amplitude_dbfs, tone_bin, record, initial_code=4):
    """Codes and the states x1, x2, y (normalised) at every sampling edge."""
    kff, ks, c2n, g, k0 = (values[name] for name in ("kff", "ks", "c2n", "g", "k0"))
    amplitude = 3.5 * 10.0 ** (amplitude_dbfs / 20.0)
    omega = 2.0 * math.pi * tone_bin / record

    # state: x1, x2, sin, cos, DAC level
    system = np.zeros((5, 5))
    system[0, 1] = -g
    system[0, 2] = amplitude
    system[0, 4] = -1.0
    system[1, 0] = c2n
    system[2, 3] = omega
    system[3, 2] = -omega
    half = linalg.expm(system * 0.5)

    state = np.array([0.0, 0.0, 0.0, 1.0, initial_code - 3.5])
    thresholds = np.arange(-3, 4)
    codes = np.zeros(samples, dtype=int)
    states = np.zeros((samples, 3))
    for n in range(samples):
        y = kff * state[0] + ks * state[1] - k0 * state[4]
        codes[n] = int(np.sum(y > thresholds))
        states[n] = (state[0], state[1], y)
        state = half @ state
        state[4] = codes[n] - 3.5
        state = half @ state
    return codes, states


def sndr(codes, start=64, length=1024, band=32):
    """Hann-windowed SNDR of one record, signal bins 6 to 8 scaled with the length."""
    scale = length // 1024
    level = codes[start:start + length] - 3.5
    window = 0.5 * (1.0 - np.cos(2.0 * np.pi * np.arange(length) / length))
    power = np.abs(np.fft.fft(level * window)) ** 2
    tone = 7 * scale
    signal = power[tone - 1:tone + 2].sum()
    noise = power[3 * scale:band * scale + 1].sum() - signal
    return 10.0 * math.log10(signal / noise)


def prototype(gain=3.0):
    """b11, b10 and k0 whose NRZ pulse, delayed half a period, samples to the
    loop filter of the discrete-time prototype: NTF zeros at wp Ts =
    (pi/16)/sqrt(3), Butterworth poles at the given out-of-band gain."""
    from scipy import optimize, signal

    zero = math.pi / 16.0 / math.sqrt(3.0)
    numerator = np.poly([np.exp(1j * zero), np.exp(-1j * zero)]).real

    def peak(cutoff):
        _, denominator = signal.butter(2, cutoff, "high")
        _, response = signal.freqz(numerator, denominator, np.linspace(0.0, math.pi, 20001))
        return np.abs(response).max() - gain

    _, denominator = signal.butter(2, optimize.brentq(peak, 0.05, 0.99), "high")
    impulse = np.zeros(8)
    impulse[0] = 1.0
    target = signal.lfilter(denominator - numerator, numerator, impulse)

    def sampled(b11, b10, k0):
        # H(s) = (b11 s + b10)/(s^2 + wp^2) in controllable form, pulse from 0.5 to 1.5
        system = np.zeros((3, 3))
        system[0, 1] = -zero ** 2
        system[1, 0] = 1.0
        system[0, 2] = 1.0
        output = np.array([b11, b10])

        def step(state, time, level):
            exponential = linalg.expm(system * time)
            return exponential[:2, :2] @ state + exponential[:2, 2] * level

        state = step(np.zeros(2), 0.5, 1.0)
        response = [0.0, output @ state + k0]
        state = step(step(state, 0.5, 1.0), 0.5, 0.0)
        response.append(output @ state)
        while len(response) < len(target):
            state = step(state, 1.0, 0.0)
            response.append(output @ state)
        return np.array(response)

    fit = optimize.least_squares(lambda values: sampled(*values) - target, [1.0, 1.0, 0.5])
    return fit.x, zero ** 2


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--filter")
    parser.add_argument("--prototype", action="store_true", help="only the coefficients matched to the prototype")
    parser.add_argument("--samples", type=int, default=1088)
    parser.add_argument("--amplitude", type=float, default=-3.0, help="dBFS")
    parser.add_argument("--bin", type=int, default=7)
    parser.add_argument("--codes")
    parser.add_argument("--states")
    parser.add_argument("--long", type=int, default=0, help="also the SQNR of a record this many times longer")
    arguments = parser.parse_args()
    if arguments.prototype:
        (b11, b10, k0), square = prototype()
        print(f"b11 = {b11:.4f}\nb10 = {b10:.4f}\nk0 = {k0:.4f}\nwp2 = {square:.5f}")
        return
    if not arguments.filter:
        parser.error("--filter is required")

    values = parameters(arguments.filter)
    codes, states = run(values, arguments.samples, arguments.amplitude, arguments.bin, 1024)
    period = values["ts"]
    x1scale = period * values["lsb"] / (values["rin"] * values["c1"])

    if arguments.codes:
        with open(arguments.codes, "w") as handle:
            handle.write(HEADER)
            handle.write("time code\n")
            for n, code in enumerate(codes):
                handle.write(f"{(n + 1) * period:.10e} {code:.8e}\n")
    if arguments.states:
        with open(arguments.states, "w") as handle:
            handle.write(HEADER)
            handle.write("time x1 x2 y\n")
            for n, (x1, x2, y) in enumerate(states):
                handle.write(f"{n * period:.10e} {x1 * x1scale:.12e} {x2 * x1scale:.12e} {y * values['lsb']:.12e}\n")

    print(f"sndr_db = {sndr(codes):.3f}")
    print(f"x1_peak = {np.abs(states[:, 0]).max():.4f}")
    print(f"x2_peak = {np.abs(states[:, 1]).max():.4f}")
    print(f"y_peak = {np.abs(states[:, 2]).max():.4f}")
    if arguments.long:
        length = 1024 * arguments.long
        long_codes, _ = run(values, 64 + length, arguments.amplitude, arguments.bin * arguments.long, length)
        print(f"sqnr_long_db = {sndr(long_codes, 64, length):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        print(f"behavioural_loop: {error}", file=sys.stderr)
        sys.exit(1)
