#!/usr/bin/env python3
"""Fit the matching networks M0 to M4 to the HBT's own S-parameters and write circuits/networks.sp,
or with --pair one set a side for the differential amplifier, fitted on lna_pair's differential
half circuit, into circuits/networks_diff.sp."""

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

# one BLAS thread, because the cores are shared with the simulations
for name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(name, "1")

import numpy as np  # noqa: E402
from scipy.optimize import least_squares  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dband import device, extracted, model, rf  # noqa: E402

NETWORKS = ROOT / "circuits" / "networks.sp"
PAIR_NETWORKS = ROOT / "circuits" / "networks_diff.sp"
W0 = 2 * np.pi * 140e9
LINE_Q = 15.0
# loss model of lines.sp (line_q): 0 loss across each inductor, 1 in series with it
LINE_MODEL = 0
SECTIONS = 4
CMIM_SERIES_R = 0.055
STAGES = 4

# Core values, kept equal to lna_stage.sp and lna_core.sp by hand
BASE_LINE_R = 49.4e3
COLLECTOR_LINE_R = 49.0
BASE_BIG_C = 14.0e-12
COLLECTOR_BIG_C = 4.0e-12
PORT_SHUNT_R = 2.0e3

# lna_pair.sp: each side's base line is 2 R_B with one 7 pF plate behind its damping
# rppd, and a 5 fF wire load on its short
PAIR_BASE_BIG_C = 7.0e-12
PAIR_BASE_WIRE = 5e-15

# lna_pair.sp's common-mode loads: R_C/10 (rppd 20 x 3.5 um) from the centre tap to
# the decoupled VCC, the tap's series RC, and the base shorts' common rppd, each node
# with a 5 fF wire load. A side's common-mode half circuit sees every one of them
# doubled, because both sides' currents flow in it.
PAIR_TAP_FEED_R = 48.99
PAIR_TAP_WIRE = 5e-15
PAIR_COMMON_WIRE = 5e-15
COMMON_PARTS = ["rbm", "rtap", "ctap"]

# Corners: HBT and cap sections, temperature, the stages' VCE at 5 mA, and
# the scale of cap_cmim and rppd values against typical. The device bench holds the
# HBT section, temperature and VCE of every corner that it also runs.
CORNERS = {
    "tt": dict(device.CORNERS["tt"], cap="cap_typ", cap_scale=1.0, res_scale=1.0),
    "slow_cold": dict(device.CORNERS["slow_cold"], cap="cap_wcs", cap_scale=1.1, res_scale=286 / 260),
    "fast_hot": dict(device.CORNERS["fast_hot"], cap="cap_bcs", cap_scale=0.9, res_scale=234 / 260),
    "rc_slow_dev_fast_cold": dict(hbt="hbt_bcs", cap="cap_wcs", temp=-20, vce=0.93, cap_scale=1.1,
                                  res_scale=286 / 260),
    "rc_slow_dev_fast_hot": dict(hbt="hbt_bcs", cap="cap_wcs", temp=85, vce=0.93, cap_scale=1.1,
                                 res_scale=286 / 260),
    "slow_cold_high": dict(device.CROSSED["slow_cold_high"], cap="cap_wcs", cap_scale=1.1, res_scale=286 / 260),
    "rc_fast_dev_slow_cold": dict(device.CROSSED["rc_fast_dev_slow_cold"], cap="cap_bcs", cap_scale=0.9,
                                  res_scale=234 / 260),
    "rc_fast_dev_slow_hot": dict(device.CROSSED["rc_fast_dev_slow_hot"], cap="cap_bcs", cap_scale=0.9,
                                 res_scale=234 / 260),
    "rc_slow_dev_fast_cold_high": dict(device.CROSSED["rc_slow_dev_fast_cold_high"], cap="cap_wcs", cap_scale=1.1,
                                       res_scale=286 / 260),
    "fast_cold_high": dict(device.CROSSED["fast_cold_high"], cap="cap_bcs", cap_scale=0.9, res_scale=234 / 260),
}

# typical process at 85 C on nominal, low and high rails
TYP_HOT = ("typ_hot", "typ_hot_low", "typ_hot_high")
CORNERS.update((name, dict(device.CROSSED[name], cap="cap_typ", cap_scale=1.0, res_scale=1.0)) for name in TYP_HOT)

# Fast HBTs with slow passives only enter the mu and loop terms. Their gain and match
# have no target of their own, but the bias lines' resonances move against the device
# there, and the stability has to hold.
STABILITY_ONLY = ("rc_slow_dev_fast_cold", "rc_slow_dev_fast_hot", "rc_slow_dev_fast_cold_high", "fast_cold_high")
LOCKED = ["tt", "slow_cold", "fast_hot"]

# Slow HBTs at the crossed corners, and typical ones at 85 C, take a gain target only
# when asked (--crossed-gain), with a match limit like slow_cold's and the same mu floor
# as the locked corners.
GAIN_CROSSED = ("slow_cold_high", "rc_fast_dev_slow_cold", "rc_fast_dev_slow_hot") + TYP_HOT

LINES = ([f"sb{k}" for k in range(1, 5)] + [f"sc{k}" for k in range(1, 5)]
         + ["l0", "lp1", "lq1", "lp2", "lq2", "lp3", "lq3", "lp4"])

# Open stubs at a stub's short end (oc at the collector short csk, ob at the base
# short bsk), which short that node in the band and leave the series RC there to damp
# below it. Stage 1's base has none, so its input stays lossless.
OPEN_STUBS = [f"oc{k}" for k in range(1, 5)] + [f"ob{k}" for k in range(2, 5)]
OPEN = []
CAPS = ["C0", "C1", "C2", "C3", "C4"]
BIAS = ["csb", "rdb", "csc", "rdc"]

