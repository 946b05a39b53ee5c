#!/usr/bin/env python3
"""compression bench: calibration, then the whole circuit with the found code held
static, driven at 140 GHz with stepped power, for its input 1 dB compression point."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, model, spice  # noqa: E402

# available power at RFIN; the first step is held twice so the networks ring up
# before the first window that counts
SWEEP_DBM = np.arange(-30.0, -5.5, 1.0)
PERIODS = 30

DRIVE = """
Venvelope envelope 0 pwl({pwl})
Bsource source 0 v = v(envelope)*sin(2*pi*{frequency:g}*time)
Rsource source rfin 50
Rload rfout 0 50
.control
tran {step:.4e} {stop:.12e} 0 {step:.4e}
wrdata compression.txt v(source) v(rfout)
.endc
"""


def main():
    where = spice.folder()
    code, found = bench.calibrate()
    print(f"code = {code}")
    print(f"cal_clocks = {found['cal_clocks']:g}")

    amplitudes = model.source_amplitude(SWEEP_DBM)
    pwl, windows = model.stepped_tone(np.concatenate([amplitudes[:1], amplitudes]), model.CENTRE, PERIODS)
    windows = windows[1:]
    period = 1 / model.CENTRE
    deck = bench.static(code) + DRIVE.format(pwl=pwl, frequency=model.CENTRE, step=period / 32,
                                               stop=windows[-1][1] + 2 * period)
    spice.run("compression", deck, bench.HIERARCHY, minutes=40)

    input_dbm, output_dbm = model.power_sweep(where / "compression.txt", windows, where / "compression_dbm.txt")
    print(f"gain_small_db = {output_dbm[0] - input_dbm[0]:.4f}")
    print(f"p1db_in_dbm = {model.compression_point(input_dbm, output_dbm):.3f}")


if __name__ == "__main__":
    spice.command(main, "compression")
