#!/usr/bin/env python3
"""sparam bench: calibration, then .sp from 10 MHz to 300 GHz and .noise at 140 GHz
with the code that the calibration found, held as static logic levels."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, rf, spice  # noqa: E402

BAND = (130e9, 150e9)
WIDE = (10e6, 300e9)
PLANES = ["b1", "c1", "p1", "b2", "c2", "p2", "b3", "c3", "p3", "b4", "c4"]

PORTS = """
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
"""

SPARAM = PORTS + """
.control
op
let power_mw = -1e3*(i(Vvcc)*{vdd}+i(Vvdd33)*{vdd33})
print power_mw
sp lin 41 130g 150g
wrdata sparam_band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 10meg 300g
wrdata sparam_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
"""

# The source resistor sits at 290 K whatever the corner, so that noise figure keeps
# its standard definition, and the load is noiseless because its noise is not the
# amplifier's. dtemp sets it, because ngspice 45 puts a resistor given temp=16.85
# at 317 K whatever the circuit's temperature. The deck runs with ngspice's default
# options, and with each of bench.PLANE_OPTIONS in turn where its operating point fails,
# as it did at typ_hot_high; at typ_hot, where both converge, the plane options move the
# noise by 3e-6 of itself.
NOISE = """
Vsrc src 0 dc 0 ac 1
Rsrc src rfin 50 dtemp={dtemp}
Rload rfout 0 50 noisy=0
{options}
.control
op
noise v(rfout) Vsrc lin 1 140g 140g
print inoise_spectrum
.endc
"""

# An ideal bias tee at the cut: 1 H carries the DC across it, and 1 F couples each
# side to its own port, so the operating point is the whole circuit's. The deck's
# options are bench.PLANE_OPTIONS.
PLANE = PORTS + """
.options {options}
Lbridge left right 1
Cleft left port_left 1
V3 port_left 0 dc 0 ac 0 portnum 3 z0 50
Cright right port_right 1
V4 port_right 0 dc 0 ac 0 portnum 4 z0 50
.control
sp dec 100 10meg 300g
wrdata plane_{name}.txt S_3_3 S_4_4
.endc
"""


def main():
    code, found = bench.calibrate()
    print(f"code = {code}")
    print(f"cal_clocks = {found['cal_clocks']:g}")
    levels = bench.corner()
    where = spice.folder()

    text = spice.run("sparam", bench.static(code) + SPARAM.format(**levels), bench.HIERARCHY)
    print(f"power_mw = {spice.values(text)['power_mw']:.4f}")
    band = rf.read_wrdata(where / "sparam_band.txt")
    wide = rf.read_wrdata(where / "sparam_wide.txt")
    print(f"s21_min_db = {rf.s21_min_db(band, *BAND):.4f}")
    print(f"s21_140_db = {rf.s21_min_db(band, 140e9, 140e9):.4f}")
    print(f"s11_max_db = {rf.s11_max_db(band, *BAND):.4f}")
    peak_hz, peak_db = rf.s21_peak(wide, *WIDE)
    print(f"s21_peak_ghz = {peak_hz / 1e9:.2f}")
    print(f"s21_peak_db = {peak_db:.4f}")
    print(f"s21_100_db = {rf.s21_at_db(wide, 100e9):.4f}")
    print(f"mu_min = {min(rf.mu_min(wide, *WIDE), rf.mu_min(band, *BAND)):.5f}")
    print(f"s11_wide_max_db = {max(rf.reflection_max_db(wide, 1, *WIDE), rf.reflection_max_db(band, 1, *BAND)):.4f}")
    print(f"s22_wide_max_db = {max(rf.reflection_max_db(wide, 2, *WIDE), rf.reflection_max_db(band, 2, *BAND)):.4f}")

    dtemp = 16.85 - float(spice.setting("TEMP"))
    text = bench.run_options("noise", lambda options: bench.static(code) + NOISE.format(
        dtemp=f"{dtemp:.4f}", options=f".options {options}" if options else ""), bench.HIERARCHY,
        ("",) + bench.PLANE_OPTIONS)
    noise = spice.values(text)["inoise_spectrum"]
    print(f"nf_140_db = {float(rf.noise_figure_db(noise, 50.0)):.4f}")

    results = {}
    for plane in PLANES:
        top = bench.split(plane) + bench.static(code, top="tonic_split")
        bench.run_plane(plane, lambda options: top + PLANE.format(name=plane, options=options), bench.HIERARCHY)
        gamma_left, gamma_right = rf.read_reflections(where / f"plane_{plane}.txt")
        results[plane] = rf.interstage(gamma_left, gamma_right)
    worst = rf.worst_plane(results)
    print(f"interstage_encirclements = {sum(count for count, _ in results.values())}")
    print(f"interstage_margin = {results[worst][1]:.4f}")
    print(f"interstage_worst_plane_index = {PLANES.index(worst) + 1}")


if __name__ == "__main__":
    spice.command(main, "sparam")
