#!/usr/bin/env python3
"""logic bench: cal_sar's self-checking testbench and its reset test, in Icarus."""

import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import logic, spice  # noqa: E402
from dband.spice import ROOT, SimulationError  # noqa: E402

RTL = ["rtl/cal_sar.sv"]
TESTBENCHES = {
    "cal_sar_tb": ["rtl/tb/replica_loop.sv", "rtl/tb/cal_sar_tb.sv"],
    "cal_sar_reset_tb": ["rtl/tb/cal_sar_reset_tb.sv"],
}


def tool(command, log, minutes=2):
    """Run COMMAND in the run folder, keep its output in LOG, and return it."""
    where = spice.folder()
    try:
        done = subprocess.run(command, cwd=where, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{command[0]} did not finish in {minutes} minutes ({log})") from None
    text = done.stdout + done.stderr
    (where / log).write_text(text)
    if done.returncode:
        raise SimulationError(f"{command[0]} exit code {done.returncode} ({log}):\n{text.strip()}")
    return done.stdout


def simulate(top):
    sources = [str(ROOT / path) for path in TESTBENCHES[top] + RTL]

    # --sched-zero-delay because the testbenches do take zero delays (a reset on the edge)
    tool(["verilator", "--lint-only", "--timing", "--sched-zero-delay", "--top-module", top, *sources],
         f"{top}.lint.log")

    tool(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", top, "-o", f"{top}.vvp", *sources],
         f"{top}.compile.log")
    return tool(["vvp", "-n", f"{top}.vvp"], f"{top}.log")


def main():
    bench, failed = logic.bench_figures(simulate("cal_sar_tb"))
    reset, unknown = logic.reset_figures(simulate("cal_sar_reset_tb"))
    for line in failed + unknown:
        print(f"  {line}")
    for name, value in {**bench, **reset}.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    spice.command(main, "logic")
