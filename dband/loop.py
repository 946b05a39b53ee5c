"""Loop gain by Tian's method, from the two AC runs of a loop probe.

The probe is a voltage source with its + terminal on node x and a current source
that drives 1 A into x. Run 1 excites the voltage source, run 2 the current source.
"""

import argparse
import sys

import numpy as np


def tian(v1, i1, v2, i2):
    """Loop gain from x's voltage and the probe source's current in both runs."""
    v1, i1, v2, i2 = (np.asarray(part, dtype=complex) for part in (v1, i1, v2, i2))
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def crossings(frequency, gain):
    """Unity-gain frequencies and the phase margin at each, interpolated on log f."""
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    found = []
    for k in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0) | (magnitude[:-1] < 0) & (magnitude[1:] >= 0))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        logf = np.log10(frequency[k]) + share * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        margin = (angle + 360) % 360 - 180
        found.append((10 ** logf, margin))
    return found


def phase_margin(frequency, gain):
    """The least phase margin over every unity crossing, and its frequency."""
    gain = np.asarray(gain, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    if len(frequency) < 2 or len(frequency) != len(gain) or not np.all(np.isfinite(gain)):
        raise ValueError("loop gain data is empty, uneven or not finite")
    if abs(gain[0]) <= 1:
        raise ValueError(f"loop gain at {frequency[0]:g} Hz is {abs(gain[0]):.3g}, not above 1: no loop to judge")
    found = crossings(frequency, gain)
    if not found:
        raise ValueError("the loop gain never falls through 0 dB in the sweep")
    return min(found, key=lambda pair: pair[1])[::-1]


def read(path):
    """A wrdata file of v(x) and i(vi) from run 1 then run 2: eight columns of
    frequency, real and imaginary part, in pairs of vectors."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 12:
        raise ValueError(f"{path}: {data.shape[1]} columns, where 12 are written (4 vectors of frequency, re, im)")
    frequency = data[:, 0]
    v1, i1, v2, i2 = (data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(4))
    return frequency, tian(v1, i1, v2, i2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("data", help="wrdata output of the probe's two runs")
    args = parser.parse_args(argv)
    frequency, gain = read(args.data)
    margin, where = phase_margin(frequency, gain)
    print(f"phase_margin_deg = {margin:.3f}")
    print(f"loop_ugf_hz = {where:.6g}")
    print(f"loop_dc_gain_db = {20 * np.log10(abs(gain[0])):.3f}")


if __name__ == "__main__":
    sys.exit(main())
