"""Deck pieces that the command benches share: the IP's hierarchy, its calibration
run, and the analog top with the found code applied as static logic levels."""

import re

from . import spice

HIERARCHY = [
    "circuits/lines.sp", "circuits/networks.sp", "circuits/rf_chain.sp",
    "circuits/tonic_analog.sp", "circuits/tonic_dband.sp", "rtl/cal_logic.sp",
]

CALIBRATION = """
.include "$ROOT/benches/power_up.inc"
.include "$ROOT/benches/tonic_bench.inc"
Rsrc rfin 0 50
Rload rfout 0 50
.save v(cal_done) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* largest step 10 ns, as in the start-up bench: the clock's and the rails' breakpoints
* still set the step wherever anything moves
.tran 1n {t_ready+4.6u} 0 10n
.meas tran t_done when v(cal_done)={vdd/2} rise=1
.meas tran cal_clocks param='ceil((t_done-t_release)/100n)'
.meas tran done_level find v(cal_done) at={t_ready+4.5u}
.meas tran fail_level find v(cal_fail) at={t_ready+4.5u}
""" + "".join(f".meas tran code_bit{k} find v(code{k}) at={{t_ready+4.5u}}\n" for k in range(6))

STATIC = """
Xdut rfin rfout vcc vdd33 0 iref bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5 {nodes}
Vvcc vcc 0 {{vdd}}
Vvdd33 vdd33 0 {{vdd33}}
Iiref 0 iref 20u
Riref iref 0 100meg
Vcmp_clk cmp_clk 0 0
Xlok ok_l bias_ok vcc 0 sg13g2_inv_1
Xlcmp cmp_l cmp vcc 0 sg13g2_inv_1
"""


def corner():
    return {"vdd": float(spice.setting("VDD")), "vdd33": float(spice.setting("VDD33"))}


def calibrate():
    """Power up the whole IP with cal_sar in d_cosim and return the code it found."""
    levels = corner()
    text = spice.run("calibration", CALIBRATION, HIERARCHY)
    found = spice.values(text)
    if found.get("done_level", 0) < levels["vdd"] / 2:
        raise spice.SimulationError("calibration: CAL_DONE never rose")
    code = sum((found[f"code_bit{k}"] > levels["vdd"] / 2) << k for k in range(6))
    return code, found


def static(code, top="tonic_analog"):
    """The analog top with CODE held on its code pins, as the logic holds it after
    calibration. TOP may be 'tonic_split', whose cut nodes follow the code pins."""
    levels = corner()
    nodes = "left right tonic_split" if top == "tonic_split" else top
    lines = [STATIC.format(nodes=nodes, **levels)]
    lines += [f"Vcode{k} code{k} 0 {levels['vdd'] if code >> k & 1 else 0}" for k in range(6)]
    return "\n".join(lines) + "\n"


def split(plane):
    """rf_chain and tonic_analog with the node PLANE cut into 'left' (the networks'
    side) and 'right' (the core's side), as new subcircuits rf_chain_split and
    tonic_split with those two nodes as their last ports."""
    root = spice.ROOT
    chain = (root / "circuits/rf_chain.sp").read_text()
    analog = (root / "circuits/tonic_analog.sp").read_text()
    lines, sides = [], []
    for line in chain.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x") and plane in words:
            sides.append("right" if words[-1] == "lna_core" else "left")
            line = " ".join(sides[-1] if word == plane else word for word in words)
        lines.append(line)
    if sorted(sides) != ["left", "right"]:
        raise spice.SimulationError(f"the node {plane} is not on exactly one network and the core in rf_chain")
    chain = "\n".join(lines)
    chain = re.sub(r"(?m)^\.subckt rf_chain (.*)$", r".subckt rf_chain_split \1 left right", chain)
    chain = re.sub(r"(?m)^\.ends rf_chain\b", ".ends rf_chain_split", chain)
    analog = re.sub(r"(?m)^\.subckt tonic_analog (.*)$", r".subckt tonic_split \1", analog)
    analog = re.sub(r"(?m)^(\+ code0 code1 code2 code3 code4 code5)$", r"\1 left right", analog)
    analog = re.sub(r"(?m)^(Xchain .*) rf_chain$", r"\1 left right rf_chain_split", analog)
    analog = re.sub(r"(?m)^\.ends tonic_analog\b", ".ends tonic_split", analog)
    if "left right rf_chain_split" not in analog or ".subckt tonic_split" not in analog:
        raise spice.SimulationError("tonic_analog no longer has the form that the plane split expects")
    return chain + "\n" + analog
