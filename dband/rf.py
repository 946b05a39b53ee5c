"""S-parameter, stability and noise measurements for the RF chain."""

from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
TWO_PORT_ORDER = ("S_1_1", "S_2_1", "S_1_2", "S_2_2")


def read_table(path, columns, what="table", comment=None):
    """A whitespace table of COLUMNS finite numbers a row, whose first column rises,
    as an array. Blank lines, and lines that start with COMMENT where one is given,
    are skipped; anything else that does not fit fails."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no {what} at {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or (comment and line.lstrip().startswith(comment)):
            continue
        fields = line.split()
        if len(fields) != columns:
            raise ValueError(f"{path}:{number}: {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: first column does not rise")
    return data


def read_wrdata(path, nports=2, order=None):
    """Read ngspice wrdata output of complex S vectors into a Network.

    wrdata writes, for each vector, a frequency column followed by the real
    and imaginary parts. order names the vectors as they were written
    (S_i_j, one-based); the default is S_1_1 S_2_1 S_1_2 S_2_2.
    """
    if order is None:
        if nports != 2:
            raise ValueError("give the vector order for more than two ports")
        order = TWO_PORT_ORDER
    if len(order) != nports * nports:
        raise ValueError(f"{len(order)} vectors named for {nports} ports")
    data = read_table(path, 3 * len(order), "S-parameter file")

    freq = data[:, 0]
    s = np.zeros((len(freq), nports, nports), complex)
    for k, name in enumerate(order):
        columns = data[:, 3 * k:3 * k + 3]
        if not np.allclose(columns[:, 0], freq, rtol=1e-9, atol=0):
            raise ValueError(f"{path}: frequency column of {name} differs")
        i, j = _indices(name, nports)
        s[:, i, j] = columns[:, 1] + 1j * columns[:, 2]
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="Hz"), s=s, z0=50)


def _indices(name, nports):
    parts = name.split("_")
    if len(parts) != 3 or parts[0].upper() != "S":
        raise ValueError(f"not an S vector name: {name}")
    i, j = int(parts[1]) - 1, int(parts[2]) - 1
    if not (0 <= i < nports and 0 <= j < nports):
        raise ValueError(f"{name} is outside a {nports}-port")
    return i, j


def _band(network, f_low, f_high):
    f = network.f
    inside = (f >= f_low * (1 - 1e-12)) & (f <= f_high * (1 + 1e-12))
    if not np.any(inside):
        raise ValueError(f"no points from {f_low:g} to {f_high:g} Hz")
    return inside


def s21_min_db(network, f_low, f_high):
    inside = _band(network, f_low, f_high)
    return float(np.min(20 * np.log10(np.abs(network.s[inside, 1, 0]))))


def s21_ripple_db(network, f_low, f_high):
    """Greatest less least S21 from F_LOW to F_HIGH, in dB."""
    inside = _band(network, f_low, f_high)
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than 2 points from {f_low:g} to {f_high:g} Hz")
    gain = 20 * np.log10(np.abs(network.s[inside, 1, 0]))
    return float(np.max(gain) - np.min(gain))


def s11_max_db(network, f_low, f_high):
    return reflection_max_db(network, 1, f_low, f_high)


def reflection_max_db(network, port, f_low, f_high):
    """Greatest reflection at PORT (1 or 2) from F_LOW to F_HIGH, in dB; above 0 dB
    the port reflects with gain."""
    if port not in (1, 2):
        raise ValueError(f"no port {port} on a two-port")
    inside = _band(network, f_low, f_high)
    return float(np.max(20 * np.log10(np.abs(network.s[inside, port - 1, port - 1]))))


def s21_peak(network, f_low, f_high):
    """Frequency and gain in dB of the greatest S21 from F_LOW to F_HIGH."""
    inside = _band(network, f_low, f_high)
    gain = 20 * np.log10(np.abs(network.s[inside, 1, 0]))
    k = int(np.argmax(gain))
    return float(network.f[inside][k]), float(gain[k])


def s21_at_db(network, frequency):
    """S21 in dB at FREQUENCY, which must be within 0.1% of a sampled point."""
    k = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[k] - frequency) > 1e-3 * frequency:
        raise ValueError(f"no point near {frequency:g} Hz")
    return float(20 * np.log10(np.abs(network.s[k, 1, 0])))


def mu(s):
    """Edwards-Sinsky stability factor for the load side, on an (n, 2, 2) array."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def mu_min(network, f_low, f_high):
    inside = _band(network, f_low, f_high)
    return float(np.min(mu(network.s[inside])))


def noise_figure_db(input_noise, source_resistance, temperature=T0):
    """Noise figure from ngspice's input-referred noise density (V/sqrt(Hz)).

    The source resistor must sit at 290 K in the simulation, so that its own
    noise is the reference 4 k T0 Rs.
    """
    input_noise = np.asarray(input_noise, float)
    if source_resistance <= 0 or np.any(~np.isfinite(input_noise)) or np.any(input_noise <= 0):
        raise ValueError("noise density and source resistance must be positive")
    return 10 * np.log10(input_noise ** 2 / (4 * BOLTZMANN * temperature * source_resistance))


def loop_encirclements(loop):
    """Encirclements of 1 by a loop product sampled on rising positive frequencies.

    The negative-frequency half is the conjugate, and the gaps at both ends
    are closed by straight lines. A pair of right-half-plane zeros of
    1 - loop (one oscillation) counts as 2. The sampling must be fine
    enough that the phase of 1 - loop moves less than a quarter turn a step.
    """
    z = 1 - np.asarray(loop, complex)
    closed = np.concatenate([np.conj(z[::-1]), z, np.conj(z[-1:])])
    if np.any(closed == 0):
        raise ValueError("loop passes through 1")
    step = np.diff(np.unwrap(np.angle(closed)))
    sampled = np.ones(len(step), bool)
    sampled[[len(z) - 1, 2 * len(z) - 1]] = False
    if np.max(np.abs(step[sampled])) > np.pi / 2:
        raise ValueError("loop sampled too coarsely for the encirclement count")
    return int(-np.round(np.sum(step) / (2 * np.pi)))


def reflection(z, z0=50.0):
    return (z - z0) / (z + z0)


def interstage(gamma_left, gamma_right):
    """Nyquist test of one plane: returns (encirclements of 1, least |1 - loop|).

    The count assumes that each half is stable with 50 ohm at the cut. A half
    that holds the oscillation itself can read 0, so every plane is tested.
    """
    loop = np.asarray(gamma_left, complex) * np.asarray(gamma_right, complex)
    return loop_encirclements(loop), float(np.min(np.abs(1 - loop)))


def worst_plane(results):
    """The plane with the least distance from 1 among {name: (encirclements, distance)},
    any plane with an encirclement coming first."""
    if not results:
        raise ValueError("no planes")
    return min(results, key=lambda name: (results[name][0] == 0, results[name][1]))


def read_reflections(path):
    """The two reflection coefficients of a cut plane, as wrdata writes S_3_3 and S_4_4."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected 6")
    if not np.all(np.isfinite(data)) or not np.allclose(data[:, 0], data[:, 3], rtol=1e-9, atol=0):
        raise ValueError(f"{path}: garbled reflection data")
    return data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]