HBT_DECK = """* the stage device, npn13G2 Nx={units}, with its wire loads, fed through ideal chokes, at {current_ma:g} mA
.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib {cap}
""" + device.CHOKED + """{wire_loads}
{devices}
.control
dc Vb 0.6 1.1 0.001
meas dc vbe find v(vbb) when i(Vc)=-{current_ma:g}m
alter Vb dc=$&vbe
op
print i(Vc)
sp dec 40 10Meg 10G
wrdata {prefix}_{name}_low.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 581 10G 300G
wrdata {prefix}_{name}_high.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""


# HBT from ngspice

# emitter units of each separately drawn half of the stage device, as in lna_stage.sp
DEVICE = (5, 5)

# The schematic's estimated wire loads on the stage device. A fit against the drawn
# core leaves them out and takes every port's extracted capacitance instead.
WIRE_LOADS = "Xwb b 0 cparasitic c=5f\nXwc c 0 cparasitic c=5f"

# extracted capacitance of each port net of lna_core, in F, or None for the schematic
PORTS = (["rfin", "rfout", "q0"] + [f"{n}{k}" for k in range(1, STAGES + 1) for n in ("b", "bs", "c", "cs", "p")]
         + [f"q{k}" for k in range(1, STAGES)])
DC_PLATES = [("rfin", "q0")] + [(f"p{k}", f"q{k}") for k in range(1, STAGES)] + [(f"p{STAGES}", "rfout")]
PORT_C = None


def port_capacitance(path):
    """Each port's capacitance to the other nets, and in "C0" to "C4" the coupling
    between the two plates of each DC block, which adds to the block itself."""
    shunt = extracted.net_capacitance(path, PORTS, exclude=DC_PLATES)
    every = extracted.net_capacitance(path, PORTS)
    c = dict(shunt)
    for k, (top, bottom) in enumerate(DC_PLATES):
        c[f"C{k}"] = every[bottom] - shunt[bottom]
    return c


# The pair's differential half circuit: one side's Nx 5 at 2.5 mA with its wire loads
# and crossing wires as in lna_pair.sp. In differential mode the cross-coupled Cn reads
# as -Cn across base and collector and 2Cn from each to ground.
PAIR = False
PAIR_DEVICE = (5,)
PAIR_CURRENT = 2.5e-3
CN_SIDE_UM = 1.58
CN_WIRE = 0.5e-15
PAIR_WIRE_LOADS = """Xwb b 0 cparasitic c=5f
Xwc c 0 cparasitic c=5f
Xwxb b 0 cparasitic c=2f
Xwxc c 0 cparasitic c=2f
Cneg c b {negative:.5g}
Cnb b 0 {double:.5g}
Cnc c 0 {double:.5g}"""

# In common mode the opposite base moves with a side's own, so Cn reads as +Cn across
# base and collector, with nothing to ground.
PAIR_COMMON_WIRE_LOADS = """Xwb b 0 cparasitic c=5f
Xwc c 0 cparasitic c=5f
Xwxb b 0 cparasitic c=2f
Xwxc c 0 cparasitic c=2f
Cpos c b {positive:.5g}"""

# common-mode term of the pair fit: off unless asked for
COMMON = False


def neutralisation(corner):
    """Cn at a corner in F: cap_cmim's area part scales with the corner and its
    sidewall does not, and the crossing wires' coupling scales like any wire."""
    scale = CORNERS[corner]["cap_scale"]
    return scale * 1.5e-15 * CN_SIDE_UM ** 2 + 40e-18 * 4 * CN_SIDE_UM + scale * CN_WIRE


def characterise(folder, name, common=False):
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}/psp103.osdi\nosdi {osdi}/r3_cmc.osdi\n")
    prefix, units, current = ("half", PAIR_DEVICE, PAIR_CURRENT) if PAIR else ("hbt", DEVICE, 5e-3)
    if common:
        prefix = "common"
    deck = folder / f"{prefix}_{name}.sp"
    devices = "\n".join(f"XQ{k} c b 0 0 npn13G2 Nx={nx}" for k, nx in enumerate(units))
    if common:
        wire_loads = PAIR_COMMON_WIRE_LOADS.format(positive=neutralisation(name))
    elif PAIR:
        cn = neutralisation(name)
        wire_loads = PAIR_WIRE_LOADS.format(negative=-cn, double=2 * cn)
    else:
        wire_loads = WIRE_LOADS if PORT_C is None else "* wire loads from the extracted core"
    deck.write_text(HBT_DECK.format(pdk=pdk, name=name, devices=devices, units=" + ".join(map(str, units)),
                                    wire_loads=wire_loads, prefix=prefix, current_ma=current * 1e3,
                                    **CORNERS[name]))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    found = re.search(r"i\(vc\) = (\S+)", done.stdout)
    if done.returncode or not found or abs(float(found.group(1)) + current) > current / 1000:
        raise RuntimeError(f"HBT characterisation at {name} failed:\n" + done.stdout[-2000:] + done.stderr[-2000:])
    low = rf.read_wrdata(folder / f"{prefix}_{name}_low.txt")
    high = rf.read_wrdata(folder / f"{prefix}_{name}_high.txt")
    return np.concatenate([low.f, high.f[1:]]), np.concatenate([low.s, high.s[1:]])


# two-port algebra on (n, 2, 2) arrays

def mm(a, b):
    m = np.empty(np.broadcast_shapes(a.shape, b.shape), complex)
    m[:, 0, 0] = a[:, 0, 0] * b[:, 0, 0] + a[:, 0, 1] * b[:, 1, 0]
    m[:, 0, 1] = a[:, 0, 0] * b[:, 0, 1] + a[:, 0, 1] * b[:, 1, 1]
    m[:, 1, 0] = a[:, 1, 0] * b[:, 0, 0] + a[:, 1, 1] * b[:, 1, 0]
    m[:, 1, 1] = a[:, 1, 0] * b[:, 0, 1] + a[:, 1, 1] * b[:, 1, 1]
    return m


def series(z):
    m = np.zeros((len(z), 2, 2), complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 0, 1] = z
    return m


def shunt(y):
    m = np.zeros((len(y), 2, 2), complex)
    m[:, 0, 0] = m[:, 1, 1] = 1
    m[:, 1, 0] = y
    return m


def s_to_abcd(s, z0=50.0):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    m = np.zeros_like(s)
    m[:, 0, 0] = ((1 + s11) * (1 - s22) + s12 * s21) / (2 * s21)
    m[:, 0, 1] = z0 * ((1 + s11) * (1 + s22) - s12 * s21) / (2 * s21)
    m[:, 1, 0] = ((1 - s11) * (1 - s22) - s12 * s21) / (2 * s21 * z0)
    m[:, 1, 1] = ((1 - s11) * (1 + s22) + s12 * s21) / (2 * s21)
    return m


def abcd_to_s(m, z0=50.0):
    a, b, c, d = m[:, 0, 0], m[:, 0, 1], m[:, 1, 0], m[:, 1, 1]
    den = a + b / z0 + c * z0 + d
    s = np.zeros_like(m)
    s[:, 0, 0] = (a + b / z0 - c * z0 - d) / den
    s[:, 0, 1] = 2 * (a * d - b * c) / den
    s[:, 1, 0] = 2 / den
    s[:, 1, 1] = (-a + b / z0 - c * z0 + d) / den
    return s


def input_impedance(m, load):
    return (m[:, 0, 0] * load + m[:, 0, 1]) / (m[:, 1, 0] * load + m[:, 1, 1])


def output_impedance(m, source):
    return (m[:, 1, 1] * source + m[:, 0, 1]) / (m[:, 1, 0] * source + m[:, 0, 0])


# elements, as in lines.sp, lna_stage.sp and lna_core.sp

