# Writes the kit's own PCells that a layout script reads into Magic, one GDS each. For
# lna_core these are npn13G2 at the stage's and the unit's emitter count and the bent
# rppd of the R_B unit; for bias_path (cell=bias_path) every bent rppd. Their sizes come
# from sizes.tcl (layout/sizes.py), and the places that the Magic script needs (emitter
# strip, resistor contacts) go to pcells.tcl beside them.
# Run as: klayout -zz -r layout/pcells.py -rd out=build/layout -rd sizes=build/layout/sizes.tcl [-rd cell=bias_path]
import os
import re
import sys

import pya

tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path.append(tech)
sys.path.append(os.path.join(tech, "pycell4klayout-api", "source", "python"))

import sg13g2_pycell_lib  # noqa: E402,F401


def read_sizes(path):
    found = {}
    for line in open(path):
        match = re.match(r"set\s+(npn_stage|npn_unit|rb_unit)\s+(\{[^}]*\}|\S+)", line)
        if match:
            found[match.group(1)] = match.group(2).strip("{}").split()
    missing = {"npn_stage", "npn_unit", "rb_unit"} - set(found)
    if missing:
        raise SystemExit(f"pcells.py: {path} does not set {' '.join(sorted(missing))}")
    rb = dict(zip(found["rb_unit"][0::2], found["rb_unit"][1::2]))
    return int(found["npn_stage"][0]), int(found["npn_unit"][0]), rb


def write(name, device, params):
    layout = pya.Layout()
    layout.dbu = 0.001
    pcell = layout.create_cell(device, "SG13_dev", params)
    top = layout.create_cell(name)
    top.insert(pya.CellInstArray(pcell.cell_index(), pya.Trans()))
    top.flatten(True)
    layout.write(os.path.join(out, f"{name}.gds"))  # noqa: F821
    box = top.dbbox()
    print(f"{name}: {box.width():.3f} x {box.height():.3f} um at {box.left:.3f} {box.bottom:.3f}")
    return layout, top


def shapes(layout, cell, layer):
    region = pya.Region(cell.begin_shapes_rec(layout.layer(layer, 0))).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def read_bent(path):
    """Bent resistors of bias_path: {instance: {w, l, b}} for every res() entry with b > 0."""
    found = {}
    for line in open(path):
        match = re.match(r"set\s+res\((\S+)\)\s+\{([^}]*)\}", line)
        if match:
            words = match.group(2).split()
            entry = dict(zip(words[0::2], words[1::2]))
            if int(entry["b"]) > 0:
                found[match.group(1).replace(".", "_")] = entry
    if not found:
        raise SystemExit(f"pcells.py: {path} sets no bent resistor")
    return found


def contacts(name, entry):
    """The bent unit's two Metal1 contact pads, left one first."""
    layout, cell = write(name, "rppd", {"w": f"{entry['w']}u", "l": f"{entry['l']}u", "b": int(entry["b"])})
    pads = sorted(shapes(layout, cell, 8), key=lambda box: (box.center().x, box.center().y))
    if len(pads) != 2:
        raise SystemExit(f"pcells.py: {name} has {len(pads)} Metal1 pads, two expected")
    return [f"set terminal({name},{end}) {{{pad.center().x:g} {pad.center().y:g}}}"
            for end, pad in zip(("R1", "R2"), pads)]


if globals().get("cell") == "bias_path":
    places = []
    for instance, entry in read_bent(sizes).items():  # noqa: F821
        places += contacts(f"rppd_{instance}", entry)
    with open(os.path.join(out, "pcells.tcl"), "w") as handle:  # noqa: F821
        handle.write("\n".join(places) + "\n")
    raise SystemExit(0)

npn_stage, npn_unit, rb = read_sizes(sizes)  # noqa: F821
places = []

# the emitter's Metal2 strip, where the script lands its ground strap
for count in sorted({npn_stage, npn_unit}):
    name = f"npn13g2_x{count}"
    layout, cell = write(name, "npn13G2", {"Nx": count})
    emitter = shapes(layout, cell, 10)
    if len(emitter) != 1:
        raise SystemExit(f"pcells.py: {name} has {len(emitter)} Metal2 shapes, one emitter strip expected")
    places.append(f"set emitter({name}) {{{emitter[0].left:g} {emitter[0].right:g}}}")

# the two Metal1 contact pads of the bent unit, lower one first
layout, cell = write("rppd_rb", "rppd", {"w": f"{rb['w']}u", "l": f"{rb['l']}u", "b": int(rb["b"])})
pads = sorted(shapes(layout, cell, 8), key=lambda box: (box.center().y, box.center().x))
if len(pads) != 2:
    raise SystemExit(f"pcells.py: rppd_rb has {len(pads)} Metal1 pads, two expected")
for end, pad in zip(("R1", "R2"), pads):
    places.append(f"set terminal(rppd_rb,{end}) {{{pad.center().x:g} {pad.center().y:g}}}")

with open(os.path.join(out, "pcells.tcl"), "w") as handle:  # noqa: F821
    handle.write("\n".join(places) + "\n")
