"""Deck pieces that the command benches share: the IP's hierarchy, its calibration
run, and the analog top with the found code applied as static logic levels, for the
single-ended and the differential version."""

import re
import sys

from . import spice


class Version:
    """One version of the IP as the command benches see it: its hierarchy, the
    testbench that powers it up, its RF pins and terminations, and the subcircuit
    names that the plane split rewrites."""

    def __init__(self, hierarchy, testbench, pins, terminations, chain, core, analog, cut, options=""):
        self.hierarchy = hierarchy
        self.options = options
        self.testbench = testbench
        self.pins = pins
        self.terminations = terminations
        self.chain = chain
        self.core = core
        self.analog = analog
        self.cut = cut

    @property
    def split_top(self):
        return "tonic_split" + self.analog[len("tonic_analog"):]

    @property
    def calibration(self):
        return (f'\n.include "$ROOT/benches/power_up.inc"\n.include "$ROOT/benches/{self.testbench}"\n'
                '.include "$ROOT/benches/logic_loads.inc"\n' + self.options + self.terminations + CALIBRATION_RUN)


CALIBRATION_RUN = """.save v(cal_done) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
* largest step 10 ns, as in the start-up bench: the clock's and the rails' breakpoints
* still set the step wherever anything moves
.tran 1n {t_ready+4.6u} 0 10n
.meas tran t_done when v(cal_done)={vdd/2} rise=1
.meas tran cal_clocks param='ceil((t_done-t_release)/100n)'
.meas tran done_level find v(cal_done) at={t_ready+4.5u}
.meas tran fail_level find v(cal_fail) at={t_ready+4.5u}
""" + "".join(f".meas tran code_bit{k} find v(code{k}) at={{t_ready+4.5u}}\n" for k in range(6))

SINGLE = Version(
    hierarchy=["circuits/lines.sp", "circuits/networks.sp", "circuits/rf_chain.sp",
               "circuits/tonic_analog.sp", "circuits/tonic_dband.sp", "rtl/cal_logic.sp"],
    testbench="tonic_bench.inc",
    pins="rfin rfout",
    terminations="Rsrc rfin 0 50\nRload rfout 0 50\n",
    chain="rf_chain", core="lna_core", analog="tonic_analog",
    cut=(("left",), ("right",)))

# A cut pair of the differential chain is four nodes, the networks' side p and n, then
# the core's side p and n, in the port order of dband.mixed.PLANE_ORDER.
DIFF = Version(
    hierarchy=["circuits/lines.sp", "circuits/networks_diff.sp", "circuits/rf_chain_diff.sp",
               "circuits/tonic_analog_diff.sp", "circuits/tonic_dband_diff.sp", "rtl/cal_logic.sp"],
    testbench="tonic_bench_diff.inc",
    pins="rfinp rfinn rfoutp rfoutn",
    terminations="Rsrcp rfinp 0 50\nRsrcn rfinn 0 50\nRloadp rfoutp 0 50\nRloadn rfoutn 0 50\n",
    chain="rf_chain_diff", core="lna_core_diff", analog="tonic_analog_diff",
    cut=(("left_p", "left_n"), ("right_p", "right_n")),
    # The schematic core's nodes carry no wiring capacitance, and with slow HBTs at -20 C
    # the power-up stopped on a pair's device with "timestep too small" as the rails
    # rose. 1 Tohm from every node to ground lets it through, as in startup_diff.sp.
    options=".options rshunt=1e12\n")

HIERARCHY = SINGLE.hierarchy
CALIBRATION = SINGLE.calibration

STATIC = """
Xdut {pins} vcc vdd33 0 iref bias_ok cmp cmp_clk code0 code1 code2 code3 code4 code5 {nodes}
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


def calibrate(version=SINGLE):
    """Power up the whole IP with cal_sar in d_cosim and return the code it found."""
    levels = corner()
    text = spice.run("calibration", version.calibration, version.hierarchy)
    found = spice.values(text)
    if found.get("done_level", 0) < levels["vdd"] / 2:
        raise spice.SimulationError("calibration: CAL_DONE never rose")
    code = sum((found[f"code_bit{k}"] > levels["vdd"] / 2) << k for k in range(6))
    return code, found


def static(code, top=None, version=SINGLE):
    """The analog top with CODE held on its code pins, as the logic holds it after
    calibration. TOP may be the version's split top (tonic_split for the single-ended
    one), whose cut nodes follow the code pins."""
    levels = corner()
    top = top or version.analog
    nodes = " ".join(version.cut[0] + version.cut[1] + (top,)) if top == version.split_top else top
    lines = [STATIC.format(pins=version.pins, nodes=nodes, **levels)]
    lines += [f"Vcode{k} code{k} 0 {levels['vdd'] if code >> k & 1 else 0}" for k in range(6)]
    return "\n".join(lines) + "\n"


def joined(text):
    """A netlist's text with every continuation line joined to the line it continues."""
    return re.sub(r"\n\+", "", text)