def line(f, z0, deg):
    w = 2 * np.pi * f
    inductance = z0 * np.deg2rad(deg) / W0 / SECTIONS
    capacitance = np.deg2rad(deg) / (W0 * z0) / SECTIONS
    metal = deg * 1e-3
    if LINE_MODEL == 1:
        loss = 2 * (W0 * inductance / LINE_Q - metal)
        bypass = loss / W0
        z = 1j * w * (inductance - bypass / 2) + 1 / (1 / loss + 1 / (1j * w * bypass)) + metal
    else:
        loss = W0 * inductance / (1 / LINE_Q - metal / (W0 * inductance))
        z = 1 / (1 / (1j * w * inductance) + 1 / loss) + metal
    half = shunt(1j * w * capacitance / 2)
    section = mm(mm(half, series(z)), half)
    double = mm(section, section)
    return mm(double, double)


def cap(f, c):
    return CMIM_SERIES_R + 1 / (2j * np.pi * f * c)


def open_stub(f, z0, deg):
    """Input admittance of a line with its far end open."""
    m = line(f, z0, deg)
    return m[:, 1, 0] / m[:, 0, 0]


def bias_node(f, short_c, damping_r, big_c, feed_r, wiring_c=0.0, stub=None, short_end=0.0):
    y = 1 / (cap(f, short_c) + short_end) + 1 / (damping_r + cap(f, big_c)) + 1 / feed_r + 2j * np.pi * f * wiring_c
    if stub is not None:
        y = y + open_stub(f, *stub)
    return 1 / y


def wiring(f, net):
    """Shunt of a port's extracted capacitance (none on the schematic)."""
    c = 0.0 if PORT_C is None else PORT_C[net]
    return shunt(2j * np.pi * f * c)


def block(f, k, c):
    """Series DC block k with the coupling between its plates."""
    extra = 0.0 if PORT_C is None else PORT_C[f"C{k}"]
    return series(1 / (1 / cap(f, c) + 2j * np.pi * f * extra))


def common_base_end(f, p, corner):
    """What a side's base short cap ends in for the common mode: the common rppd of
    the pair's base shorts and its wire load, doubled."""
    c, r = CORNERS[corner]["cap_scale"], CORNERS[corner]["res_scale"]
    return 2 / (1 / (p["rbm"] * r) + 2j * np.pi * f * PAIR_COMMON_WIRE * c)


def common_tap(f, p, corner):
    """What a side's collector stub ends in for the common mode: R_C/10 to the
    decoupled VCC, the series RC and the wire load of the centre tap, doubled."""
    c, r = CORNERS[corner]["cap_scale"], CORNERS[corner]["res_scale"]
    y = (1 / (PAIR_TAP_FEED_R * r) + 1 / (p["rtap"] * r + cap(f, p["ctap"] * c))
         + 2j * np.pi * f * PAIR_TAP_WIRE * c)
    return 2 / y


def elements(p, f, hbt, corner="tt", common=False):
    n = len(f)
    c, r = CORNERS[corner]["cap_scale"], CORNERS[corner]["res_scale"]
    if common:
        base_end, tap = common_base_end(f, p, corner), common_tap(f, p, corner)
    p = {k: v * c if (k in CAPS or k[:3] in ("csb", "csc")) else v * r if k[:3] in ("rdb", "rdc") else v
         for k, v in p.items()}
    shunt_r = PORT_SHUNT_R * r
    w = (lambda net: 0.0) if PORT_C is None else PORT_C.get
    out = [("rin", mm(shunt(np.full(n, 1 / shunt_r + 0j)), wiring(f, "rfin"))), ("C0", block(f, 0, p["C0"])),
           ("wq0", wiring(f, "q0")), ("l0", line(f, *p["l0"]))]
    for k in range(1, STAGES + 1):
        if common:
            base = bias_node(f, p[f"csb{k}"], p[f"rdb{k}"], PAIR_BASE_BIG_C * c, 2 * BASE_LINE_R * r,
                             PAIR_BASE_WIRE * c, p.get(f"ob{k}"), base_end)
            collector = tap
        elif PAIR:
            # the collector stub ends in the centre tap, an ideal short for the differential mode
            base = bias_node(f, p[f"csb{k}"], p[f"rdb{k}"], PAIR_BASE_BIG_C * c, 2 * BASE_LINE_R * r,
                             PAIR_BASE_WIRE * c, p.get(f"ob{k}"))
            collector = np.zeros(n, complex)
        else:
            base = bias_node(f, p[f"csb{k}"], p[f"rdb{k}"], BASE_BIG_C * c, BASE_LINE_R * r, w(f"bs{k}"),
                             p.get(f"ob{k}"))
            collector = bias_node(f, p[f"csc{k}"], p[f"rdc{k}"], COLLECTOR_BIG_C * c, COLLECTOR_LINE_R * r,
                                  w(f"cs{k}"), p.get(f"oc{k}"))
        out.append((f"sb{k}", shunt(1 / input_impedance(line(f, *p[f"sb{k}"]), base))))
        out.append((f"wb{k}", wiring(f, f"b{k}")))
        out.append((f"q{k}", hbt))
        out.append((f"wc{k}", wiring(f, f"c{k}")))
        out.append((f"sc{k}", shunt(1 / input_impedance(line(f, *p[f"sc{k}"]), collector))))
        out.append((f"lp{k}", line(f, *p[f"lp{k}"])))
        out.append((f"wp{k}", wiring(f, f"p{k}")))
        out.append((f"C{k}", block(f, k, p[f"C{k}"])))
        if k < STAGES:
            out.append((f"wq{k}", wiring(f, f"q{k}")))
            out.append((f"lq{k}", line(f, *p[f"lq{k}"])))
    out.append(("rout", mm(wiring(f, "rfout"), shunt(np.full(n, 1 / shunt_r + 0j)))))
    return out


def chain(p, f, hbt, corner="tt", cuts=False, common=False):
    """S-parameters of the chain and, with cuts, the loop product at every
    boundary between two elements (50 ohm reference, both ports in 50 ohm). With
    common, the pair's common-mode half circuit, whose 50 ohm ports are the
    mixed-mode 25 ohm common-mode ports."""
    parts = elements(p, f, hbt, corner, common)
    unit = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
    prefix = [unit]
    for _, m in parts:
        prefix.append(mm(prefix[-1], m))
    s = abcd_to_s(prefix[-1])
    if not cuts:
        return s
    suffix = [unit]
    for _, m in reversed(parts):
        suffix.append(mm(m, suffix[-1]))
    suffix = suffix[::-1]
    loops = {}
    for i in range(1, len(parts)):
        left = rf.reflection(output_impedance(prefix[i], 50.0))
        right = rf.reflection(input_impedance(suffix[i], 50.0))
        loops[f"{parts[i - 1][0]}|{parts[i][0]}"] = left * right
    return s, loops


