#!/usr/bin/env python3
"""Plots of the datasheet, each drawn from fresh signoff sim runs in build/datasheet."""

import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from dband import noise, rf, sheet, trace  # noqa: E402

CONFIG = "signoff/tonic_dband.toml"
EXTRA = "signoff/extra/tonic_dband_extra.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
BAND = (130e9, 150e9)
GHZ = 1e9
DPI = 100

# sparam's nf_140_db and the noise bench's own 140 GHz point come from two separate
# calibrations and decks; they must agree to the last printed digit
NF_AGREEMENT_DB = 0.001


class DatasheetError(RuntimeError):
    pass


# runs

# signoff sim also ends with status 1 when a row misses, which is a result here (S21 at
# slow_cold), so a run counts as done when its bench printed every figure below; each
# list ends with the bench's last print, which comes only after all its simulations
FIGURES = {
    "sparam": ["code", "s21_min_db", "s11_max_db", "mu_min", "nf_140_db", "interstage_worst_plane_index"],
    "noise": ["code", "nf_140_db", "nf_band_max_db"],
    "caltrace": ["vdd", "cal_clocks", "t_release_us", "code", "decisions", "ic1_end_ma"],
    "model": ["code", "s21_error_db", "bw_3db_ghz", "p1db_in_dbm"],
    "compression": ["code", "gain_small_db", "p1db_in_dbm"],
}


def runs(corners):
    """Every signoff sim run that the plots need: {name: (config, bench, corner)}."""
    found = {}
    for corner in corners:
        found[f"sparam_{corner}"] = (CONFIG, "sparam", corner)
        found[f"noise_{corner}"] = (EXTRA, "noise", corner)
    found["caltrace_tt"] = (EXTRA, "caltrace", "tt")
    found["model_tt"] = (CONFIG, "model", "tt")
    found["compression_tt"] = (EXTRA, "compression", "tt")
    return found


def folder(run, name, bench, corner):
    """Where signoff sim leaves the bench's files and its command.log."""
    return run / name / "spec" / bench / corner


def simulate(run, name, config, bench, corner):
    log = run / f"{name}.log"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", os.path.relpath(run / name, ROOT)]
    print(f"datasheet: {' '.join(command)}", flush=True)
    with open(log, "w") as handle:
        done = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT)
    return done.returncode


def simulate_all(run, corners, jobs):
    """Run every bench, JOBS at a time, and return the runs whose bench did not print
    all its figures."""
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(simulate, run, name, *what) for name, what in runs(corners).items()}
        status = {name: future.result() for name, future in futures.items()}
    failed = []
    for name, (_, bench, corner) in runs(corners).items():
        try:
            sheet.logged(folder(run, name, bench, corner) / "command.log", FIGURES[bench])
        except (OSError, ValueError) as error:
            failed.append(f"run {name} is void (signoff sim status {status[name]}, log {run / name}.log): {error}")
    return failed


# drawing

def note(figure, text):
    figure.text(0.995, 0.005, text, ha="right", va="bottom", fontsize=6.5, color="0.35")


def save(figure, doc, name):
    # the bottom 3% is left to the note
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    path = doc / name
    figure.savefig(path, dpi=DPI, metadata={"Software": None})
    plt.close(figure)
    print(f"datasheet: wrote {path} ({path.stat().st_size // 1024} kB)")
    return path


def shade_band(axis):
    axis.axvspan(BAND[0] / GHZ, BAND[1] / GHZ, color="0.88", zorder=0)


def sparameters(run, corners):
    found = {}
    for corner in corners:
        where = folder(run, f"sparam_{corner}", "sparam", corner)
        wide = rf.read_wrdata(where / "sparam_wide.txt")
        band = rf.read_wrdata(where / "sparam_band.txt")
        found[corner] = sheet.curves(sheet.joined(wide, band))
        found[corner]["log"] = sheet.logged(where / "command.log", ["s21_min_db", "s11_max_db", "mu_min",
                                                                     "nf_140_db", "code"])
    return found


