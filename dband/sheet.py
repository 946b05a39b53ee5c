"""Figures and curves for the datasheet's plots, read from the benches' run folders."""

from pathlib import Path

import numpy as np
import skrf

from . import rf, spice


def logged(path, names):
    """The figures NAMES that a bench printed as 'name = number' into its log at PATH.
    A name printed twice with different values is refused, since it is not clear
    which one the plot should show."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no log at {path}")
    text = path.read_text()
    found = {}
    for line in text.splitlines():
        match = spice.VALUE.match(line)
        if not match:
            continue
        name, value = match.group(1).lower(), float(match.group(2))
        if name in found and found[name] != value:
            raise ValueError(f"{path}: {name} is printed twice, as {found[name]:g} and {value:g}")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    return {name: found[name] for name in names}


def joined(wide, band):
    """One network with the points of both, in rising frequency. Where both hold a
    frequency (within 1 ppm), WIDE's point is kept."""
    f = np.concatenate([wide.f, band.f])
    s = np.concatenate([wide.s, band.s])
    order = np.argsort(f, kind="stable")
    f, s = f[order], s[order]
    keep = np.ones(len(f), bool)
    keep[1:] = np.diff(f) > 1e-6 * f[1:]
    return skrf.Network(frequency=skrf.Frequency.from_f(f[keep], unit="Hz"), s=s[keep], z0=50)


def db(values):
    values = np.abs(np.asarray(values, complex))
    if np.any(values == 0):
        raise ValueError("zero magnitude has no dB value")
    return 20 * np.log10(values)


def curves(network):
    """S21, S11 and S22 in dB and mu, against frequency in Hz."""
    s = network.s
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError("a two-port network is needed")
    return {"f": network.f, "s21": db(s[:, 1, 0]), "s11": db(s[:, 0, 0]), "s22": db(s[:, 1, 1]),
            "mu": rf.mu(s)}


def least(frequency, values, low, high):
    """Frequency and value of the least of VALUES from LOW to HIGH, both ends included."""
    frequency, values = np.asarray(frequency, float), np.asarray(values, float)
    inside = (frequency >= low * (1 - 1e-12)) & (frequency <= high * (1 + 1e-12))
    if not np.any(inside):
        raise ValueError(f"no points from {low:g} to {high:g} Hz")
    k = int(np.argmin(np.where(inside, values, np.inf)))
    return float(frequency[k]), float(values[k])


def agree(name, first, second, tolerance):
    """Refuse two readings of one figure that differ by more than TOLERANCE."""
    if not abs(first - second) <= tolerance:
        raise ValueError(f"{name}: {first:.4f} and {second:.4f} differ by more than {tolerance:g}")
    return abs(first - second)


def power_sweep(path):
    """Available input power and output power in dBm, from a bench's *_dbm.txt."""
    data = rf.read_table(path, 2, "power sweep", comment="#")
    if len(data) < 3:
        raise ValueError(f"{path}: {len(data)} rows, expected three or more")
    return data[:, 0], data[:, 1]