def available_gains(p, f, hbt, corner="tt"):
    """Available gain from rfin to the output of each stage's network, per stage, in dB."""
    parts = elements(p, f, hbt, corner)
    m = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
    gains, last = [], 0.0
    for name, part in parts:
        m = mm(m, part)
        if re.fullmatch(r"C[1-4]", name):
            s = abcd_to_s(m)
            g = np.abs(s[:, 1, 0]) ** 2 / (1 - np.abs(s[:, 1, 1]) ** 2)
            with np.errstate(invalid="ignore"):
                total = 10 * np.log10(g)
            gains.append(total - last)
            last = total
    return gains


def input_gain_db(p, f, hbt, corner):
    """Available gain of M0 with its port shunt and wiring, from 50 ohm at rfin to the first base, in dB."""
    m = np.tile(np.eye(2, dtype=complex), (len(f), 1, 1))
    for name, part in elements(p, f, hbt, corner):
        if name == "q1":
            break
        m = mm(m, part)
    s = abcd_to_s(m)
    return 10 * np.log10(np.abs(s[:, 1, 0]) ** 2 / (1 - np.abs(s[:, 1, 1]) ** 2))


# parameter vector

def bounds():
    names, low, high = [], [], []
    for n in LINES + OPEN:
        names += [n + ".z0", n + ".deg"]
        low += [30, 5]
        high += [80, 120]
    for n in CAPS:
        names.append(n)
        low.append(np.log(20e-15))
        high.append(np.log(1e-12))
    for k in range(1, STAGES + 1):
        for n, a, b in (("csb", np.log(50e-15), np.log(5e-12)), ("rdb", 2, 200),
                        ("csc", np.log(50e-15), np.log(5e-12)), ("rdc", 2, 200)):
            if n not in BIAS:
                continue
            names.append(f"{n}{k}")
            low.append(a)
            high.append(b)
    # 10 ohm is the least rppd_size_um can draw at 0.5 um long
    if COMMON:
        names += COMMON_PARTS
        low += [20, 10, np.log(0.2e-12)]
        high += [2000, 200, np.log(5e-12)]
    return names, np.array(low, float), np.array(high, float)


NAMES, LOW, HIGH = bounds()


def unpack(x):
    d = dict(zip(NAMES, x))
    p = {}
    for n in LINES + OPEN:
        p[n] = (float(d[n + ".z0"]), float(d[n + ".deg"]))
    for n in NAMES:
        if n in CAPS or n[:3] in ("csb", "csc") or n == "ctap":
            p[n] = float(np.exp(d[n]))
        elif n[:3] in ("rdb", "rdc") or n in ("rbm", "rtap"):
            p[n] = float(d[n])
    return p


def pack(p):
    x = []
    for n in NAMES:
        if n.endswith(".z0"):
            x.append(p[n[:-3]][0])
        elif n.endswith(".deg"):
            x.append(p[n[:-4]][1])
        elif n in CAPS or n[:3] in ("csb", "csc") or n == "ctap":
            x.append(np.log(p[n]))
        else:
            x.append(p[n])
    return np.clip(np.array(x, float), LOW + 1e-9, HIGH - 1e-9)


# fit

# slow_cold sets the gain, because its HBTs give 2 dB less per stage at 150 GHz.
# The targets are floors: the fit pushes the band's worst point up at each corner.
GAIN_CORNER = "slow_cold"
S11_LIMIT = {"tt": -11.0, "slow_cold": -9.0, "fast_hot": -9.0}
S11_LIMIT.update((corner, S11_LIMIT["slow_cold"]) for corner in GAIN_CROSSED)
S22_LIMIT = -6.0

# weight of the band gain at tt and fast_hot against slow_cold's 2, and the mu floor
# at the stability-only corners, which need only clear 1 with the model's error
GAIN_WEIGHT = 0.5
GAIN_CORNER_WEIGHT = 2.0
MU_CROSSED = 1.015
CROSSED_WEIGHT = 2.0

# gain shape: the peak this far inside the band, and 100 GHz this far under the band's least
PEAK_MARGIN_DB = 0.0
BELOW_BAND = 100e9
BELOW_MARGIN_DB = 1.0


# Port reflections from 10 MHz to 300 GHz at every fitted corner, in dB, with their
# weight per dB over (None leaves the term out)
REFLECTION_DB = None
REFLECTION_WEIGHT = 30.0

# S21 at 140 GHz at slow_cold, which row job holds with little margin, kept above this
# floor in dB (None leaves the term out)
JOB_FLOOR_DB = None
JOB_WEIGHT = 40.0

# weight of the mu floor at the stability-only corners, and a ceiling on their S11 in
# the band (None leaves it out)
MU_CROSSED_WEIGHT = 60.0
S11_CROSSED_DB = None

# in-band ripple (greatest less least S21 from 130 to 150 GHz) at every locked corner,
# its ceiling in dB and weight per dB over (None leaves the term out)
RIPPLE_DB = None
RIPPLE_WEIGHT = 2.0

# 3 dB span about the in-band peak at every locked corner, as the model bench takes it,
# in GHz, with its weight per GHz short (None leaves the term out)
BANDWIDTH_GHZ = None
BANDWIDTH_WEIGHT = 1.0

# common mode of the pair at every fitted corner: a ceiling on Scc21 from 10 MHz to
# 300 GHz in dB with its weight per dB over, and a floor on its mu
COMMON_GAIN_DB = 0.0
COMMON_GAIN_WEIGHT = 10.0
COMMON_MU = 1.015


def span_ghz(f, s21_db):
    """Width of the 3 dB span about the in-band peak, and its edges, in GHz."""
    span = model.span_3db(f, s21_db)
    return (span["high"] - span["low"]) / 1e9, span["low"] / 1e9, span["high"] / 1e9


def bandwidth_shortfall(f, s21_db, floor_ghz):
    """GHz by which the 3 dB span falls short of floor_ghz, plus the GHz by which it
    leaves out 140 GHz, which the model bench would read as no bandwidth at all."""
    width, low, high = span_ghz(f, s21_db)
    centre = model.CENTRE / 1e9
    return max(floor_ghz - width, 0.0) + max(low - centre, centre - high, 0.0)


def ripple_excess(s21_band_db, ceiling_db):
    """dB by which the band's greatest less least S21 exceeds ceiling_db."""
    s21_band_db = np.asarray(s21_band_db, float)
    if s21_band_db.size < 2 or not np.all(np.isfinite(s21_band_db)):
        raise ValueError("ripple needs at least two finite in-band points")
    return max(float(s21_band_db.max() - s21_band_db.min()) - ceiling_db, 0.0)


def shape_residuals(f_band, s21_band, f_wide, s21_wide):
    outside = (f_wide < 129.9e9) | (f_wide > 150.1e9)
    below = np.argmin(np.abs(f_wide - BELOW_BAND))
    return np.concatenate([np.maximum(s21_wide[outside] - s21_band.max() + PEAK_MARGIN_DB, 0),
                           [max(s21_wide[below] - s21_band.min() + BELOW_MARGIN_DB, 0)]])


