#!/usr/bin/env python3
"""Table of the figures that signoff sim printed, from a folder of BENCH.CORNER.log files."""

import argparse
import re
import sys
from pathlib import Path

NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


def read_log(path, bench, corner):
    """(figures, problems, rows) of one log: figures as {name: float}, problems as the
    messages of a run that printed no figures, and rows as the verdict lines."""
    head = f"{bench} {corner}:"
    figures, problems, rows = {}, [], []
    for line in Path(path).read_text().splitlines():
        if line.startswith("row "):
            rows.append(line[len("row "):])
        if not line.startswith(head):
            continue
        text = line[len(head):].strip()
        pairs = [part.strip() for part in text.split(",")]
        if all("=" in pair for pair in pairs):
            for pair in pairs:
                name, value = (word.strip() for word in pair.split("=", 1))
                if not NUMBER.match(value):
                    raise ValueError(f"{path}: {name} has no number: {value!r}")
                figures[name] = float(value)
        else:
            problems.append(text)
    if not figures and not problems:
        problems.append("the log holds no line of this bench and corner")
    return figures, problems, rows


def collect(folder):
    """{bench: {corner: (figures, problems, rows)}} for every BENCH.CORNER.log in FOLDER."""
    folder = Path(folder)
    if not folder.is_dir():
        raise FileNotFoundError(f"no folder {folder}")
    found = {}
    for path in sorted(folder.glob("*.log")):
        parts = path.name[:-len(".log")].split(".", 1)
        if len(parts) != 2:
            raise ValueError(f"{path.name} is not named BENCH.CORNER.log")
        bench, corner = parts
        found.setdefault(bench, {})[corner] = read_log(path, bench, corner)
    if not found:
        raise ValueError(f"{folder} holds no BENCH.CORNER.log")
    return found


def table(found):
    """reStructuredText: a list-table a bench, figures down and corners across, then every
    run that printed no figures and every row verdict."""
    out = []
    for bench, runs in found.items():
        corners = list(runs)
        names = []
        for figures, _, _ in runs.values():
            names += [name for name in figures if name not in names]
        out += [f"``{bench}``", "", ".. list-table::", "   :header-rows: 1", ""]
        out += ["   * - Figure"] + [f"     - {corner}" for corner in corners]
        for name in names:
            out.append(f"   * - {name}")
            for corner in corners:
                figures, problems, _ = runs[corner]
                out.append(f"     - {figures[name]:.4g}" if name in figures else "     - no figure")
        out.append("")
        for corner in corners:
            _, problems, rows = runs[corner]
            out += [f"- {corner}: no figures: {problem}" for problem in problems]
            out += [f"- {corner}: row {row}" for row in rows]
        out.append("")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="a folder of BENCH.CORNER.log files, such as build/crossed")
    args = parser.parse_args(argv)
    found = collect(args.folder)
    print(table(found))
    failed = [f"{bench} {corner}" for bench, runs in found.items()
              for corner, (_, problems, _) in runs.items() if problems]
    if failed:
        print(f"runs that printed no figures: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