def draw_s21(data, doc):
    figure, (whole, band) = plt.subplots(1, 2, figsize=(8, 3.4), gridspec_kw={"width_ratios": [1.4, 1]})
    for corner, curve in data.items():
        f = curve["f"] / GHZ
        whole.plot(f, curve["s21"], color=COLOURS[corner], lw=1, label=corner)
        inside = (curve["f"] >= 105e9) & (curve["f"] <= 175e9)
        low_f, low = sheet.least(curve["f"], curve["s21"], *BAND)
        band.plot(f[inside], curve["s21"][inside], color=COLOURS[corner], lw=1.2,
                  label=f"{corner}, least {low:.2f} dB")
        band.plot(low_f / GHZ, low, "o", color=COLOURS[corner], ms=4)
    for axis in (whole, band):
        shade_band(axis)
        axis.axhline(16, color="k", ls="--", lw=0.8)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(alpha=0.3)
    whole.set_xlim(0, 300)
    whole.set_ylim(-60, 35)
    whole.set_ylabel("S21 (dB)")
    whole.text(4, 17, "16 dB limit, 130 to 150 GHz", fontsize=7)
    whole.legend(fontsize=7, loc="lower right")
    band.set_xlim(110, 170)
    band.set_ylim(8, 28)
    band.legend(fontsize=7, loc="lower left")
    figure.suptitle("S21 after calibration, lna_core extracted", fontsize=10)
    note(figure, "generated by make datasheet from build/datasheet/sparam_CORNER: extracted lna_core, "
                 "other blocks schematic")
    return save(figure, doc, "s21.png")


def draw_match(data, doc):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, key, title in zip(axes, ("s11", "s22"), ("S11", "S22")):
        for corner, curve in data.items():
            axis.plot(curve["f"] / GHZ, curve[key], color=COLOURS[corner], lw=1, label=corner)
        shade_band(axis)
        axis.set_title(title, fontsize=9)
        axis.set_xlim(0, 300)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(alpha=0.3)
    axes[0].hlines(-7, BAND[0] / GHZ, BAND[1] / GHZ, color="k", lw=1.5)
    axes[0].annotate("-7 dB limit", (BAND[1] / GHZ, -7), xytext=(170, -3), fontsize=7,
                     arrowprops={"arrowstyle": "-", "lw": 0.6})
    axes[0].set_ylim(-35, 2)
    axes[0].set_ylabel("dB")
    axes[1].legend(fontsize=7, loc="lower right")
    figure.suptitle("Input and output match after calibration, lna_core extracted", fontsize=10)
    note(figure, "generated by make datasheet from build/datasheet/sparam_CORNER: extracted lna_core, "
                 "other blocks schematic")
    return save(figure, doc, "s11_s22.png")


def draw_mu(data, doc):
    figure, (whole, near) = plt.subplots(1, 2, figsize=(8, 3.2))
    for corner, curve in data.items():
        f = curve["f"] / GHZ
        low_f, low = sheet.least(curve["f"], curve["mu"], 10e6, 300e9)
        whole.semilogx(f, curve["mu"], color=COLOURS[corner], lw=1, label=corner)
        near.semilogx(f, curve["mu"], color=COLOURS[corner], lw=1,
                      label=f"{corner}, least {low:.4f} at {low_f / GHZ:.1f} GHz")
        near.plot(low_f / GHZ, low, "o", color=COLOURS[corner], ms=4)
    for axis in (whole, near):
        axis.axhline(1, color="k", ls="--", lw=0.8)
        axis.set_xlim(0.01, 300)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(alpha=0.3, which="both")
    whole.set_yscale("log")
    whole.set_ylabel("mu")
    whole.legend(fontsize=7, loc="upper left")
    near.set_ylim(0.99, 1.10)
    near.set_title("near 1", fontsize=9)
    near.legend(fontsize=7, loc="upper left")
    figure.suptitle("Stability factor mu after calibration, lna_core extracted (limit: above 1)", fontsize=10)
    note(figure, "generated by make datasheet from build/datasheet/sparam_CORNER: extracted lna_core, "
                 "other blocks schematic")
    return save(figure, doc, "mu.png")