def common_residuals(p, f, hbt, corner):
    s = chain(p, f, hbt, corner, common=True)
    gain = 20 * np.log10(np.abs(s[:, 1, 0]))
    return [COMMON_GAIN_WEIGHT * np.maximum(gain - COMMON_GAIN_DB, 0), 60.0 * np.maximum(COMMON_MU - rf.mu(s), 0)]


def residuals(x, frozen, data, targets, shape=0.0):
    p = unpack(x)
    p.update(frozen)
    r = []
    for corner, (f_band, hbt_band, f_wide, hbt_wide, common_wide) in data.items():
        if common_wide is not None:
            r += common_residuals(p, f_wide, common_wide, corner)
        s, loops = chain(p, f_wide, hbt_wide, corner, cuts=True)
        floor = MU_CROSSED if corner in STABILITY_ONLY else 1.015
        weight = MU_CROSSED_WEIGHT if corner in STABILITY_ONLY else 60.0
        r.append(weight * np.maximum(floor - rf.mu(s)[f_wide > 0.5e9], 0))
        if REFLECTION_DB is not None:
            for port in (0, 1):
                reflection = 20 * np.log10(np.abs(s[:, port, port]))
                r.append(REFLECTION_WEIGHT * np.maximum(reflection - REFLECTION_DB, 0))
        if corner in STABILITY_ONLY and S11_CROSSED_DB is not None:
            s_band = chain(p, f_band, hbt_band, corner)
            r.append(np.maximum(20 * np.log10(np.abs(s_band[:, 0, 0])) - S11_CROSSED_DB, 0))
        if corner not in STABILITY_ONLY:
            s_band = chain(p, f_band, hbt_band, corner)
            s21 = 20 * np.log10(np.abs(s_band[:, 1, 0]))
            s11 = 20 * np.log10(np.abs(s_band[:, 0, 0]))
            s22 = 20 * np.log10(np.abs(s_band[:, 1, 1]))
            weight = (GAIN_CORNER_WEIGHT if corner == GAIN_CORNER
                      else CROSSED_WEIGHT if corner in GAIN_CROSSED else GAIN_WEIGHT)
            r.append(weight * np.maximum(targets[corner] - s21, 0))
            r += [np.maximum(s11 - S11_LIMIT[corner], 0), 0.5 * np.maximum(s22 - S22_LIMIT, 0)]
            if JOB_FLOOR_DB is not None and corner == GAIN_CORNER:
                at = np.argmin(np.abs(f_band - 140e9))
                r.append([JOB_WEIGHT * max(JOB_FLOOR_DB - s21[at], 0)])
        if shape and corner in LOCKED:
            r.append(shape * shape_residuals(f_band, s21, f_wide, 20 * np.log10(np.abs(s[:, 1, 0]))))
        if RIPPLE_DB is not None and corner in LOCKED:
            r.append([RIPPLE_WEIGHT * ripple_excess(s21, RIPPLE_DB)])
        if BANDWIDTH_GHZ is not None and corner in LOCKED:
            r.append([BANDWIDTH_WEIGHT * bandwidth_shortfall(f_wide, 20 * np.log10(np.abs(s[:, 1, 0])),
                                                             BANDWIDTH_GHZ)])
        # distance from 1 of each cut's loop: 0.25 out of band, 0.2 near the
        # band, where a conjugate match alone brings the loop to |S11|^2
        margin = np.where((f_wide > 100e9) & (f_wide < 170e9), 0.2, 0.25)
        for loop in loops.values():
            r.append(20 * np.where(f_wide > 1e9, np.maximum(margin - np.abs(1 - loop), 0), 0))
    return np.concatenate(r)


def fit(p, hbts, targets, evaluations, free_core, shape=0.0, held=()):
    data = {}
    for corner, (f, s_hbt, *common) in hbts.items():
        hbt = s_to_abcd(s_hbt)
        band = np.where((f >= 129.9e9) & (f <= 150.1e9))[0][::2]
        wide = np.unique(np.concatenate([np.where(f < 10e9)[0][::6], np.where(f >= 10e9)[0][::4]]))
        common_wide = s_to_abcd(common[0])[wide] if common else None
        data[corner] = (f[band], hbt[band], f[wide], hbt[wide], common_wide)
    core = [n for n in NAMES if n in CAPS or n[:3] in BIAS or n in COMMON_PARTS]
    fixed = set(held) | (set() if free_core else set(core))
    free = np.array([n not in fixed for n in NAMES])
    frozen = {n: v for n, v in p.items() if n in fixed}
    x0 = pack(p)

    def r(xf):
        x = x0.copy()
        x[free] = xf
        return residuals(x, frozen, data, targets, shape)

    result = least_squares(r, x0[free], bounds=(LOW[free], HIGH[free]), max_nfev=evaluations,
                           diff_step=1e-3, x_scale=(HIGH[free] - LOW[free]) / 10)
    x = x0.copy()
    x[free] = result.x
    q = unpack(x)
    q.update(frozen)
    return q


# networks.sp

def read_networks(path=NETWORKS):
    """Line values and the core's caps and bias values recorded in networks.sp."""
    text = path.read_text()
    p = {}
    for name, z0, deg in re.findall(r"^X(\w+) .* (?:line|stub|open_end) z0=(\S+) deg=(\S+)", text, re.M):
        p[name] = (float(z0), float(deg))
    for name, value in re.findall(r"^\* core (\w+) = (\S+)", text, re.M):
        p[name] = float(value)
    return p


def write_networks(p, path=NETWORKS):
    def l(name, a, b, kind="line"):
        return f"X{name} {a} {b} gnd {kind} z0={p[name][0]:.1f} deg={p[name][1]:.1f}"

    def o(name, node):
        return [f"X{name} {node} gnd open_end z0={p[name][0]:.1f} deg={p[name][1]:.1f}"] if name in p else []

    out = ["* generated by design/rf_match.py, do not edit by hand",
           "* Matching networks M0 to M4 of the RF chain, built from the line models in lines.sp.",
           "* The values of the core that the fit assumed follow, in F and ohm:"]
    for n in CAPS + [f"{b}{k}" for k in range(1, STAGES + 1) for b in BIAS]:
        out.append(f"* core {n} = {p[n]:.4g}")
    if PORT_C is None:
        out.append("* fitted on the schematic, with 5 fF wire loads on each base and collector")
    else:
        out.append("* fitted on the extracted core, whose wiring capacitance on each port, in F, was:")
        out += [f"* wiring {n} = {c:.3g}" for n, c in PORT_C.items()]
    out += ["", ".subckt match0 q0 b1 bs1 gnd", l("l0", "q0", "b1"), l("sb1", "b1", "bs1", "stub"), ".ends match0"]
    for k in range(1, STAGES):
        out += ["", f".subckt match{k} c{k} cs{k} p{k} q{k} b{k + 1} bs{k + 1} gnd",
                l(f"sc{k}", f"c{k}", f"cs{k}", "stub"), *o(f"oc{k}", f"cs{k}"), l(f"lp{k}", f"c{k}", f"p{k}"),
                l(f"lq{k}", f"q{k}", f"b{k + 1}"), l(f"sb{k + 1}", f"b{k + 1}", f"bs{k + 1}", "stub"),
                *o(f"ob{k + 1}", f"bs{k + 1}"), f".ends match{k}"]
    out += ["", ".subckt match4 c4 cs4 p4 gnd", l("sc4", "c4", "cs4", "stub"), *o("oc4", "cs4"),
            l("lp4", "c4", "p4"), ".ends match4", ""]
    path.write_text("\n".join(out))


