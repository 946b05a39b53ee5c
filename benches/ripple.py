#!/usr/bin/env python3
"""ripple bench: calibration, then .ac from each rail with 10 mV on it, reading stage 1's
collector current from 1 to 200 MHz with the found code held as static logic levels."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, ripple, spice  # noqa: E402

# Stage 1's collector current is the sum of the currents of the two lines that meet
# at its collector, the stub (Xsc1) and the series line (Xlp1); at 200 MHz the lines'
# own shunt capacitance and loss resistors carry under a thousandth of it.
STUB = "l.xdut.xchain.xm1.xsc1.xl.l1#branch"
SERIES = "l.xdut.xchain.xm1.xlp1.l1#branch"
HALVES = ["@q.xdut.xchain.xcore.xs1.xqa.qnpn13g2[ic]", "@q.xdut.xchain.xcore.xs1.xqb.qnpn13g2[ic]"]

RIPPLE = f"""
Rsrc rfin 0 50
Rload rfout 0 50
.control
save {STUB} {SERIES} {HALVES[0]} {HALVES[1]}
op
let ic_dc = {HALVES[0]} + {HALVES[1]}
let lines_dc = -({STUB} + {SERIES})
print ic_dc lines_dc
alter Vvcc acmag=10m
ac dec 40 1meg 200meg
let ripple = {STUB} + {SERIES}
wrdata ripple_vcc.txt ripple
alter Vvcc acmag=0
alter Vvdd33 acmag=10m
ac dec 40 1meg 200meg
let ripple = {STUB} + {SERIES}
wrdata ripple_vdd33.txt ripple
.endc
"""


def main():
    code, _ = bench.calibrate()
    print(f"code = {code}")
    text = spice.run("ripple", bench.static(code) + RIPPLE, bench.HIERARCHY)
    found = spice.values(text)
    # the lines must carry the whole collector current, or the probe misses a path
    if abs(found["lines_dc"] / found["ic_dc"] - 1) > 1e-3:
        raise spice.SimulationError(f"the collector lines carry {found['lines_dc']:.4g} A of {found['ic_dc']:.4g} A")
    where = spice.folder()
    for rail in ("vcc", "vdd33"):
        pct, frequency = ripple.ripple_pct(*ripple.read(where / f"ripple_{rail}.txt"), found["ic_dc"])
        print(f"{rail}_ripple_pct = {pct:.5f}")
        print(f"{rail}_ripple_worst_hz = {frequency:.4g}")


if __name__ == "__main__":
    spice.command(main, "ripple")
