#!/usr/bin/env python3
"""flow bench: cal_sar through the stock OpenROAD flow at 10 MHz, with the routing and
DRC violations and the worst slack at the slow and fast corners."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import flow, spice  # noqa: E402
from dband.spice import ROOT, SimulationError  # noqa: E402

CORNERS = ("slow", "fast")
MINUTES = 20


def main():
    run = spice.folder() / "orfs"
    try:
        done = subprocess.run(["bash", str(ROOT / "flow/cal_sar/run.sh"), str(run)], cwd=ROOT,
                              capture_output=True, text=True, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"the flow did not finish in {MINUTES} minutes") from None
    if done.returncode:
        raise SimulationError(f"flow/cal_sar/run.sh exit code {done.returncode}:\n{done.stderr.strip()}")

    reports = run / "reports/ihp-sg13g2/cal_sar/base"
    route_log = run / "logs/ihp-sg13g2/cal_sar/base/5_2_route.log"
    router = flow.route_violations(reports / "5_route_drc.rpt", route_log)
    antenna = flow.antenna_violations(route_log)
    rules, density = flow.klayout_markers(reports / "6_drc.lyrdb")
    slacks = {corner: flow.timing(run / f"timing_{corner}.log", corner) for corner in CORNERS}
    setup, hold = flow.worst_slacks(slacks)
    cells, area = flow.design_size(run / "timing_slow.log")

    print(f"router_violations = {router}")
    print(f"antenna_violations = {antenna}")
    print(f"klayout_drc_markers = {rules}")
    print(f"klayout_density_markers = {density}")
    print(f"drc_violations = {router + antenna + rules}")
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"setup_slack_{corner}_ns = {corner_setup:.4f}")
        print(f"hold_slack_{corner}_ns = {corner_hold:.4f}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.0f}")


if __name__ == "__main__":
    spice.command(main, "flow")
