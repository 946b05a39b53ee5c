"""Wiring capacitance of the nets of an extracted SPICE netlist."""

from pathlib import Path

SCALE = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number with an optional scale letter, such as 1.7e-14 or 17.2f."""
    number = text.lower()
    scale = 1.0
    if number and number[-1] in SCALE:
        scale = SCALE[number[-1]]
        number = number[:-1]
    try:
        return float(number) * scale
    except ValueError:
        raise ValueError(f"not a capacitance: {text!r}") from None


def net_capacitance(path, nets, exclude=()):
    """Total capacitance in F from each of nets to every other net, read from the
    capacitors of an extracted netlist. A capacitor between two nets counts on
    both. Pairs in exclude, such as the two plates of a drawn capacitor whose
    own value is modelled elsewhere, are left out."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no extracted netlist at {path}")
    skip = {frozenset(pair) for pair in exclude}
    total = {net: 0.0 for net in nets}
    found = set()
    subcircuit = False
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            subcircuit = True
            found.update(fields[2:])
            continue
        if fields[0][0].upper() != "C":
            continue
        if len(fields) < 4:
            raise ValueError(f"{path}:{number}: capacitor with {len(fields)} fields")
        a, b = fields[1], fields[2]
        c = value(fields[3])
        if c < 0:
            raise ValueError(f"{path}:{number}: negative capacitance")
        found.update((a, b))
        if a == b or frozenset((a, b)) in skip:
            continue
        for net in (a, b):
            if net in total:
                total[net] += c
    if not subcircuit:
        raise ValueError(f"{path}: no .subckt line")
    missing = [net for net in nets if net not in found]
    if missing:
        raise ValueError(f"{path}: no net {', '.join(missing)}")
    return total
