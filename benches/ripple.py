#!/usr/bin/env python3
"""ripple bench: calibration, then .ac from each rail with 10 mV on it, reading stage 1's
collector current from 1 to 200 MHz with the found code held as static logic levels.
With --diff it runs the differential version and reads stage pair 1."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, ripple, spice  # noqa: E402

# Stage 1's collector current is the sum of the currents of the two lines that meet
# at its collector, the stub (Xsc1) and the series line (Xlp1); at 200 MHz the lines'
# own shunt capacitance and loss resistors carry under a thousandth of it. At DC the
# series line ends on a DC block, so the stub carries it all. The extracted core's
# devices lose their names, so the lines, outside the core, are the probe. In the
# differential version stage 1 is a pair, and both of its sides are summed.
PROBES = {
    "single": ["l.xdut.xchain.xm1.xsc1.xl.l1#branch", "l.xdut.xchain.xm1.xlp1.l1#branch"],
    "diff": [f"l.xdut.xchain.xm1{side}.{line}#branch" for side in "pn" for line in ("xsc1.xl.l1", "xlp1.l1")],
}

RIPPLE = """
{terminations}.control
save {probes}
op
let ic_dc = -({current})
print ic_dc
alter Vvcc acmag=10m
ac dec 40 1meg 200meg
let ripple = {current}
wrdata ripple_vcc.txt ripple
alter Vvcc acmag=0
alter Vvdd33 acmag=10m
ac dec 40 1meg 200meg
let ripple = {current}
wrdata ripple_vdd33.txt ripple
.endc
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--diff", action="store_true", help="the differential version")
    args = parser.parse_args()
    version, probes = (bench.DIFF, PROBES["diff"]) if args.diff else (bench.SINGLE, PROBES["single"])

    code, _ = bench.calibrate(version)
    print(f"code = {code}")
    deck = RIPPLE.format(terminations=version.terminations, probes=" ".join(probes), current=" + ".join(probes))
    text = spice.run("ripple", bench.static(code, version=version) + deck, version.hierarchy)
    found = spice.values(text)
    # a stage that carries less than a tenth of its 5 mA means a misplaced probe
    if not 0.5e-3 < found["ic_dc"] < 20e-3:
        raise spice.SimulationError(f"stage 1's collector lines carry {found['ic_dc']:.4g} A")
    where = spice.folder()
    for rail in ("vcc", "vdd33"):
        pct, frequency = ripple.ripple_pct(*ripple.read(where / f"ripple_{rail}.txt"), found["ic_dc"])
        print(f"{rail}_ripple_pct = {pct:.5f}")
        print(f"{rail}_ripple_worst_hz = {frequency:.4g}")


if __name__ == "__main__":
    spice.command(main, "ripple")
