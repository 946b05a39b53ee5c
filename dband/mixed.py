"""Mixed-mode S-parameters and stability of the differential amplifier, from the
single-ended four-port that ngspice's .sp gives."""

import numpy as np
import skrf

from . import rf

# The deck's port order. scikit-rf pairs ports 1 and 2, then 3 and 4, each as (p, n),
# and gives the modes in the order d1 d2 c1 c2, so the inputs come first.
PORTS = ("rfinp", "rfinn", "rfoutp", "rfoutn")
DIFFERENTIAL, COMMON = [0, 1], [2, 3]

# wrdata's vectors, column by column as the two-port files are written
ORDER = tuple(f"S_{i}_{j}" for j in range(1, 5) for i in range(1, 5))

# A cut plane is four ports: the networks' side p and n, then the core's side p and n.
PLANE_ORDER = ("S_1_1", "S_2_1", "S_1_2", "S_2_2", "S_3_3", "S_4_3", "S_3_4", "S_4_4")

# single-ended (p, n) to (differential, common), for reflections at 50 ohm a side
TO_MODES = np.array([[1.0, -1.0], [1.0, 1.0]]) / np.sqrt(2)


def port_sources(z0=50):
    """The deck's port sources, in PORTS order, none of them driven."""
    return "".join(f"V{k} {node} 0 dc 0 ac 0 portnum {k} z0 {z0}\n" for k, node in enumerate(PORTS, 1))


def read(path):
    """A four-port in PORTS order from a wrdata file of the 16 vectors in ORDER."""
    return rf.read_wrdata(path, nports=4, order=ORDER)


def modes(network):
    """The mixed-mode two-ports of a four-port in PORTS order, as networks under the
    keys dd, cc, cd (common-mode response to differential drive) and dc."""
    if network.nports != 4:
        raise ValueError(f"a {network.nports}-port is not a differential pair of ports")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    rows = {"d": DIFFERENTIAL, "c": COMMON}
    found = {}
    for key in ("dd", "cc", "cd", "dc"):
        out, into = rows[key[0]], rows[key[1]]
        s = mixed.s[:, out][:, :, into]
        z0 = mixed.z0[:, out]
        found[key] = skrf.Network(frequency=mixed.frequency, s=s, z0=z0)
    return found


def parameter(network, name):
    """One mixed-mode parameter of a four-port, such as 'dd21' or 'cd21', over frequency."""
    if len(name) != 4 or name[:2] not in ("dd", "cc", "cd", "dc") or name[2:] not in ("11", "12", "21", "22"):
        raise ValueError(f"not a mixed-mode parameter: {name}")
    return modes(network)[name[:2]].s[:, int(name[2]) - 1, int(name[3]) - 1]


def mu(network):
    """The load-side stability factor of the differential and common-mode two-ports."""
    found = modes(network)
    return {"dd": rf.mu(found["dd"].s), "cc": rf.mu(found["cc"].s)}


def at(network, frequency):
    """Index of the point within 0.1% of FREQUENCY."""
    k = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[k] - frequency) > 1e-3 * frequency:
        raise ValueError(f"no point near {frequency:g} Hz")
    return k


def conversion_db(network, frequency):
    """Sdd21 over Scd21 at FREQUENCY, in dB: how far the mode conversion sits under the gain."""
    k = at(network, frequency)
    with np.errstate(divide="ignore"):
        return float(20 * np.log10(abs(parameter(network, "dd21")[k]) / abs(parameter(network, "cd21")[k])))


def phase_deg(network, frequency, centre):
    """Phase of Sdd21 at FREQUENCY in degrees, on the turn centred on CENTRE. Phase is
    only known modulo a turn, so a channel's phase is read near the typical one, and a
    phase more than a quarter turn from CENTRE fails rather than wrap."""
    k = at(network, frequency)
    phase = np.degrees(np.angle(parameter(network, "dd21")[k]))
    phase = centre + (phase - centre + 180) % 360 - 180
    if abs(phase - centre) > 90:
        raise ValueError(f"Sdd21 at {frequency:g} Hz is at {phase:.1f} deg, over a quarter turn from {centre:g} deg")
    return float(phase)


