# Device sizes of a drawn cell, from circuits/ to the Tcl that its layout script reads
# Run as: python3 layout/sizes.py circuits build/layout/sizes.tcl [lna_core|bias_path]
import re
import sys
from pathlib import Path

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FILES = ("lna_core.sp", "lna_stage.sp", "replica.sp", "mirror.sp")
BIAS_FILES = ("bias_path.sp", "bias_dac.sp", "comparator.sp", "level_shifter.sp")
STAGE_KEYS = ("sb", "rbw", "rbl", "sc", "rcw", "rcl")


def number(text):
    """A SPICE number in SI units: '0.5u' is 5e-7, '49.4k' is 49400."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def micro(text):
    return round(number(text) * 1e6, 6)


def read_subcircuits(text):
    """Instance lines of each subcircuit: {subckt: {instance: {param: value}}}."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    circuits = {}
    current = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = circuits.setdefault(words[1].lower(), {})
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            current[words[0].lower()] = params
    return circuits


def read(folder, files=FILES):
    circuits = {}
    for name in files:
        path = Path(folder) / name
        if not path.is_file():
            raise FileNotFoundError(f"{path} is missing")
        circuits.update(read_subcircuits(path.read_text()))
    return circuits


def param(circuits, subckt, instance, key):
    try:
        return circuits[subckt][instance][key]
    except KeyError:
        raise KeyError(f"{subckt}: {instance} has no {key}") from None


def side(circuits, subckt, instance):
    """Side of a square cap_cmim, in um."""
    width = micro(param(circuits, subckt, instance, "w"))
    length = micro(param(circuits, subckt, instance, "l"))
    if width != length:
        raise ValueError(f"{subckt}: {instance} is {width} by {length} um; the layout draws square MIMs only")
    return width


def resistor(circuits, subckt, instance):
    return {"w": micro(param(circuits, subckt, instance, "w")), "l": micro(param(circuits, subckt, instance, "l"))}


def mos(circuits, subckt, instance):
    """Width per finger, length and finger count, as Magic's generator takes them."""
    fingers = int(number(param(circuits, subckt, instance, "ng")))
    total = micro(param(circuits, subckt, instance, "w"))
    return {"w": round(total / fingers, 6), "l": micro(param(circuits, subckt, instance, "l")), "nf": fingers}


# devices that the layout draws from one cell, so their sizes must agree
ALIKE = (
    ("lna_stage", ("xcdb1", "xcdb2")),
    ("replica", ("xrs6", "xrr6")),
    ("replica", ("xcrep", "xcref")),
    ("replica", tuple(f"xr{kind}{k}" for kind in "csr" for k in range(1, 6))),
    ("replica", tuple(f"xrb{k}" for k in range(1, 11))),
    ("mirror", tuple(f"xrb{k}" for k in range(1, 11)) + ("xrcb",)),
    ("mirror", tuple(f"xcx{k}" for k in range(1, 5))),
    ("lna_core", ("xrin", "xrout")),
)


def check_alike(circuits):
    for subckt, names in ALIKE:
        drawn = {(micro(param(circuits, subckt, name, "w")), micro(param(circuits, subckt, name, "l")),
                  circuits[subckt][name].get("b")) for name in names}
        if len(drawn) != 1:
            raise ValueError(f"{subckt}: {', '.join(names)} differ in size, and the layout draws them alike")
    rb = circuits["lna_stage"]["xrb"]
    for subckt in ("replica", "mirror"):
        if any(number(circuits[subckt]["xrb1"][key]) != number(rb[key]) for key in ("w", "l", "b")):
            raise ValueError(f"{subckt}: its R_B units differ from the stages' R_B")


def sizes(circuits):
    check_alike(circuits)
    stage_npn = {int(number(param(circuits, "lna_stage", q, "nx"))) for q in ("xqa", "xqb")}
    unit_npn = {int(number(param(circuits, "replica", "xqrep", "nx"))),
                int(number(param(circuits, "mirror", "xqref", "nx")))}
    if len(stage_npn) != 1 or len(unit_npn) != 1:
        raise ValueError("the two halves of a stage, and the replica and Qref, must have equal Nx")

    rb = resistor(circuits, "lna_stage", "xrb")
    rb["b"] = int(number(param(circuits, "lna_stage", "xrb", "b")))

    found = {
        "npn_stage": stage_npn.pop(),
        "npn_unit": unit_npn.pop(),
        "rb_unit": rb,
        "r_unit": resistor(circuits, "replica", "xrc1"),
        "r_trim": resistor(circuits, "replica", "xrs6"),
        "r_collector": resistor(circuits, "lna_stage", "xrc"),
        "r_pad": resistor(circuits, "lna_core", "xrin"),
        "c_base_damp": side(circuits, "lna_stage", "xcdb1"),
        "c_collector_damp": side(circuits, "lna_stage", "xcdc"),
        "c_sense": side(circuits, "replica", "xcrep"),
        "c_sense_dummy": side(circuits, "replica", "xcdum"),
        "c_mirror": side(circuits, "mirror", "xcx1"),
        "dc_block": [side(circuits, "lna_core", f"xc{k}") for k in range(5)],
        "mos_cascode": mos(circuits, "mirror", "xmcas"),
        "mos_cascode_bias": mos(circuits, "mirror", "xmcb"),
        "mos_helper": mos(circuits, "mirror", "xmhlp"),
    }
    for k in range(1, 5):
        found[f"stage({k})"] = {key: micro(param(circuits, "lna_core", f"xs{k}", key)) for key in STAGE_KEYS}
    return found


