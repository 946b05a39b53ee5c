"""Terminal voltages of every sg13_hv MOS in an operating point.

ngspice writes the expanded netlist (`listing e`) and the node voltages (`print all`);
each hv device's four terminals are looked up there, and the largest VGS, VGD, VDS,
VDB and VSB over one or more operating points are reported with the device that has
them. Magnitudes are used, so NMOS and PMOS read alike.
"""

import argparse
import re
import sys

PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vds": ("d", "s"), "vdb": ("d", "b"), "vsb": ("s", "b")}

# n.<path>.nsg13_hv_nmos d g s b <path>:sg13g2_hv_nmos_psp w= ...
DEVICE = re.compile(r"^\s*(?:\d+\s*:\s*)?n\.(\S+)\.nsg13_hv_(nmos|pmos)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S*sg13g2_hv_", re.I)
NODE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")


def read_listing(text):
    """Each hv device as (name, 'nmos' or 'pmos', {terminal: node})."""
    devices = []
    for line in text.splitlines():
        found = DEVICE.match(line)
        if found:
            name, kind, *nodes = found.groups()
            devices.append((name.lower(), kind.lower(), dict(zip("dgsb", (node.lower() for node in nodes)))))
    if not devices:
        raise ValueError("the listing holds no sg13_hv device")
    return devices


def read_nodes(text):
    """Node voltages from `print all`, with ground added."""
    voltages = {"0": 0.0, "gnd": 0.0}
    for line in text.splitlines():
        found = NODE.match(line)
        if found:
            voltages[found.group(1).lower()] = float(found.group(2))
    if len(voltages) == 2:
        raise ValueError("no node voltage found")
    return voltages


def stress(devices, voltages):
    """Every device's terminal voltage magnitudes, {name: {pair: volts}}."""
    found = {}
    for name, _, nodes in devices:
        missing = [node for node in nodes.values() if node not in voltages]
        if missing:
            raise ValueError(f"{name}: no voltage for node {missing[0]}")
        found[name] = {pair: abs(voltages[nodes[a]] - voltages[nodes[b]]) for pair, (a, b) in PAIRS.items()}
    return found


def combine(runs):
    """The largest of each magnitude over several runs' stress() results."""
    worst = {}
    for run in runs:
        for name, values in run.items():
            held = worst.setdefault(name, dict(values))
            for pair, volts in values.items():
                held[pair] = max(held[pair], volts)
    return worst


def largest(worst):
    """For each pair, (volts, device) of the device with the largest magnitude."""
    if not worst:
        raise ValueError("no device to judge")
    return {pair: max((values[pair], name) for name, values in worst.items()) for pair in PAIRS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("runs", nargs="+", help="pairs of files: listing, then node voltages, per operating point")
    parser.add_argument("--table", help="write every device's largest magnitudes to this file")
    args = parser.parse_args(argv)
    if len(args.runs) % 2:
        parser.error("the files come in pairs of listing and node voltages")
    runs = []
    for listing, nodes in zip(args.runs[::2], args.runs[1::2]):
        with open(listing) as file:
            devices = read_listing(file.read())
        with open(nodes) as file:
            voltages = read_nodes(file.read())
        runs.append(stress(devices, voltages))
    worst = combine(runs)
    for pair, (volts, name) in largest(worst).items():
        print(f"hv_{pair}_max = {volts:.4f}")
        print(f"largest {pair.upper()} at {name}")
    if args.table:
        with open(args.table, "w") as file:
            file.write("device " + " ".join(PAIRS) + "\n")
            for name in sorted(worst, key=lambda key: -max(worst[key].values())):
                file.write(name + " " + " ".join(f"{worst[name][pair]:.3f}" for pair in PAIRS) + "\n")


if __name__ == "__main__":
    sys.exit(main())