def draw_noise(run, data, corners, doc):
    figure, axis = plt.subplots(figsize=(6, 3.4))
    for corner in corners:
        where = folder(run, f"noise_{corner}", "noise", corner)
        frequency, figure_db = noise.read_sweep(where / "noise_sweep.txt")
        at_140 = noise.figure_at(frequency, figure_db, 140e9)
        printed = sheet.logged(where / "command.log", ["nf_140_db"])["nf_140_db"]
        sheet.agree(f"{corner}: the noise bench's file and log at 140 GHz", at_140, printed, NF_AGREEMENT_DB)
        from_sparam = data[corner]["log"]["nf_140_db"]
        sheet.agree(f"{corner}: the noise bench and sparam's nf_140_db", at_140, from_sparam, NF_AGREEMENT_DB)
        axis.plot(frequency / GHZ, figure_db, color=COLOURS[corner], lw=1.2,
                  label=f"{corner}, {at_140:.2f} dB at 140 GHz")
        axis.plot(140, from_sparam, "x", color="k", ms=6)
    shade_band(axis)
    axis.plot([], [], "x", color="k", label="sparam bench, nf_140_db")
    axis.hlines(10, 137, 143, color="k", lw=1.5)
    axis.annotate("10 dB limit at 140 GHz", (143, 10), xytext=(147, 10.6), fontsize=7,
                  arrowprops={"arrowstyle": "-", "lw": 0.6})
    axis.set_xlim(110, 170)
    axis.set_ylim(5, 12)
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Noise figure after calibration, lna_core extracted, source at 290 K", fontsize=9)
    note(figure, "generated by make datasheet from build/datasheet/noise_CORNER: extracted lna_core, "
                 "other blocks schematic")
    return save(figure, doc, "noise_figure.png")


def draw_calibration(run, doc):
    where = folder(run, "caltrace_tt", "caltrace", "tt")
    stub = "l.xdut.xanalog.xchain.xm1.xsc1.xl.l1#branch"
    vrep, vref, clock = "v(xdut.xanalog.vrep)", "v(xdut.xanalog.vref)", "v(xdut.cmp_clk)"
    bits = [f"v(code{k})" for k in range(6)]
    data = trace.read(where / "cal_trace.txt", ["v(cal_done)", clock, vrep, vref, stub] + bits)
    printed = sheet.logged(where / "command.log", ["vdd", "cal_clocks", "t_release_us", "code", "decisions"])
    vdd = printed["vdd"]
    codes = trace.codes([data[bit] for bit in bits], vdd)
    if codes[-1] != printed["code"]:
        raise DatasheetError(f"caltrace: the trace ends at code {codes[-1]}, the log says {printed['code']:g}")
    time = data["time"] * 1e6
    release = printed["t_release_us"]
    done = trace.first_rise(data["time"], data["v(cal_done)"], vdd / 2) * 1e6
    difference = (data[vrep] - data[vref]) * 1e3
    edges, decided = trace.before_rises(data["time"], data[clock], difference, vdd / 2, 1e-9)
    if len(edges) != printed["decisions"]:
        raise DatasheetError(f"caltrace: {len(edges)} decisions in the trace, the log says {printed['decisions']:g}")

    figure, (top, middle, bottom) = plt.subplots(3, 1, figsize=(6.4, 6.2), sharex=True)
    top.step(time, codes, where="post", color="tab:blue", lw=1.2, label="code")
    top.set_ylabel("code")
    top.set_ylim(-2, 66)
    top.set_yticks([0, 16, 32, 48, 63])
    level = top.twinx()
    level.plot(time, data["v(cal_done)"], color="tab:orange", lw=1, label="CAL_DONE")
    level.set_ylabel("CAL_DONE (V)")
    level.set_ylim(-0.1, 1.4)
    top.legend(handles=top.get_lines() + level.get_lines(), fontsize=7, loc="lower right")
    top.text(release, 4, " RST_N high", fontsize=7)
    top.text(done, 4, " CAL_DONE", fontsize=7)

    middle.plot(time, difference, color="0.6", lw=0.7, label="VREP - VREF")
    middle.plot(edges * 1e6, decided, "o", color="tab:purple", ms=4, label="at each decision, with its trial code")
    for edge, value in zip(edges, decided):
        trial = codes[np.searchsorted(data["time"], edge) - 1]
        middle.annotate(str(trial), (edge * 1e6, value), xytext=(3, -9 if value < 0 else 4),
                        textcoords="offset points", fontsize=6.5)
    middle.axhline(0, color="k", lw=0.8)
    middle.set_ylim(-25, 25)
    middle.set_ylabel("VREP - VREF (mV)")
    middle.legend(fontsize=7, loc="upper right")

    current = -data[stub] * 1e3
    bottom.plot(time, current, color="tab:green", lw=1, label="stage 1 collector")
    bottom.axhspan(5 * 0.92, 5 * 1.08, color="0.9", zorder=0, label="5 mA within 8%")
    bottom.set_ylim(3.5, 6.5)
    bottom.set_ylabel("mA")
    bottom.set_xlabel("Time (us)")
    bottom.legend(fontsize=7, loc="lower right")
    for axis in (top, middle, bottom):
        axis.axvline(release, color="0.5", lw=0.8, ls=":")
        axis.axvline(done, color="0.5", lw=0.8, ls=":")
        axis.grid(alpha=0.3)
    figure.suptitle(f"Calibration at tt: code {codes[-1]}, CAL_DONE {printed['cal_clocks']:g} clocks after RST_N, "
                    "lna_core extracted", fontsize=9)
    note(figure, "generated by make datasheet from build/datasheet/caltrace_tt: extracted lna_core, "
                 "cal_sar in d_cosim")
    return save(figure, doc, "calibration.png")


