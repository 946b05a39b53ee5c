# Merges the parallel MOS fingers of an extracted netlist into one device each
# Run as: python3 layout/fingers.py build/extracted/bias_path.spice build/extracted/bias_path.merged.spice
#
# Magic extracts every gate finger as a device of its own, which leaves the drawn bias
# path with some 670 MOS against about 100 in the schematic and makes each transient
# eight times slower. Fingers with the same gate, bulk, model and length between the
# same two nets are one device with ng fingers, as the schematic writes them. Every
# wiring capacitor and every other element is kept as extracted.
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from layout.sizes import number  # noqa: E402

MOS = re.compile(r"sg13_(lv|hv)_(n|p)mos$", re.I)
SUMMED = ("w", "as", "ad", "ps", "pd")


def spice(value):
    return f"{value:.6g}"


def device(words):
    """(drain, gate, source, bulk, model, params) of a MOS line, or None."""
    if len(words) < 6 or not words[0].lower().startswith("x") or not MOS.match(words[5]):
        return None
    params = {}
    for word in words[6:]:
        if "=" not in word:
            raise ValueError(f"unparsed MOS parameter {word!r} in {' '.join(words)}")
        key, value = word.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l"):
        if key not in params:
            raise ValueError(f"MOS without {key}: {' '.join(words)}")
    return words[1], words[2], words[3], words[4], words[5], params


def merge(group):
    """One line for fingers that share every terminal, as the first of them is named."""
    name, (drain, gate, source, bulk, model, params) = group[0]
    merged = dict(params)
    for key in SUMMED:
        if key in params:
            merged[key] = spice(sum(number(finger[1][5].get(key, "0")) for finger in group))
    merged["ng"] = str(sum(int(number(finger[1][5].get("ng", "1"))) for finger in group))
    return " ".join([name, drain, gate, source, bulk, model] + [f"{key}={value}" for key, value in merged.items()])


def merge_text(text):
    out, groups, order = [], {}, []
    inside = False
    for line in text.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside, groups, order = True, {}, []
        found = device(words) if inside else None
        if found:
            drain, gate, source, bulk, model, params = found
            key = (frozenset((drain, source)), gate, bulk, model.lower(), number(params["l"]))
            if key not in groups:
                groups[key] = []
                order.append(key)
                out.append(key)
            groups[key].append((words[0], found))
            continue
        if head == ".ends":
            inside = False
            out = [merge(groups[item]) if isinstance(item, tuple) else item for item in out]
        out.append(line)
    if inside:
        raise ValueError("the netlist ends inside a .subckt")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 layout/fingers.py EXTRACTED.spice MERGED.spice")
    source = Path(sys.argv[1])
    if not source.is_file():
        raise SystemExit(f"fingers.py: {source} is missing")
    text = source.read_text()
    merged = merge_text(text)
    before = sum(1 for line in text.splitlines() if device(line.split()))
    after = sum(1 for line in merged.splitlines() if device(line.split()))
    if before == 0:
        raise SystemExit(f"fingers.py: {source} holds no MOS")
    Path(sys.argv[2]).write_text(f"* {source.name} with its parallel MOS fingers merged by layout/fingers.py\n" + merged)
    print(f"fingers.py: {before} MOS fingers into {after} devices")