def read_plane(*paths):
    """The reflection matrices of both sides of a cut pair, each (n, 2, 2) in (p, n)
    order, from wrdata files of the vectors in PLANE_ORDER, one a sweep in rising
    order. A point that a sweep shares with the one before is taken once."""
    parts = []
    for path in paths:
        data = rf.read_table(path, 3 * len(PLANE_ORDER), "plane file")
        for k in range(1, len(PLANE_ORDER)):
            if not np.allclose(data[:, 3 * k], data[:, 0], rtol=1e-9, atol=0):
                raise ValueError(f"{path}: frequency column of {PLANE_ORDER[k]} differs")
        if parts and np.isclose(data[0, 0], parts[-1][-1, 0], rtol=1e-9, atol=0):
            data = data[1:]
        elif parts and data[0, 0] < parts[-1][-1, 0]:
            raise ValueError(f"{path}: sweep overlaps the one before")
        parts.append(data)
    if not parts:
        raise ValueError("no plane file")
    data = np.concatenate(parts)
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(len(PLANE_ORDER))]
    left = np.stack([np.stack([values[0], values[2]], -1), np.stack([values[1], values[3]], -1)], -2)
    right = np.stack([np.stack([values[4], values[6]], -1), np.stack([values[5], values[7]], -1)], -2)
    return data[:, 0], left, right


def join(*networks):
    """Sweeps of one network in rising order as one network; a point that a sweep
    shares with the one before is taken once."""
    frequency, s = [network.f for network in networks], [network.s for network in networks]
    for k in range(1, len(networks)):
        last = frequency[k - 1][-1]
        if np.isclose(frequency[k][0], last, rtol=1e-9, atol=0):
            frequency[k], s[k] = frequency[k][1:], s[k][1:]
        elif frequency[k][0] < last:
            raise ValueError("sweeps overlap")
    return skrf.Network(frequency=skrf.Frequency.from_f(np.concatenate(frequency), unit="Hz"),
                        s=np.concatenate(s), z0=networks[0].z0[0])


def interstage(gamma_left, gamma_right, frequency=None, band=None):
    """Nyquist test of a cut pair, from each side's (n, 2, 2) reflections in (p, n)
    order. Returns the encirclements of 1 by the whole loop, counted on
    det(I - loop), and for each mode (dd, cc) its own count and least |1 - loop|
    from the diagonal of the loop in mixed mode, that least taken over BAND of
    FREQUENCY where both are given. The modes' counts add up to the whole one when
    the pair is symmetric; the whole one holds either way. The sweep must start where
    the loop has settled to its value at DC, because the contour is closed there by a
    straight line, and a product of two loops near 1 turns twice as fast as either."""
    left = np.asarray(gamma_left, complex)
    right = np.asarray(gamma_right, complex)
    if left.shape != right.shape or left.ndim != 3 or left.shape[1:] != (2, 2):
        raise ValueError("each side needs (n, 2, 2) reflections")
    inside = np.ones(len(left), bool)
    if band is not None:
        frequency = np.asarray(frequency, float)
        inside = (frequency >= band[0] * (1 - 1e-12)) & (frequency <= band[1] * (1 + 1e-12))
        if not np.any(inside):
            raise ValueError(f"no points from {band[0]:g} to {band[1]:g} Hz")
    loop = left @ right
    whole = rf.loop_encirclements(1 - np.linalg.det(np.eye(2) - loop))
    mixed = TO_MODES @ loop @ TO_MODES.T
    found = {"whole": whole}
    for k, key in enumerate(("dd", "cc")):
        count, _ = rf.interstage(mixed[:, k, k], np.ones(len(mixed)))
        found[key] = (count, float(np.min(np.abs(1 - mixed[inside, k, k]))))
    return found
