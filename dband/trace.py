"""Transient traces from wrdata with one time column and a row of vector names
(wr_singlescale and wr_vecnames), and the calibration code read from them."""

from pathlib import Path

import numpy as np


def read(path, names):
    """{'time': ..., NAME: ...} for each of NAMES, which must all be in the file's header."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no trace at {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: the first line is not a header that starts with time")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: fewer than two points")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    found = {"time": data[:, 0]}
    for name in names:
        found[name] = data[:, header.index(name.lower())]
    return found


def codes(bits, vdd):
    """The code at every point from the six bit voltages, least significant bit first."""
    bits = np.asarray(bits, float)
    if bits.ndim != 2 or bits.shape[0] != 6:
        raise ValueError("six bit traces are needed, least significant first")
    if vdd <= 0:
        raise ValueError("vdd must be positive")
    weights = 1 << np.arange(6)
    return (bits > vdd / 2).astype(int).T @ weights


def first_rise(time, level, threshold):
    """Time at which LEVEL first crosses THRESHOLD upwards, interpolated."""
    time, level = np.asarray(time, float), np.asarray(level, float)
    above = level > threshold
    if above[0]:
        raise ValueError("the trace starts above the threshold")
    if not np.any(above):
        raise ValueError("the trace never rises above the threshold")
    k = int(np.argmax(above))
    fraction = (threshold - level[k - 1]) / (level[k] - level[k - 1])
    return float(time[k - 1] + fraction * (time[k] - time[k - 1]))


def before_rises(time, clock, values, threshold, lead):
    """VALUES at LEAD before every rising crossing of THRESHOLD by CLOCK: what a
    comparator clocked on that edge decides on."""
    time, clock, values = (np.asarray(array, float) for array in (time, clock, values))
    if not len(time) == len(clock) == len(values):
        raise ValueError("time, clock and values differ in length")
    above = clock > threshold
    rises = np.flatnonzero(~above[:-1] & above[1:]) + 1
    if not len(rises):
        raise ValueError("the clock never rises")
    edges = time[rises - 1] + (threshold - clock[rises - 1]) / (clock[rises] - clock[rises - 1]) * (
        time[rises] - time[rises - 1])
    return edges, np.interp(edges - lead, time, values)
