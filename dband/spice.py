"""Running ngspice for the command benches, inside the folder that signoff gives them."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|no such vector|unknown subckt|"
                   r"could not find a valid modelname", re.I | re.M)
FAILED_MEASURE = re.compile(r"^\s*\.?meas(?:ure)?\s+\w+\s+(\w+).*failed!", re.I | re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class SimulationError(RuntimeError):
    pass


def setting(name):
    """One of the SIGNOFF_* variables that the sign-off tool sets for a command bench."""
    value = os.environ.get(f"SIGNOFF_{name}")
    if not value:
        raise SimulationError(f"SIGNOFF_{name} is not set: run this bench through signoff (signoff sim or signoff run)")
    return value


def folder():
    return Path(setting("DIR"))


def values(text):
    """The figures that a log prints as 'name = number', the last one of each name."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


def check(text, deck):
    """Raise on any line that makes the results worthless, a failed measure among them."""
    if bad := ERROR.search(text):
        raise SimulationError(f"{deck}: ngspice: {bad.group(0).strip()}")
    if failed := FAILED_MEASURE.findall(text):
        raise SimulationError(f"{deck}: the measure {failed[0]} found nothing")


def run(name, body, includes=(), minutes=20):
    """Run one deck made of the corner's header, the cells' netlist, the project's
    hierarchy files and BODY. Returns the log's text."""
    where = folder()
    lines = [f"* {name}", f'.include "{setting("HEADER")}"', f'.include "{setting("NETLIST")}"']
    for path in includes:
        text = (ROOT / path).read_text()
        if "$ROOT" in text:
            # ngspice reads $ROOT literally, so such a file is included as a copy with the root filled in
            copy = where / Path(path).name
            copy.write_text(text.replace("$ROOT", str(ROOT)))
            lines.append(f'.include "{copy}"')
        else:
            lines.append(f'.include "{ROOT / path}"')
    # the corner's parameters again, so they win over a default that a file sets, as in a deck bench
    lines += [line for line in Path(setting("HEADER")).read_text().splitlines() if line.lower().startswith(".param")]
    lines += [body.replace("$ROOT", str(ROOT)), ".end", ""]
    deck = where / f"{name}.sp"
    deck.write_text("\n".join(lines))
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=where, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice did not finish in {minutes} minutes") from None
    text = done.stdout + done.stderr
    (where / f"{name}.log").write_text(text)
    check(text, deck)
    if done.returncode:
        raise SimulationError(f"{deck}: ngspice exit code {done.returncode}")
    return text


def command(main, name):
    """Run a command bench's MAIN, and exit non-zero with one line on stderr when a
    simulation fails or its data can't be read, as signoff needs of a command."""
    try:
        main()
    except (SimulationError, ValueError, OSError, KeyError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)