def draw_compression(run, doc):
    """Gain against input power at 140 GHz and tt: the Verilog-A model (model bench)
    and the transistors (compression bench), each with its 1 dB compression point."""
    curves = {}
    for name, bench, filename, label, style in (
            ("model_tt", "model", "model_sweep_dbm.txt", "model", {"color": "tab:blue"}),
            ("compression_tt", "compression", "compression_dbm.txt", "transistors, lna_core extracted",
             {"color": "tab:red", "marker": "o", "markersize": 3.5, "linestyle": "none"})):
        where = folder(run, name, bench, "tt")
        input_dbm, output_dbm = sheet.power_sweep(where / filename)
        p1db = sheet.logged(where / "command.log", ["p1db_in_dbm"])["p1db_in_dbm"]
        curves[label] = (input_dbm, output_dbm - input_dbm, p1db, style)

    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for label, (input_dbm, gain_db, p1db, style) in curves.items():
        axis.plot(input_dbm, gain_db, label=f"{label}, P1dB {p1db:.1f} dBm", **style)
        axis.axvline(p1db, color=style["color"], linestyle=":", linewidth=1)
    axis.axvline(-22, color="0.3", linestyle="--", linewidth=1, label="-22 dBm limit")
    axis.set_xlabel("Available input power (dBm)")
    axis.set_ylabel("Gain at 140 GHz (dB)")
    axis.set_title("Input compression at 140 GHz, tt", fontsize=10)
    axis.grid(True, color="0.9")
    axis.legend(fontsize=8, loc="lower left")
    note(figure, "generated by make datasheet from build/datasheet/model_tt (model) "
                 "and build/datasheet/compression_tt (extracted lna_core)")
    return save(figure, doc, "compression.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--run", default="build/datasheet", help="folder of the runs, one folder a run")
    parser.add_argument("--doc", default="doc", help="folder of the PNG files")
    parser.add_argument("--corners", default=",".join(CORNERS), help="corners, with commas between them")
    parser.add_argument("--jobs", type=int, default=2, help="runs at a time")
    parser.add_argument("--draw", action="store_true",
                        help="draw from the runs already in --run, without simulating")
    args = parser.parse_args(argv)
    run, doc = ROOT / args.run, ROOT / args.doc
    corners = tuple(args.corners.split(","))
    if unknown := set(corners) - set(CORNERS):
        parser.error(f"unknown corner {', '.join(sorted(unknown))}")
    run.mkdir(parents=True, exist_ok=True)
    doc.mkdir(parents=True, exist_ok=True)

    problems = [] if args.draw else simulate_all(run, corners, args.jobs)
    try:
        data = sparameters(run, corners)
    except (OSError, ValueError) as error:
        problems.append(f"S-parameters: {error}")
        data = None
    steps = [("calibration", lambda: draw_calibration(run, doc))]
    if data is not None:
        steps = [("S21", lambda: draw_s21(data, doc)), ("S11 and S22", lambda: draw_match(data, doc)),
                 ("mu", lambda: draw_mu(data, doc)),
                 ("noise figure", lambda: draw_noise(run, data, corners, doc))] + steps
    steps.append(("compression", lambda: draw_compression(run, doc)))
    for label, step in steps:
        try:
            step()
        except (OSError, ValueError, KeyError, DatasheetError) as error:
            problems.append(f"{label}: {error}")

    for problem in problems:
        print(f"datasheet: FAILED {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