# bias_path: the subcircuits drawn, with the prefix that their instances take in the Tcl
BIAS_BLOCKS = (("bias_dac", "dac"), ("comparator", "cmp"), ("level_shifter", "ls"))
COPY_GROUP = ("xmn1", "xmn2", "xmn3", "xmn4")
COPY_FINGERS = 4
DAC_BITS = 6


def unit_of(circuits, subckt, instance, unit, units):
    """Checks that a bit device is exactly units copies of the unit finger."""
    found = mos(circuits, subckt, instance)
    if found["nf"] != units or found["w"] != unit["w"] or found["l"] != unit["l"]:
        raise ValueError(f"{subckt}: {instance} is not {units} units of {unit['w']}/{unit['l']} um")


def bias_sizes(circuits):
    found = {}
    for subckt, prefix in BIAS_BLOCKS:
        if subckt not in circuits:
            raise KeyError(f"no subcircuit {subckt}")
        for name, params in circuits[subckt].items():
            if "ng" in params:
                found[f"mos({prefix}.{name})"] = mos(circuits, subckt, name)
            elif "b" in params:
                entry = resistor(circuits, subckt, name)
                entry["b"] = int(number(params["b"]))
                found[f"res({prefix}.{name})"] = entry
            elif "w" in params:
                found[f"cap({prefix}.{name})"] = side(circuits, subckt, name)

    # copy group: every device split into COPY_FINGERS fingers, two drain pairs
    group = {(micro(param(circuits, "bias_dac", name, "w")), micro(param(circuits, "bias_dac", name, "l")))
             for name in COPY_GROUP}
    if len(group) != 1:
        raise ValueError(f"bias_dac: {', '.join(COPY_GROUP)} differ in size, and the layout draws them alike")
    width, length = group.pop()
    found["copy_unit"] = {"w": round(width / COPY_FINGERS, 6), "l": length, "nf": COPY_FINGERS}

    # DAC: bit k is 2^k units of XMPB0 and XMPCB0
    unit = mos(circuits, "bias_dac", "xmpb0")
    cascode = mos(circuits, "bias_dac", "xmpcb0")
    if unit["nf"] != 1 or cascode["nf"] != 1:
        raise ValueError("bias_dac: bit 0 must be one unit finger")
    for bit in range(1, DAC_BITS):
        unit_of(circuits, "bias_dac", f"xmpb{bit}", unit, 2 ** bit)
        unit_of(circuits, "bias_dac", f"xmpcb{bit}", cascode, 2 ** bit)
    found["dac_unit"] = {"w": unit["w"], "l": unit["l"]}
    found["dac_cascode"] = {"w": cascode["w"], "l": cascode["l"]}

    # comparator pair, drawn interdigitated from one finger size
    pair = {tuple(mos(circuits, "comparator", name).values()) for name in ("xm1", "xm2")}
    if len(pair) != 1:
        raise ValueError("comparator: xm1 and xm2 differ in size, and the layout interleaves them")
    pair = mos(circuits, "comparator", "xm1")
    if pair["nf"] % 2:
        raise ValueError("comparator: the pair is drawn in drain pairs, so ng must be even")
    found["pair"] = pair
    return found


def tcl(value):
    if isinstance(value, dict):
        return "{" + " ".join(f"{key} {tcl(item)}" for key, item in value.items()) + "}"
    if isinstance(value, list):
        return "{" + " ".join(tcl(item) for item in value) + "}"
    return f"{value:g}" if isinstance(value, float) else str(value)


CELLS = {"lna_core": (FILES, sizes), "bias_path": (BIAS_FILES, bias_sizes)}


def write(found, path):
    lines = [f"set {name} {tcl(value)}" for name, value in found.items()]
    Path(path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4) or sys.argv[3:] and sys.argv[3] not in CELLS:
        raise SystemExit(f"usage: python3 layout/sizes.py CIRCUITS_FOLDER OUTPUT.tcl [{'|'.join(CELLS)}]")
    files, find = CELLS[sys.argv[3] if len(sys.argv) == 4 else "lna_core"]
    write(find(read(sys.argv[1], files)), sys.argv[2])
