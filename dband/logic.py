"""Reading the logs of cal_sar's testbenches."""

import re

FIGURE = re.compile(r"^([a-z_]+) = (\d+)$")
FAILURE = re.compile(r"^FAIL \S")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\w+\)$")


def read_log(text, marker, names):
    """The integer figures NAMES of a testbench's log, and its FAIL lines. Every line
    but vvp's own $finish line must be a figure, a FAIL line or the end marker, which
    comes last, and each figure must be given once. A log without the marker stopped
    short."""
    figures = {}
    failures = []
    ended = False
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line or FINISH.match(line):
            continue
        if ended:
            raise ValueError(f"line {number} after the end marker: {line!r}")
        if line == marker:
            ended = True
        elif FAILURE.match(line):
            failures.append(line)
        elif match := FIGURE.match(line):
            name, value = match.groups()
            if name in figures:
                raise ValueError(f"line {number}: {name} given twice")
            figures[name] = int(value)
        else:
            raise ValueError(f"line {number} can't be read: {line!r}")
    if not ended:
        raise ValueError(f"no end marker '{marker}': the simulation stopped short")
    if missing := [name for name in names if name not in figures]:
        raise ValueError(f"no figure {', '.join(missing)} before '{marker}'")
    return {name: figures[name] for name in names}, failures


def bench_figures(text):
    """failures, searches and cal_clocks of cal_sar_tb, with its FAIL lines. The bench
    prints one FAIL line a failure, so the two counts must agree."""
    figures, failures = read_log(text, "cal_sar_tb: end", ["failures", "searches", "cal_clocks"])
    if figures["failures"] != len(failures):
        raise ValueError(f"failures = {figures['failures']} with {len(failures)} FAIL lines")
    if figures["searches"] == 0:
        raise ValueError("the testbench ran no search")
    return figures, failures


def reset_figures(text):
    """reset_unknown_outputs and reset_samples of cal_sar_reset_tb, with its FAIL lines,
    one a unit and sample that has any unknown output."""
    figures, failures = read_log(text, "cal_sar_reset_tb: end", ["reset_unknown_outputs", "reset_samples"])
    if figures["reset_samples"] == 0:
        raise ValueError("the reset test took no sample")
    if (figures["reset_unknown_outputs"] == 0) != (not failures):
        raise ValueError(f"reset_unknown_outputs = {figures['reset_unknown_outputs']} with {len(failures)} FAIL lines")
    return figures, failures
