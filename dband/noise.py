"""Noise figure against frequency, from the wrdata file of a .noise sweep."""

import numpy as np

from . import rf

SOURCE_RESISTANCE = 50.0


def read_sweep(path, source_resistance=SOURCE_RESISTANCE):
    """Frequencies and noise figures in dB from wrdata of inoise_spectrum (two columns)."""
    data = rf.read_table(path, 2, "noise sweep")
    return data[:, 0], rf.noise_figure_db(data[:, 1], source_resistance)


def figure_at(frequency, figure, target):
    """The figure at TARGET, which must be within 0.1% of a sampled frequency."""
    frequency = np.asarray(frequency, float)
    k = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[k] - target) > 1e-3 * target:
        raise ValueError(f"no point near {target:g} Hz")
    return float(np.asarray(figure)[k])


def span(frequency, figure, low, high):
    """Least and greatest figure from LOW to HIGH, both ends included."""
    frequency = np.asarray(frequency, float)
    inside = (frequency >= low * (1 - 1e-12)) & (frequency <= high * (1 + 1e-12))
    if not np.any(inside):
        raise ValueError(f"no points from {low:g} to {high:g} Hz")
    values = np.asarray(figure, float)[inside]
    return float(values.min()), float(values.max())
