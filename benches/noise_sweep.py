#!/usr/bin/env python3
"""noise bench: calibration, then .noise from 110 to 170 GHz with the found code held
as static logic levels, the source resistor at 290 K as in the sparam bench."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, noise, spice  # noqa: E402

# 1 GHz steps, so 140 GHz is a point of its own
SWEEP = (110e9, 170e9, 61)

# The source resistor takes dtemp, exactly as in the sparam bench, because ngspice 45
# puts a resistor given temp=16.85 at 317 K whatever the circuit's temperature.
NOISE = """
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 dtemp={dtemp}
Rload rfout 0 50 noisy=0
.control
op
noise v(rfout) Vsrc lin {points} {low} {high}
setplot noise1
wrdata noise_sweep.txt inoise_spectrum
.endc
"""


def main():
    code, found = bench.calibrate()
    print(f"code = {code}")
    print(f"cal_clocks = {found['cal_clocks']:g}")

    low, high, points = SWEEP
    dtemp = 16.85 - float(spice.setting("TEMP"))
    deck = NOISE.format(dtemp=f"{dtemp:.4f}", points=points, low=f"{low:g}", high=f"{high:g}")
    spice.run("noise_sweep", bench.static(code) + deck, bench.HIERARCHY)
    frequency, figure = noise.read_sweep(spice.folder() / "noise_sweep.txt")
    if len(frequency) != points:
        raise ValueError(f"noise_sweep.txt has {len(frequency)} points, expected {points}")

    print(f"nf_140_db = {noise.figure_at(frequency, figure, 140e9):.4f}")
    band_low, band_high = noise.span(frequency, figure, 130e9, 150e9)
    print(f"nf_band_min_db = {band_low:.4f}")
    print(f"nf_band_max_db = {band_high:.4f}")


if __name__ == "__main__":
    spice.command(main, "noise")
