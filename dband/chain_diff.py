"""Mixed-mode figures of the differential chain bench from its four-port sweeps.

python3 -m dband.chain_diff BAND.txt WIDE.txt [WIDE.txt ...]
"""

import argparse
import sys

import numpy as np

from dband import mixed, rf

BAND = (130e9, 150e9)
WIDE = (10e6, 300e9)


def figures(band, wide):
    """The chain's figures from the band's four-port and the wide one, both in the
    port order of dband.mixed.PORTS. mu and Scc21 are taken over both sweeps, so a
    peak that falls between the wide sweep's points but inside the band is seen."""
    band, wide = mixed.modes(band), mixed.modes(wide)
    with np.errstate(divide="ignore"):
        found = {"sdd21_min_db": rf.s21_min_db(band["dd"], *BAND),
                 "scc21_max_db": max(rf.s21_peak(wide["cc"], *WIDE)[1], rf.s21_peak(band["cc"], *BAND)[1])}
    for key in ("dd", "cc"):
        found[f"mu_{key}_min"] = min(rf.mu_min(wide[key], *WIDE), rf.mu_min(band[key], *BAND))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("band", help="wrdata file of the in-band sweep")
    parser.add_argument("wide", nargs="+", help="wrdata files of the wide sweep, in rising order")
    args = parser.parse_args(argv)
    try:
        band = mixed.read(args.band)
        wide = mixed.join(*(mixed.read(path) for path in args.wide))
        found = figures(band, wide)
    except (OSError, ValueError) as error:
        print(f"chain_diff: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if not np.isfinite(value):
            print(f"chain_diff: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.5f}" if name.startswith("mu_") else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
