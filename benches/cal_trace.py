#!/usr/bin/env python3
"""caltrace bench: the calibration run of the command benches, with the code, CAL_DONE,
the comparator's clock and inputs and stage 1's collector current written out over the
whole power-up."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, spice, trace  # noqa: E402

# Stage 1's collector current is read on its stub, which carries it all at DC because
# the series line ends on a DC block (as in the start-up bench).
STUB = "l.xdut.xanalog.xchain.xm1.xsc1.xl.l1#branch"
NODES = ["v(cal_done)", "v(cal_fail)"] + [f"v(code{k})" for k in range(6)] + [
    "v(xdut.cmp_clk)", "v(xdut.xanalog.vrep)", "v(xdut.xanalog.vref)", STUB]

TRACE = f"""
.save v(xdut.cmp_clk) v(xdut.xanalog.vrep) v(xdut.xanalog.vref) {STUB}
.meas tran release param='t_release'
.control
run
set wr_singlescale
set wr_vecnames
wrdata cal_trace.txt {" ".join(NODES)}
.endc
"""


def main():
    levels = bench.corner()
    text = spice.run("cal_trace", bench.CALIBRATION + TRACE, bench.HIERARCHY)
    found = spice.values(text)
    if found.get("done_level", 0) < levels["vdd"] / 2:
        raise spice.SimulationError("cal_trace: CAL_DONE never rose")
    print(f"vdd = {levels['vdd']:g}")
    print(f"cal_clocks = {found['cal_clocks']:g}")
    print(f"t_release_us = {found['release'] * 1e6:.4f}")

    data = trace.read(spice.folder() / "cal_trace.txt", NODES)
    codes = trace.codes([data[f"v(code{k})"] for k in range(6)], levels["vdd"])
    print(f"code = {codes[-1]}")
    # the comparator decides on the rising edge of its clock
    edges, difference = trace.before_rises(data["time"], data["v(xdut.cmp_clk)"],
                                           data["v(xdut.xanalog.vrep)"] - data["v(xdut.xanalog.vref)"],
                                           levels["vdd"] / 2, 1e-9)
    print(f"decisions = {len(edges)}")
    print(f"last_decision_mv = {difference[-1] * 1e3:.4f}")
    print(f"ic1_end_ma = {-data[STUB][-1] * 1e3:.4f}")


if __name__ == "__main__":
    spice.command(main, "caltrace")
