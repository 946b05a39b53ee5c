#!/usr/bin/env python3
"""channel bench: calibration of the differential IP in one mismatch sample, then its
stage pair currents, and Sdd21, Scd21 and mu of both modes from a coarse four-port .sp
with the found code held as static logic levels."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, mixed, rf, spice  # noqa: E402

CENTRE = 140e9
WIDE = (10e6, 300e9)
PAIRS = range(1, 5)

# Each side's collector current is read on the first inductor of its collector stub,
# which carries it all at DC, because the series line ends on a DC block.
STUBS = {(k, side): f"l.xdut.xchain.xm{k}{side}.xsc{k}.xl.l1#branch" for k in PAIRS for side in "pn"}

WRITE = "wrdata {file} " + " ".join(mixed.ORDER)

# Phase is only known modulo a turn, so each sample's phase is read on the turn centred
# on the phase of the same corner without mismatch. That reference runs at code 32,
# where calibration ends without mismatch, so it is the same number in every sample
# and the samples' spread can't straddle a cut that moves with them.
REFERENCE_CODE = 32
REFERENCE = mixed.port_sources() + f"""
.control
sp lin 1 140g 140g
{WRITE.format(file="reference.txt")}
.endc
"""
MISMATCH = re.compile(r"(?m)^(\.lib \S+ \w+)_mismatch$")

# coarse sweep for mu, with a point on 140 GHz
CHANNEL = mixed.port_sources() + f"""
.control
save all {" ".join(STUBS.values())}
op
{"".join(f"let ic{k}{side} = -{path}{chr(10)}print ic{k}{side}{chr(10)}" for (k, side), path in STUBS.items())}
sp dec 10 10meg 2g
{WRITE.format(file="channel_low.txt")}
sp lin 150 2g 300g
{WRITE.format(file="channel_high.txt")}
.endc
"""


def reference_phase(where):
    """Phase of Sdd21 at 140 GHz in degrees at this corner without mismatch and at
    REFERENCE_CODE, from the sample's header with the kit's mismatch sections replaced
    by their plain ones."""
    header = Path(spice.setting("HEADER"))
    plain = where / "reference_header.spice"
    plain.write_text(MISMATCH.sub(r"\1", header.read_text()))
    os.environ["SIGNOFF_HEADER"] = str(plain)
    try:
        spice.run("reference", bench.static(REFERENCE_CODE, version=bench.DIFF) + REFERENCE, bench.DIFF.hierarchy)
    finally:
        os.environ["SIGNOFF_HEADER"] = str(header)
    dd21 = mixed.parameter(mixed.read(where / "reference.txt"), "dd21")[0]
    return float(np.degrees(np.angle(dd21)))


def main():
    code, found = bench.calibrate(bench.DIFF)
    print(f"code = {code}")
    print(f"cal_clocks = {found['cal_clocks']:g}")

    text = spice.run("channel", bench.static(code, version=bench.DIFF) + CHANNEL, bench.DIFF.hierarchy)
    found = spice.values(text)
    errors, splits = [], []
    for k in PAIRS:
        sides = [found[f"ic{k}{side}"] for side in "pn"]
        # a side under a tenth of its 2.5 mA means a misplaced probe
        if not all(0.25e-3 < current < 10e-3 for current in sides):
            raise spice.SimulationError(f"pair {k}'s collector stubs carry {sides[0]:.4g} and {sides[1]:.4g} A")
        pair = sum(sides)
        print(f"ic{k}_ma = {pair * 1e3:.5f}")
        errors.append(100 * abs(pair - 5e-3) / 5e-3)
        splits.append(100 * abs(sides[0] - sides[1]) / pair)
    print(f"ic_error_pct = {max(errors):.4f}")
    print(f"side_split_pct = {max(splits):.4f}")

    where = spice.folder()
    centre = reference_phase(where)
    print(f"reference_phase_deg = {centre:.3f}")
    network = mixed.join(mixed.read(where / "channel_low.txt"), mixed.read(where / "channel_high.txt"))
    modes = mixed.modes(network)
    print(f"sdd21_140_db = {rf.s21_at_db(modes['dd'], CENTRE):.4f}")
    print(f"sdd21_phase_deg = {mixed.phase_deg(network, CENTRE, centre):.3f}")
    print(f"scd21_140_db = {rf.s21_at_db(modes['cd'], CENTRE):.4f}")
    print(f"mode_conversion_db = {mixed.conversion_db(network, CENTRE):.4f}")
    for key in ("dd", "cc"):
        print(f"mu_{key}_min = {rf.mu_min(modes[key], *WIDE):.5f}")


if __name__ == "__main__":
    spice.command(main, "channel")
