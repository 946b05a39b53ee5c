"""Touchstone file of a two-port from ngspice wrdata sweeps.

python3 -m dband.touchstone OUT.s2p SWEEP.txt [SWEEP.txt ...]
"""

import sys
from pathlib import Path

import numpy as np
import skrf

from dband import rf


def join(sweeps, name="network"):
    """One Network from several wrdata sweeps of the same two-port, on the union of
    their frequencies. A point within 1e-9 of one already taken is dropped, so the
    earlier sweep wins where two overlap."""
    if not sweeps:
        raise ValueError("no sweeps to join")
    frequency, s = [], []
    for network in sweeps:
        for f, point in zip(network.f, network.s):
            if any(abs(f - taken) <= 1e-9 * f for taken in frequency):
                continue
            frequency.append(f)
            s.append(point)
    order = np.argsort(frequency)
    return skrf.Network(frequency=skrf.Frequency.from_f(np.array(frequency)[order], unit="Hz"),
                        s=np.array(s)[order], z0=50, name=name)


def write(path, sweep_paths):
    """Read each wrdata sweep, join them and write PATH (NAME.s2p)."""
    path = Path(path)
    if path.suffix != ".s2p":
        raise ValueError(f"{path}: a two-port's Touchstone file ends in .s2p")
    network = join([rf.read_wrdata(sweep) for sweep in sweep_paths], path.stem)
    network.write_touchstone(filename=path.stem, dir=str(path.parent))
    if not path.is_file():
        raise OSError(f"scikit-rf wrote no {path}")
    return network


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        network = write(argv[0], argv[1:])
    except (OSError, ValueError) as error:
        print(f"touchstone: {error}", file=sys.stderr)
        return 1
    print(f"touchstone: {argv[0]}, {len(network.f)} points from {network.f[0] / 1e9:.3g} to "
          f"{network.f[-1] / 1e9:.4g} GHz", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
