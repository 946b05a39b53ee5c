#!/usr/bin/env python3
"""Wall time of each bench of a signoff run, from its runs' folders: a run starts
when its command line is written (*.log.cmd) and ends when its log was last written.
Each run is one single-threaded ngspice or a script that waits on one, so the runs'
summed time is the bench's CPU time, or more where a run waited for a core."""

import argparse
import sys
from pathlib import Path


def bench_times(spec):
    """{bench: (runs, wall seconds from the first start to the last end, longest run,
    summed run time)}."""
    spec = Path(spec)
    if not spec.is_dir():
        raise FileNotFoundError(f"no run folder at {spec}")
    found = {}
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        spans = []
        for command in bench.glob("*/*.log.cmd"):
            log = command.with_name(command.name[:-len(".cmd")])
            if not log.exists():
                raise FileNotFoundError(f"{command} has no log beside it")
            spans.append((command.stat().st_mtime, log.stat().st_mtime))
        if spans:
            start = min(begin for begin, _ in spans)
            end = max(finish for _, finish in spans)
            lengths = [finish - begin for begin, finish in spans]
            found[bench.name] = (len(spans), end - start, max(lengths), sum(lengths))
    if not found:
        raise ValueError(f"{spec} holds no bench runs")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("spec", help="the spec folder of a run, such as build/signoff/tonic_dband/spec")
    args = parser.parse_args(argv)
    total = 0
    for bench, (runs, wall, longest, summed) in bench_times(args.spec).items():
        print(f"bench {bench}: {runs} runs, {wall:.0f} s wall, longest run {longest:.0f} s, "
              f"runs summed {summed:.0f} s")
        total += summed
    print(f"benches: runs summed {total:.0f} s ({total / 60:.1f} min)")


if __name__ == "__main__":
    sys.exit(main())