def write_pair_networks(p, command, path=PAIR_NETWORKS):
    """networks_diff.sp: one subcircuit a network, placed once a side by rf_chain_diff.
    Each collector stub ends in its pair's centre tap tk, and its first inductor, at
    the collector, carries that side's current."""
    def l(name, a, b, kind="line"):
        return f"X{name} {a} {b} gnd {kind} z0={p[name][0]:.1f} deg={p[name][1]:.1f}"

    def o(name, node):
        return [f"X{name} {node} gnd open_end z0={p[name][0]:.1f} deg={p[name][1]:.1f}"] if name in p else []

    out = [f"* generated by design/rf_match.py, do not edit by hand ({command})",
           "* Matching networks M0 to M4 of one side of the differential RF chain, from the line models",
           "* in lines.sp, fitted on lna_pair's differential half circuit. The values of the core that",
           "* the fit assumed follow, in F and ohm, the same on both sides:"]
    for n in CAPS + [f"{b}{k}" for k in range(1, STAGES + 1) for b in BIAS] + [n for n in COMMON_PARTS if n in p]:
        out.append(f"* core {n} = {p[n]:.4g}")
    out.append("* fitted on the schematic, with the wire loads of lna_pair.sp")
    out += ["", ".subckt diff_match0 q0 b1 bs1 gnd", l("l0", "q0", "b1"), l("sb1", "b1", "bs1", "stub"),
            *o("ob1", "bs1"), ".ends diff_match0"]
    for k in range(1, STAGES):
        out += ["", f".subckt diff_match{k} c{k} t{k} p{k} q{k} b{k + 1} bs{k + 1} gnd",
                l(f"sc{k}", f"c{k}", f"t{k}", "stub"), l(f"lp{k}", f"c{k}", f"p{k}"),
                l(f"lq{k}", f"q{k}", f"b{k + 1}"), l(f"sb{k + 1}", f"b{k + 1}", f"bs{k + 1}", "stub"),
                *o(f"ob{k + 1}", f"bs{k + 1}"), f".ends diff_match{k}"]
    out += ["", ".subckt diff_match4 c4 t4 p4 gnd", l("sc4", "c4", "t4", "stub"), l("lp4", "c4", "p4"),
            ".ends diff_match4", ""]
    path.write_text("\n".join(out))


def common_start():
    """The common-mode parts of lna_core_diff.sp before they were fitted: 394 ohm
    (rppd 4 x 5.8 um), 20 ohm (rppd 10 x 0.5 um) and 2.0 pF (cap_cmim 36.5 um)."""
    return {"rbm": rppd_value(4.0, 5.8), "rtap": rppd_value(10.0, 0.5), "ctap": cmim_value(36.5)}


def pair_start(single):
    """Start values for the pair from the single-ended networks: the same lines, base
    parts and DC blocks, without the collector shorts, their damping and open stubs."""
    return {n: v for n, v in single.items() if n[:3] not in ("csc", "rdc") and not n.startswith("oc")}


# cap_cmim (1.5 fF/um2 and 0.04 fF/um of sidewall) and rppd (260 ohm/sq and 35 ohm um
# at each head) at typical, for the instance sizes of lna_core_diff.sp; 0.5 um is the
# kit's shortest rppd
CMIM_AREA = 1.5e-15
CMIM_EDGE = 40e-18
RPPD_SHEET = 260.0
RPPD_HEAD = 35.0
RPPD_WIDTHS = (4.0, 5.0, 6.5, 7.5, 9.5, 10.0, 12.5, 15.0, 20.0)


def cmim_value(side_um):
    """Capacitance in F of a square cap_cmim of side side_um at typical."""
    return CMIM_AREA * side_um ** 2 + 4 * CMIM_EDGE * side_um


def rppd_value(w_um, length_um):
    """Resistance in ohm of an rppd of width w_um and length length_um at typical."""
    return RPPD_SHEET * length_um / (w_um + 0.006) + 2 * RPPD_HEAD / w_um


def cmim_side_um(c):
    """Side in um of the square cap_cmim of capacitance c (F)."""
    if not c > 0:
        raise ValueError(f"no cap_cmim for {c} F")
    return (-4 * CMIM_EDGE + np.sqrt((4 * CMIM_EDGE) ** 2 + 4 * CMIM_AREA * c)) / (2 * CMIM_AREA)


def rppd_size_um(r, least_length=0.5):
    """Width and length in um of an rppd of r ohm: the narrowest width of RPPD_WIDTHS
    that leaves a length of at least least_length."""
    for w in RPPD_WIDTHS:
        length = (r - 2 * RPPD_HEAD / w) * (w + 0.006) / RPPD_SHEET
        if length >= least_length:
            return w, length
    raise ValueError(f"no rppd of {r} ohm within the widths")


def pair_sizes(p):
    """Instance sizes of lna_core_diff.sp for the fitted core values."""
    lines = []
    for k in range(1, STAGES + 1):
        w, length = rppd_size_um(p[f"rdb{k}"])
        lines.append(f"XP{k} sb={cmim_side_um(p[f'csb{k}']):.2f}u rbw={w:g}u rbl={length:.2f}u")
    if all(n in p for n in COMMON_PARTS):
        mw, ml = rppd_size_um(p["rbm"])
        tw, tl = rppd_size_um(p["rtap"])
        lines.append(f"XP1 to XP4 rmw={mw:g}u rml={ml:.2f}u rtw={tw:g}u rtl={tl:.2f}u st={cmim_side_um(p['ctap']):.2f}u")
    lines += [f"XC{k}p/n w=l={cmim_side_um(p[f'C{k}']):.2f}u" for k in range(len(CAPS))]
    return lines


# four-port deck order, rfinp rfinn rfoutp rfoutn, which is scikit-rf's pairing for
# se2gmm(p=2): ports 1 and 2 form the first mixed-mode port, 3 and 4 the second
FOUR_PORT_ORDER = tuple(f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5))


def mixed_mode(network):
    """Mixed-mode parameters of a four-port in deck order, as (n, 4, 4) in the order
    d1 d2 c1 c2 (100 ohm differential, 25 ohm common mode)."""
    if network.nports != 4:
        raise ValueError(f"{network.nports} ports, expected 4")
    mixed = network.copy()
    mixed.se2gmm(p=2)
    return mixed.s


