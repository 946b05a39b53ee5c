#!/usr/bin/env python3
"""sparam_diff bench: calibration of the differential IP, then a four-port .sp in mixed
mode, .noise at 140 GHz from the differential source, and the interstage test of each
cut pair in both modes, with the found code held as static logic levels."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, mixed, rf, spice  # noqa: E402

BAND = (130e9, 150e9)
WIDE = (10e6, 300e9)

# cut pairs, the planes between the stages first
PLANES = [(f"{node}p", f"{node}n") for node in
          ("c1", "p1", "b2", "c2", "p2", "b3", "c3", "p3", "b4", "b1", "c4")]

WRITE = "wrdata {file} " + " ".join(mixed.ORDER)

SPARAM = mixed.port_sources() + f"""
.control
op
let power_mw = -1e3*(i(Vvcc)*{{vdd}}+i(Vvdd33)*{{vdd33}})
print power_mw
sp lin 41 130g 150g
{WRITE.format(file="sparam_band.txt")}
sp dec 20 10meg 300g
{WRITE.format(file="sparam_wide.txt")}
.endc
"""

# Both source resistors sit at 290 K whatever the corner (see the sparam bench), and
# Esrcn drives the n side in antiphase, so the differential source is 2 Vsrc behind
# 100 ohm. The loads are noiseless because their noise is not the amplifier's.
NOISE = """
Vsrc srcp 0 dc 0 ac 1
Esrcn srcn 0 srcp 0 -1
Rsrcp srcp rfinp 50 dtemp={dtemp}
Rsrcn srcn rfinn 50 dtemp={dtemp}
Rloadp rfoutp 0 50 noisy=0
Rloadn rfoutn 0 50 noisy=0
.control
op
noise v(rfoutp, rfoutn) Vsrc lin 1 140g 140g
print inoise_spectrum
.endc
"""

# The ideal bias tee of the sparam bench on each side of the pair, with its options and
# second attempt. The RF pins end in resistors rather than ports, so .sp excites only the
# cut's four ports. At the base planes both sides reflect almost all at 10 MHz, and
# det(I - loop), the product of the two modes' 1 - loop, sat in the left half-plane
# there, so closing the contour from 10 MHz counted one encirclement that neither mode
# has. The sweep therefore starts at 100 kHz, where the loop is real and the bridge's
# 1 H still reads 628 kohm, and the margins are read from 10 MHz up as in the sparam
# bench. The sweep is coarse below 100 GHz, where the loops turn slowly, and the count
# fails where a step turns 1 - loop by more than a quarter turn.
PLANE = bench.DIFF.terminations + """
.options {options}
Lbridgep left_p right_p 1
Lbridgen left_n right_n 1
Cleftp left_p port_left_p 1
Cleftn left_n port_left_n 1
Crightp right_p port_right_p 1
Crightn right_n port_right_n 1
V1 port_left_p 0 dc 0 ac 0 portnum 1 z0 50
V2 port_left_n 0 dc 0 ac 0 portnum 2 z0 50
V3 port_right_p 0 dc 0 ac 0 portnum 3 z0 50
V4 port_right_n 0 dc 0 ac 0 portnum 4 z0 50
.control
sp dec 20 100k 100g
wrdata plane_{name}_low.txt {vectors}
sp lin 81 100g 300g
wrdata plane_{name}_high.txt {vectors}
.endc
"""


def main():
    code, found = bench.calibrate(bench.DIFF)
    print(f"code = {code}")
    print(f"cal_clocks = {found['cal_clocks']:g}")
    levels = bench.corner()
    where = spice.folder()

    deck = bench.static(code, version=bench.DIFF) + SPARAM.format(**levels)
    text = spice.run("sparam", deck, bench.DIFF.hierarchy)
    print(f"power_mw = {spice.values(text)['power_mw']:.4f}")
    band = mixed.modes(mixed.read(where / "sparam_band.txt"))
    wide = mixed.modes(mixed.read(where / "sparam_wide.txt"))
    # Sdd21 and Scd21 of the symmetric pair are exactly 0 at some points below 100 MHz,
    # and numpy's warning about their log would reach signoff as a line 'gain = 20 ...'
    np.seterr(divide="ignore")
    print(f"sdd21_min_db = {rf.s21_min_db(band['dd'], *BAND):.4f}")
    print(f"sdd21_140_db = {rf.s21_min_db(band['dd'], 140e9, 140e9):.4f}")
    print(f"sdd21_ripple_db = {rf.s21_ripple_db(band['dd'], *BAND):.4f}")
    print(f"sdd11_max_db = {rf.reflection_max_db(band['dd'], 1, *BAND):.4f}")
    print(f"sdd22_max_db = {rf.reflection_max_db(band['dd'], 2, *BAND):.4f}")
    peak_hz, peak_db = rf.s21_peak(wide["dd"], *WIDE)
    print(f"sdd21_peak_ghz = {peak_hz / 1e9:.2f}")
    print(f"sdd21_peak_db = {peak_db:.4f}")
    print(f"scd21_max_db = {rf.s21_peak(band['cd'], *BAND)[1]:.4f}")
    print(f"scc21_max_db = {max(rf.s21_peak(wide['cc'], *WIDE)[1], rf.s21_peak(band['cc'], *BAND)[1]):.4f}")
    for key in ("dd", "cc"):
        least = min(rf.mu_min(wide[key], *WIDE), rf.mu_min(band[key], *BAND))
        print(f"mu_{key}_min = {least:.5f}")
        for port in (1, 2):
            greatest = max(rf.reflection_max_db(wide[key], port, *WIDE), rf.reflection_max_db(band[key], port, *BAND))
            print(f"s{key}{port}{port}_wide_max_db = {greatest:.4f}")

    dtemp = 16.85 - float(spice.setting("TEMP"))
    deck = bench.static(code, version=bench.DIFF) + NOISE.format(dtemp=f"{dtemp:.4f}")
    text = spice.run("noise", deck, bench.DIFF.hierarchy)
    noise = spice.values(text)["inoise_spectrum"]
    print(f"nf_140_db = {float(rf.noise_figure_db(2 * noise, 100.0)):.4f}")

    results = {}
    for plane in PLANES:
        name = plane[0][:-1]
        top = bench.split(plane, bench.DIFF) + bench.static(code, top=bench.DIFF.split_top, version=bench.DIFF)
        bench.run_plane(name, lambda options: top + PLANE.format(
            name=name, options=options, vectors=" ".join(mixed.PLANE_ORDER)), bench.DIFF.hierarchy)
        frequency, left, right = mixed.read_plane(where / f"plane_{name}_low.txt", where / f"plane_{name}_high.txt")
        results[name] = mixed.interstage(left, right, frequency, WIDE)
    print(f"interstage_planes = {len(results)}")
    print(f"interstage_encirclements = {sum(result['whole'] for result in results.values())}")
    names = list(results)
    for key in ("dd", "cc"):
        by_mode = {name: results[name][key] for name in names}
        least = rf.worst_plane(by_mode)
        print(f"interstage_{key}_encirclements = {sum(count for count, _ in by_mode.values())}")
        print(f"interstage_{key}_margin = {by_mode[least][1]:.4f}")
        print(f"interstage_{key}_worst_plane_index = {names.index(least) + 1}")


if __name__ == "__main__":
    spice.command(main, "sparam_diff")