def split(plane, version=SINGLE):
    """The chain and analog top with the node PLANE (a name, or a tuple of names for a
    pair) cut into the version's left nodes (the networks' side) and right nodes (the
    core's side), as new subcircuits, the chain's name with _split and the version's
    split top, with those nodes as their last ports."""
    nodes = (plane,) if isinstance(plane, str) else tuple(plane)
    lefts, rights = version.cut
    if len(nodes) != len(lefts):
        raise spice.SimulationError(f"a plane of {version.chain} is {len(lefts)} nodes, not {nodes}")
    root = spice.ROOT
    chain = joined((root / version.hierarchy[2]).read_text())
    analog = (root / version.hierarchy[3]).read_text()
    lines, sides = [], []
    for line in chain.split("\n"):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            names = rights if words[-1] == version.core else lefts
            for k, node in enumerate(nodes):
                if node in words:
                    sides.append((k, names[k]))
                    words = [names[k] if word == node else word for word in words]
                    line = " ".join(words)
        lines.append(line)
    if sorted(sides) != sorted(list(enumerate(lefts)) + list(enumerate(rights))):
        raise spice.SimulationError(f"the node {plane} is not on exactly one network and the core in {version.chain}")
    cut = " ".join(lefts + rights)
    name, top = version.chain, version.analog
    chain = "\n".join(lines)
    chain = re.sub(rf"(?m)^\.subckt {name} (.*)$", rf".subckt {name}_split \1 {cut}", chain)
    chain = re.sub(rf"(?m)^\.ends {name}\b", f".ends {name}_split", chain)
    analog = re.sub(rf"(?m)^\.subckt {top} (.*)$", rf".subckt {version.split_top} \1", analog)
    analog = re.sub(r"(?m)^(\+ code0 code1 code2 code3 code4 code5)$", rf"\1 {cut}", analog)
    analog = re.sub(rf"(?m)^(Xchain .*) {name}$", rf"\1 {cut} {name}_split", analog)
    analog = re.sub(rf"(?m)^\.ends {top}\b", f".ends {version.split_top}", analog)
    if f"{cut} {name}_split" not in analog or f".subckt {version.split_top}" not in analog:
        raise spice.SimulationError(f"{top} no longer has the form that the plane split expects")
    return chain + "\n" + analog


# The options of an interstage plane's deck. The tighter reltol and longer first
# iteration let the operating point converge at plane c3 at rc_slow_dev_fast_hot, where
# the mirror's reference HBT stalled it, and 1 Tohm from every node to ground does the
# same at plane b2 at slow_cold; it moves no plane's reflections by more than 1e-5. A
# plane whose operating point still fails is run once more with twice the first
# iterations and gmin at 1e-11, which plane p2 at slow_cold_high needed.
PLANE_OPTIONS = ("reltol=1e-4 itl1=500 rshunt=1e12", "reltol=1e-4 itl1=1000 rshunt=1e12 gmin=1e-11")


def run_options(name, deck, hierarchy, choices):
    """Run the deck that DECK(options) gives as run NAME with each of CHOICES in turn
    until one simulates; the last choice's failure is raised."""
    for attempt, options in enumerate(choices):
        try:
            return spice.run(name, deck(options), hierarchy)
        except spice.SimulationError as error:
            if attempt == len(choices) - 1:
                raise
            print(f"{name}: {error}; run again with {choices[attempt + 1]}", file=sys.stderr)


def run_plane(name, deck, hierarchy):
    """Run the deck that DECK(options) gives as run plane_NAME with the first of
    PLANE_OPTIONS, and once more with the second if that simulation fails."""
    return run_options(f"plane_{name}", deck, hierarchy, PLANE_OPTIONS)
