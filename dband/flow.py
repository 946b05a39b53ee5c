"""Reading the reports of cal_sar's run through the OpenROAD flow."""

import math
import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROUTER_VIOLATION = re.compile(r"^\s*violation type:", re.M)
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
CORNER = re.compile(r"^corner (\S+) (\S+)$", re.M)
WORST = re.compile(r"^worst slack (max|min) (.*)$", re.M)
CELLS = re.compile(r"^cells (\d+)$", re.M)
AREA = re.compile(r"^Design area (\d+(?:\.\d+)?) um\^2 ", re.M)
# check_setup's warnings (unclocked or unconstrained pins, loops) leave paths untimed
TOOL_ERROR = re.compile(r"^\s*(\[ERROR|\[WARNING|Error|Warning)\b.*|No paths found", re.M)

# Rules on the density of a layer hold for a whole chip after its fill, and the deck
# words each of them as a density or a coverage ratio.
DENSITY = re.compile(r"\bdensity\b|coverage ratio", re.I)


def _one(pattern, text, what):
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"{what}: {len(found)} matches where one was expected")
    return found[0]


def route_violations(report, log):
    """Violations that the detailed router left, counted in its DRC report and held
    against the last count in its log."""
    text = Path(report).read_text()
    count = len(ROUTER_VIOLATION.findall(text))
    if text.strip() and count == 0:
        raise ValueError(f"{report}: no violation read from a report that is not empty")
    logged = ROUTER_COUNT.findall(Path(log).read_text())
    if not logged:
        raise ValueError(f"{log}: no violation count from the detailed router")
    if int(logged[-1]) != count:
        raise ValueError(f"{report} lists {count} violations and {log} counts {logged[-1]}")
    return count


def antenna_violations(log):
    """Nets that break the antenna rules in the last check of LOG."""
    found = ANTENNA_COUNT.findall(Path(log).read_text())
    if not found:
        raise ValueError(f"{log}: no antenna check")
    return int(found[-1])


def klayout_markers(path):
    """Markers of a KLayout report database, as (rule markers, density markers)."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: {error}") from None
    if root.tag != "report-database" or root.find("categories") is None or root.find("items") is None:
        raise ValueError(f"{path}: not a KLayout report database")
    described = {}
    for category in root.find("categories").iter("category"):
        described[category.findtext("name")] = category.findtext("description") or ""
    rules = density = 0
    for item in root.find("items"):
        name = (item.findtext("category") or "").strip("'")
        if name not in described:
            raise ValueError(f"{path}: a marker of the unknown rule {name!r}")
        if DENSITY.search(described[name]):
            density += 1
        else:
            rules += 1
    return rules, density


def timing(path, corner):
    """Worst setup and hold slack in ns from the timing report of CORNER."""
    text = Path(path).read_text()
    if _one(CORNER, text, f"{path}, corner line")[0] != corner:
        raise ValueError(f"{path} is not the report of corner {corner}")
    if bad := TOOL_ERROR.search(text):
        raise ValueError(f"{path}: {bad.group(0).strip()}")
    worst = {}
    for kind, value in WORST.findall(text):
        if kind in worst:
            raise ValueError(f"{path}: worst {kind} slack given twice")
        try:
            worst[kind] = float(value)
        except ValueError:
            raise ValueError(f"{path}: worst {kind} slack {value!r}") from None
        if not math.isfinite(worst[kind]):
            raise ValueError(f"{path}: worst {kind} slack {value!r}, so no path is timed")
    if set(worst) != {"max", "min"}:
        raise ValueError(f"{path}: no worst {'setup' if 'max' not in worst else 'hold'} slack")
    return worst["max"], worst["min"]


def worst_slacks(corners):
    """The least setup and the least hold slack over CORNERS, a dict of (setup, hold)."""
    if not corners:
        raise ValueError("no corner")
    return min(setup for setup, _ in corners.values()), min(hold for _, hold in corners.values())


def design_size(path):
    """Standard cells, filler left out, and their area in um2, from a timing report."""
    text = Path(path).read_text()
    return int(_one(CELLS, text, f"{path}, cell count")), float(_one(AREA, text, f"{path}, design area"))