def mode_figures(f, mixed):
    """Sdd21, Sdd11, Sdd22 in the band, Scc21 and each mode's mu over the sweep."""
    band = (f >= 130e9 * (1 - 1e-9)) & (f <= 150e9 * (1 + 1e-9))
    if not np.any(band):
        raise ValueError("no points from 130 to 150 GHz")
    db = lambda x: 20 * np.log10(np.abs(x))  # noqa: E731
    dd = mixed[:, 0:2, 0:2]
    cc = mixed[:, 2:4, 2:4]
    return {"sdd21_min_db": float(db(dd[band, 1, 0]).min()), "sdd21_max_db": float(db(dd[band, 1, 0]).max()),
            "sdd11_max_db": float(db(dd[band, 0, 0]).max()), "sdd22_max_db": float(db(dd[band, 1, 1]).max()),
            "scc21_max_db": float(db(cc[:, 1, 0]).max()), "scd21_max_db": float(db(mixed[band, 1, 2]).max()),
            "mu_dd_min": float(rf.mu(dd).min()), "mu_cc_min": float(rf.mu(cc).min()),
            "mu_cc_at_ghz": float(f[np.argmin(rf.mu(cc))] / 1e9)}


def read_four_port(path):
    """Mixed-mode figures of a four-port written by wrdata in FOUR_PORT_ORDER."""
    network = rf.read_wrdata(path, nports=4, order=FOUR_PORT_ORDER)
    return mode_figures(network.f, mixed_mode(network))


