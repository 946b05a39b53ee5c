"""Supply ripple on a stage's current, from an .ac run with the rail's source at 10 mV."""

import numpy as np

BAND = (1e6, 200e6)


def ripple_pct(frequency, current, dc_current, band=BAND):
    """The largest change of the current over the band, in percent of its DC value."""
    frequency = np.asarray(frequency, dtype=float)
    current = np.asarray(current, dtype=complex)
    if frequency.size == 0 or frequency.shape != current.shape or not np.all(np.isfinite(current)):
        raise ValueError("ripple data is empty, uneven or not finite")
    if not dc_current or not np.isfinite(dc_current):
        raise ValueError(f"DC current {dc_current!r} can't scale the ripple")
    if frequency.min() > band[0] * 1.0001 or frequency.max() < band[1] * 0.9999:
        raise ValueError(f"the sweep {frequency.min():g} to {frequency.max():g} Hz does not cover {band[0]:g} to {band[1]:g} Hz")
    inside = (frequency >= band[0] * 0.9999) & (frequency <= band[1] * 1.0001)
    worst = np.argmax(np.abs(current[inside]))
    return 100 * abs(current[inside][worst]) / abs(dc_current), frequency[inside][worst]


def read(path):
    """A wrdata file of one complex vector: frequency, real and imaginary part."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 3:
        raise ValueError(f"{path}: {data.shape[1]} columns, where 3 are written")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]