def report(p, hbts):
    for corner, (f, s_hbt, *common) in hbts.items():
        if common:
            s = chain(p, f, s_to_abcd(common[0]), corner, common=True)
            gain = 20 * np.log10(np.abs(s[:, 1, 0]))
            mu = rf.mu(s)
            print(f"{corner}: common mode Scc21 at most {gain.max():.2f} dB at {f[np.argmax(gain)] / 1e9:.1f} GHz, "
                  f"mu {mu.min():.3f} at {f[np.argmin(mu)] / 1e9:.2f} GHz")
        hbt = s_to_abcd(s_hbt)
        s, loops = chain(p, f, hbt, corner, cuts=True)
        band = (f >= 130e9) & (f <= 150e9)
        s21 = 20 * np.log10(np.abs(s[band, 1, 0]))
        at = np.argmin(abs(f - 140e9))
        gains = available_gains(p, f, hbt, corner)
        encircling = sum(1 for loop in loops.values() if rf.interstage(loop, np.ones_like(loop))[0])
        above = f > 1e9
        distance = min(float(np.min(np.abs(1 - loop[above]))) for loop in loops.values())
        whole = 20 * np.log10(np.abs(s[:, 1, 0]))
        below = np.argmin(abs(f - BELOW_BAND))
        width, low, high = span_ghz(f, whole)
        mu = rf.mu(s)
        print(f"{corner}: s21 {s21.min():.2f} to {s21.max():.2f} dB (ripple {s21.max() - s21.min():.2f} dB), peak {whole.max():.2f} dB at "
              f"{f[np.argmax(whole)] / 1e9:.1f} GHz, {whole[below]:.2f} dB at 100 GHz, "
              f"3 dB span {width:.2f} GHz ({low:.2f} to {high:.2f}), "
              f"s11 {20 * np.log10(np.abs(s[band, 0, 0])).max():.1f} dB, "
              f"s22 {20 * np.log10(np.abs(s[band, 1, 1])).max():.1f} dB, mu {mu.min():.3f} at "
              f"{f[np.argmin(mu)] / 1e9:.1f} GHz, S11 and S22 at most "
              f"{20 * np.log10(np.abs(s[:, 0, 0])).max():.2f} and {20 * np.log10(np.abs(s[:, 1, 1])).max():.2f} dB "
              f"over the sweep, "
              f"stage gains at 140 GHz {', '.join(f'{g[at]:.1f}' for g in gains)} dB, "
              f"{encircling} of {len(loops)} cuts encircle 1, least distance above 1 GHz {distance:.2f}")
        if corner == GAIN_CORNER:
            print(f"{corner}: S21 at 140 GHz {whole[at]:.2f} dB")
        if corner in GAIN_CROSSED:
            print(f"{corner}: M0 available gain at 140 GHz {input_gain_db(p, f, hbt, corner)[at]:.2f} dB")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, type=Path, help="run folder for the HBT characterisation")
    parser.add_argument("--start", type=Path, help="JSON start values (default: networks.sp)")
    parser.add_argument("--evaluations", type=int, default=0, help="fit evaluations, 0 reports only")
    parser.add_argument("--target", type=float, nargs=3, default=(21.0, 17.5, 21.0),
                        metavar=("TT", "SLOW_COLD", "FAST_HOT"), help="S21 aimed at, dB")
    parser.add_argument("--free-core", action="store_true", help="also fit DC caps and bias-line parts")
    parser.add_argument("--hold", nargs="+", default=[], metavar="NAME",
                        help="core values to hold with --free-core, such as C1 C2 C3 C4")
    parser.add_argument("--shape", type=float, default=0.0, help="weight of the gain-shape terms, 0 leaves them out")
    parser.add_argument("--peak-margin", type=float, default=0.0, help="dB by which the peak must clear the gain outside the band")
    parser.add_argument("--device", type=int, nargs="+", default=[5, 5], metavar="NX",
                        help="emitter units of each half of the stage device, for comparison only")
    parser.add_argument("--extracted", type=Path,
                        help="extracted lna_core netlist whose port capacitance the networks must absorb")
    parser.add_argument("--line-q", type=int, choices=(0, 1), default=0, help="loss model of the lines, as line_q in lines.sp")
    parser.add_argument("--gain-weight", type=float, default=0.5, help="weight of S21 at tt and fast_hot")
    parser.add_argument("--mu-crossed", type=float, default=1.015, help="mu floor at the stability-only corners")
    parser.add_argument("--crossed", nargs="+", default=[], choices=STABILITY_ONLY, metavar="CORNER",
                        help="stability-only corners to fit and report")
    parser.add_argument("--crossed-gain", nargs="+", default=[], choices=GAIN_CROSSED, metavar="CORNER",
                        help="crossed corners with slow HBTs to fit with a gain target of their own, and report")
    parser.add_argument("--crossed-target", type=float, default=16.0, help="S21 aimed at there, dB")
    parser.add_argument("--crossed-weight", type=float, default=2.0, help="weight of S21 there")
    parser.add_argument("--bandwidth", type=float, metavar="GHZ",
                        help="floor on the 3 dB span about the in-band peak at every locked corner")
    parser.add_argument("--bandwidth-weight", type=float, default=1.0, help="weight of the span floor per GHz short")
    parser.add_argument("--open-stubs", nargs="+", default=[], choices=OPEN_STUBS, metavar="NAME",
                        help="open stubs at stub shorts to fit (oc1 to oc4 at the collector shorts, ob2 to ob4 "
                             "at the base shorts); those in networks.sp are always kept")
    parser.add_argument("--short", type=float, metavar="F",
                        help="start each new open stub's short cap at this value, with 30 ohm of damping")
    parser.add_argument("--reflection", type=float, metavar="DB",
                        help="ceiling on S11 and S22 from 10 MHz to 300 GHz at every fitted corner")
    parser.add_argument("--job-floor", type=float, metavar="DB", help="hold S21 at 140 GHz at slow_cold above this")
    parser.add_argument("--mu-crossed-weight", type=float, default=60.0,
                        help="weight of the mu floor at the stability-only corners")
    parser.add_argument("--s11-crossed", type=float, metavar="DB",
                        help="ceiling on S11 from 130 to 150 GHz at the stability-only corners")
    parser.add_argument("--slow-cold-weight", type=float, default=2.0, help="weight of S21 at slow_cold")
    parser.add_argument("--pair", action="store_true",
                        help="fit one set of networks a side on lna_pair's differential half circuit "
                             "(circuits/networks_diff.sp)")
    parser.add_argument("--common", action="store_true",
                        help="with --pair, fit the common-mode half circuit too (Scc21 and its mu at every "
                             "fitted corner) with the pair's common-mode parts")
    parser.add_argument("--common-gain", type=float, default=0.0, metavar="DB",
                        help="ceiling on Scc21 from 10 MHz to 300 GHz")
    parser.add_argument("--common-weight", type=float, default=10.0, help="weight of Scc21 per dB over")
    parser.add_argument("--common-mu", type=float, default=1.015, help="floor on the common mode's mu")
    parser.add_argument("--ripple", type=float, metavar="DB",
                        help="ceiling on the in-band ripple of S21 at every locked corner")
    parser.add_argument("--ripple-weight", type=float, default=2.0, help="weight of the ripple per dB over")
    parser.add_argument("--s11", type=float, metavar="DB", help="ceiling on S11 in the band at the locked corners")
    parser.add_argument("--s22", type=float, metavar="DB", help="ceiling on S22 in the band")
    parser.add_argument("--four-port", type=Path, metavar="FILE",
                        help="print the mixed-mode figures of a four-port deck's wrdata file and stop")
    parser.add_argument("--write", action="store_true", help="write circuits/networks.sp")
    parser.add_argument("--save", type=Path, help="write the values as JSON")
    args = parser.parse_args()

    global LINE_MODEL, DEVICE, PEAK_MARGIN_DB, PORT_C, GAIN_WEIGHT, MU_CROSSED, CROSSED_WEIGHT
    global BANDWIDTH_GHZ, BANDWIDTH_WEIGHT, REFLECTION_DB, JOB_FLOOR_DB, MU_CROSSED_WEIGHT, GAIN_CORNER_WEIGHT
    global OPEN, NAMES, LOW, HIGH, S11_CROSSED_DB, PAIR, BIAS, RIPPLE_DB, RIPPLE_WEIGHT, S22_LIMIT
    global COMMON, COMMON_GAIN_DB, COMMON_GAIN_WEIGHT, COMMON_MU
    if args.four_port:
        for name, value in read_four_port(args.four_port).items():
            print(f"{name} = {value:.4f}")
        return
    if args.pair:
        if args.extracted or any(n.startswith("oc") for n in args.open_stubs):
            parser.error("--pair takes no extracted core and no collector open stubs")
        PAIR = True
        BIAS = ["csb", "rdb"]
    elif args.common:
        parser.error("--common needs --pair")
    COMMON = args.common
    COMMON_GAIN_DB = args.common_gain
    COMMON_GAIN_WEIGHT = args.common_weight
    COMMON_MU = args.common_mu
    RIPPLE_DB = args.ripple
    RIPPLE_WEIGHT = args.ripple_weight
    if args.s11 is not None:
        S11_LIMIT.update((corner, args.s11) for corner in LOCKED)
    if args.s22 is not None:
        S22_LIMIT = args.s22
    REFLECTION_DB = args.reflection
    S11_CROSSED_DB = args.s11_crossed
    MU_CROSSED_WEIGHT = args.mu_crossed_weight
    GAIN_CORNER_WEIGHT = args.slow_cold_weight
    BANDWIDTH_GHZ = args.bandwidth
    BANDWIDTH_WEIGHT = args.bandwidth_weight
    GAIN_WEIGHT = args.gain_weight
    MU_CROSSED = args.mu_crossed
    CROSSED_WEIGHT = args.crossed_weight
    LINE_MODEL = args.line_q
    if args.extracted:
        PORT_C = port_capacitance(args.extracted)
        print("extracted port capacitance (fF): " + ", ".join(f"{n} {c * 1e15:.1f}" for n, c in PORT_C.items()))
    PEAK_MARGIN_DB = args.peak_margin
    DEVICE = tuple(args.device)
    corners = LOCKED + args.crossed + args.crossed_gain
    hbts = {corner: characterise(args.run.resolve(), corner) for corner in corners}
    if COMMON:
        for corner in corners:
            f, s = hbts[corner]
            f_common, s_common = characterise(args.run.resolve(), corner, common=True)
            if not np.array_equal(f, f_common):
                raise RuntimeError(f"common-mode characterisation at {corner} has another sweep")
            hbts[corner] = (f, s, s_common)
    if args.start:
        p = {k: tuple(v) if isinstance(v, list) else v for k, v in json.loads(args.start.read_text()).items()}
    elif PAIR:
        p = read_networks(PAIR_NETWORKS) if PAIR_NETWORKS.exists() else pair_start(read_networks())
    else:
        p = read_networks()
    if COMMON:
        p = {**common_start(), **p}
    for name in args.open_stubs:
        if name not in p:
            p[name] = (40.0, 90.0)
            if args.short is not None:
                p[("csc" if name[1] == "c" else "csb") + name[2]] = args.short
                p[("rdc" if name[1] == "c" else "rdb") + name[2]] = 30.0
    OPEN = [n for n in OPEN_STUBS if n in p]
    NAMES, LOW, HIGH = bounds()
    JOB_FLOOR_DB = args.job_floor
    if args.evaluations:
        targets = dict(zip(LOCKED, args.target))
        targets.update((corner, args.crossed_target) for corner in args.crossed_gain)
        p = fit(p, hbts, targets, args.evaluations, args.free_core, args.shape, args.hold)
    report(p, hbts)
    if args.save:
        args.save.write_text(json.dumps(p, indent=1))
    if PAIR:
        print("lna_core_diff.sp sizes: " + "; ".join(pair_sizes(p)))
    if args.write and PAIR:
        write_pair_networks(p, "python3 design/rf_match.py " + " ".join(sys.argv[1:]))
        print(f"wrote {PAIR_NETWORKS.relative_to(ROOT)}")
    elif args.write:
        write_networks(p)
        print(f"wrote {NETWORKS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
