"""Small-signal figures of the stage's npn13G2 against collector current density:
fT, fmax, maximum available gain, NFmin and beta, from ngspice .sp runs of the bare
device between ideal chokes."""

import argparse
import os
import re
import subprocess
from pathlib import Path

import numpy as np

# drawn emitter of one npn13G2 unit (0.07 x 0.9 um)
UNIT_AREA_UM2 = 0.07 * 0.90

# fT and fmax are read where |h21| and U fall at 20 dB a decade, well below both
F_EXTRAPOLATE = 40e9
F_MAG = 150e9
F_NOISE = 140e9

# ngspice gives NFmin against a 300 K source, and the specification's noise figure
# is taken against 290 K
T_SPICE = 300.0
T0 = 290.0

CORNERS = {
    "tt": dict(hbt="hbt_typ", temp=27, vce=0.954),
    "slow_cold": dict(hbt="hbt_wcs", temp=-20, vce=0.81),
    "fast_hot": dict(hbt="hbt_bcs", temp=85, vce=1.095),
}

# crossed corners outside the locked set (make crossed), with the stage's VCE read
# from the sparam bench's operating point after calibration
CROSSED = {
    "slow_cold_high": dict(hbt="hbt_wcs", temp=-20, vce=1.052),
    "rc_fast_dev_slow_cold": dict(hbt="hbt_wcs", temp=-20, vce=0.978),
    "rc_fast_dev_slow_hot": dict(hbt="hbt_wcs", temp=85, vce=0.975),
    "rc_slow_dev_fast_cold_high": dict(hbt="hbt_bcs", temp=-20, vce=1.05),
    "fast_cold_high": dict(hbt="hbt_bcs", temp=-20, vce=1.10),
    "typ_hot": dict(hbt="hbt_typ", temp=85, vce=0.953),
    "typ_hot_low": dict(hbt="hbt_typ", temp=85, vce=0.832),
    "typ_hot_high": dict(hbt="hbt_typ", temp=85, vce=1.073),
}

# emitter units of each separately drawn device in parallel
DEVICES = {"nx10": (10,), "2x_nx5": (5, 5), "nx8": (8,), "2x_nx4": (4, 4), "nx6": (6,), "2x_nx3": (3, 3),
           "nx4": (4,)}
LINE_Q = 15.0

# collector current per emitter unit, A, for the density sweeps
UNIT_CURRENTS = (0.1e-3, 0.2e-3, 0.3e-3, 0.4e-3, 0.5e-3, 0.6e-3, 0.8e-3,
                 1.0e-3, 1.3e-3, 1.6e-3, 2.0e-3, 2.5e-3, 2.9e-3)

VECTORS = ("S_1_1", "S_2_1", "S_1_2", "S_2_2", "NFmin")

# the device between ideal chokes, with port 1 on the base and port 2 on the collector
CHOKED = """.lib {pdk}/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib {hbt}
.temp {temp}
Vb vbb 0 0.8
Vc vcc 0 {vce}
Lb vbb b 1
Lc vcc c 1
Cb b pb 1
Cc c pc 1
V1 pb 0 dc 0 ac 1 portnum 1 z0 50
V2 pc 0 dc 0 ac 0 portnum 2 z0 50
"""

DECK = """* {name}: npn13G2 {units} between ideal chokes at {corner}
""" + CHOKED + """{devices}
.control
set num_threads=1
dc Vb 0.6 1.05 0.0002
{finds}
{points}
.endc
.end
"""

POINT = """alter Vb dc=$vbe{k}
op
let ic{k} = -i(Vc)
let ib{k} = -i(Vb)
print ic{k} ib{k}
sp lin 27 40g 300g 1
wrdata {name}_{k}.txt {vectors}
"""


# two-port figures on (n, 2, 2) S arrays, 50 ohm

def s_to_y(s, z0=50.0):
    unit = np.eye(2)
    return np.linalg.solve((unit + s).transpose(0, 2, 1), (unit - s).transpose(0, 2, 1)).transpose(0, 2, 1) / z0


def h21(s):
    y = s_to_y(s)
    return y[:, 1, 0] / y[:, 0, 0]


def mason_u(s):
    y = s_to_y(s)
    numerator = np.abs(y[:, 1, 0] - y[:, 0, 1]) ** 2
    denominator = 4 * (y[:, 0, 0].real * y[:, 1, 1].real - y[:, 0, 1].real * y[:, 1, 0].real)
    return numerator / denominator


def rollett_k(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))


def max_gain_db(s):
    """Maximum available gain where K > 1, and maximum stable gain where not, in dB.

    With N = 2 K |S12 S21|, MAG = |S21/S12| (K - sqrt(K^2 - 1)) is written as
    2 |S21|^2 / (N + sqrt(N^2 - 4 |S12 S21|^2)), which holds for S12 = 0 too.
    """
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    n = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    loop = 2 * np.abs(s12 * s21)
    stable = n > loop
    available = 2 * np.abs(s21) ** 2 / (n + np.sqrt(np.where(stable, n * n - loop * loop, 0)))
    with np.errstate(divide="ignore"):
        gain = np.where(stable, available, np.abs(s21) / np.where(stable, 1, np.abs(s12)))
    return 10 * np.log10(gain)


def conjugate_match(s):
    """Source and load reflections of the simultaneous conjugate match, where K > 1."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    reflections = []
    for a, b in ((s11, s22), (s22, s11)):
        big = 1 + np.abs(a) ** 2 - np.abs(b) ** 2 - np.abs(delta) ** 2
        c = a - delta * np.conj(b)
        root = big * big - 4 * np.abs(c) ** 2
        if np.any(root < 0):
            raise ValueError("no simultaneous conjugate match where K < 1")
        reflections.append((big - np.sqrt(root)) / (2 * c))
    return tuple(reflections)


def match_q(reflection, z0=50.0):
    z = z0 * (1 + reflection) / (1 - reflection)
    return np.abs(z.imag / z.real)


def resonated_gain_db(s, line_q):
    """MAG less the loss of resonating the device's own reactance at both ports
    with inductors of LINE_Q, 10 log(1 + Q_port / LINE_Q) each. Transformation to
    the next impedance costs more, so no network of such inductors does better."""
    source, load = conjugate_match(s)
    loss = 10 * np.log10(1 + match_q(source) / line_q) + 10 * np.log10(1 + match_q(load) / line_q)
    return max_gain_db(s) - loss


def at(f, values, frequency):
    index = np.argmin(np.abs(f - frequency))
    if abs(f[index] - frequency) > 1e-6 * frequency:
        raise ValueError(f"no point at {frequency:g} Hz")
    return values[index]


def ft_hz(f, s, frequency=F_EXTRAPOLATE):
    return float(frequency * np.abs(at(f, h21(s), frequency)))


def fmax_hz(f, s, frequency=F_EXTRAPOLATE):
    u = at(f, mason_u(s), frequency)
    if not u > 0:
        raise ValueError(f"U is {u:g} at {frequency:g} Hz, so the device is not active there")
    return float(frequency * np.sqrt(u))


def noise_figure_290_db(nf_db, temperature=T_SPICE):
    """A noise figure taken against a source at TEMPERATURE, restated against 290 K."""
    excess = 10 ** (np.asarray(nf_db, float) / 10) - 1
    return 10 * np.log10(1 + excess * temperature / T0)


def peak(x, y):
    """(x, y) at the greatest y."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if len(x) == 0 or len(x) != len(y) or not np.all(np.isfinite(y)):
        raise ValueError("peak needs equal, non-empty, finite columns")
    index = int(np.argmax(y))
    return float(x[index]), float(y[index])


# files

def read_point(path):
    """Frequencies, S (n, 2, 2) and NFmin in dB from one wrdata file of VECTORS."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no device data at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[1] != 3 * len(VECTORS) or data.shape[0] == 0:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {3 * len(VECTORS)}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    f = data[:, 0]
    if not all(np.allclose(data[:, 3 * k], f, rtol=1e-9, atol=0) for k in range(len(VECTORS))):
        raise ValueError(f"{path}: frequency columns differ")
    s = np.zeros((len(f), 2, 2), complex)
    for k, (i, j) in enumerate(((0, 0), (1, 0), (0, 1), (1, 1))):
        s[:, i, j] = data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2]
    return f, s, data[:, 13]


def figures(f, s, nfmin_db, ic, ib, units):
    found = dict(ic_ma=ic * 1e3, density=ic * 1e3 / (units * UNIT_AREA_UM2), beta=ic / ib,
                 ft_ghz=ft_hz(f, s) / 1e9, fmax_ghz=fmax_hz(f, s) / 1e9,
                 mag_150_db=float(at(f, max_gain_db(s), F_MAG)),
                 nfmin_140_db=float(noise_figure_290_db(at(f, nfmin_db, F_NOISE))))
    point = s[np.argmin(np.abs(f - F_MAG))][None]
    found["k_150"] = float(rollett_k(point)[0])
    if found["k_150"] > 1:
        source, load = conjugate_match(point)
        found.update(q_source=float(match_q(source)[0]), q_load=float(match_q(load)[0]),
                     resonated_150_db=float(resonated_gain_db(point, LINE_Q)[0]))
    return found


# ngspice

def failed(log):
    """True if an ngspice log reports an error or a failure. A failed dynamic gmin
    step is not one, because ngspice then goes on to true gmin stepping, whose own
    failure is reported."""
    log = re.sub(r"(?im)^warning: dynamic gmin stepping failed$", "", log)
    return bool(re.search(r"error|failed", log, re.I))


def run(folder, corner, device, currents, vce=None):
    """Figures of DEVICE at CORNER at each collector current, one dict a current."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    setting = dict({**CORNERS, **CROSSED}[corner])
    if vce is not None:
        setting["vce"] = vce
    parts = DEVICES[device]
    name = f"{device}_{corner}" + ("" if vce is None else f"_{vce:g}v")
    name += "_sweep" if len(currents) > 1 else f"_{currents[0] * 1e3:g}ma"
    folder.mkdir(parents=True, exist_ok=True)
    devices = "\n".join(f"XQ{k} c b 0 0 npn13G2 Nx={nx}" for k, nx in enumerate(parts))
    finds = "\n".join(f"meas dc vbe{k} find v(vbb) when i(Vc)=-{current:.6g}\nset vbe{k} = $&vbe{k}"
                      for k, current in enumerate(currents))
    points = "".join(POINT.format(k=k, name=name, vectors=" ".join(VECTORS)) for k in range(len(currents)))
    deck = folder / f"{name}.sp"
    deck.write_text(DECK.format(name=name, units=" + ".join(f"Nx={nx}" for nx in parts), corner=corner,
                                pdk=pdk, devices=devices, finds=finds, points=points, **setting))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode or failed(log):
        raise RuntimeError(f"{deck}: ngspice failed\n{log[-2000:]}")
    found = {k.lower(): float(v) for k, v in re.findall(r"^(i[cb]\d+) = (\S+)", log, re.M)}
    rows = []
    for k in range(len(currents)):
        f, s, nfmin = read_point(folder / f"{name}_{k}.txt")
        rows.append(figures(f, s, nfmin, found[f"ic{k}"], found[f"ib{k}"], sum(parts)))
    return rows


COLUMNS = (("ic_ma", "IC mA", "{:.2f}"), ("density", "mA/um2", "{:.2f}"), ("beta", "beta", "{:.0f}"),
           ("ft_ghz", "fT GHz", "{:.0f}"), ("fmax_ghz", "fmax GHz", "{:.0f}"),
           ("mag_150_db", "MAG 150 dB", "{:.2f}"), ("nfmin_140_db", "NFmin 140 dB", "{:.2f}"))


def table(title, rows):
    lines = [title, "  ".join(f"{label:>12}" for _, label, _ in COLUMNS)]
    for row in rows:
        lines.append("  ".join(f"{form.format(row[key]):>12}" for key, _, form in COLUMNS))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/device"), help="run folder")
    parser.add_argument("--crossed", action="store_true",
                        help="only the stage device at 5 mA at the crossed corners")
    args = parser.parse_args()
    folder = args.run.resolve()

    if args.crossed:
        print(f"2x_nx5 at 5 mA: VCE, fT, fmax, MAG 150 GHz, NFmin 140 GHz, K 150 GHz, Q of the source and "
              f"load match, MAG less the loss of resonating both with Q {LINE_Q:g}")
        for corner, setting in CROSSED.items():
            row = run(folder, corner, "2x_nx5", [5e-3])[0]
            line = (f"{corner:>22} {setting['vce']:.3f} V  {row['ft_ghz']:4.0f} GHz  {row['fmax_ghz']:4.0f} GHz  "
                    f"{row['mag_150_db']:5.2f} dB  {row['nfmin_140_db']:5.2f} dB  K {row['k_150']:.2f}")
            if "resonated_150_db" in row:
                line += (f"  Q {row['q_source']:.2f} and {row['q_load']:.2f}  {row['resonated_150_db']:5.2f} dB a "
                         f"stage, {4 * row['resonated_150_db']:5.2f} dB for four")
            print(line)
        return

    for corner in CORNERS:
        for device in ("nx10", "2x_nx5"):
            rows = run(folder, corner, device, [10 * i for i in UNIT_CURRENTS])
            print(table(f"{device} at {corner}, VCE {CORNERS[corner]['vce']} V", rows))
            density, ft = peak([r["density"] for r in rows], [r["ft_ghz"] for r in rows])
            _, fmax = peak([r["density"] for r in rows], [r["fmax_ghz"] for r in rows])
            print(f"peak fT {ft:.0f} GHz at {density:.2f} mA/um2, peak fmax {fmax:.0f} GHz\n")
        print(f"at 5 mA and {corner}: device, MAG 150 GHz, Q of the source and load match, "
              f"MAG less the loss of resonating both with Q {LINE_Q:g}")
        for device in ("nx10", "2x_nx5", "nx8", "2x_nx4", "nx6", "2x_nx3"):
            row = run(folder, corner, device, [5e-3])[0]
            if "resonated_150_db" in row:
                print(f"{device:>8} {row['mag_150_db']:6.2f} dB  Q {row['q_source']:.2f} and {row['q_load']:.2f}  "
                      f"{row['resonated_150_db']:6.2f} dB a stage, {4 * row['resonated_150_db']:6.2f} dB for four")
            else:
                print(f"{device:>8} {row['mag_150_db']:6.2f} dB  K < 1, stable gain only")
        print()

    rows = run(folder, "tt", "nx4", [4 * i for i in UNIT_CURRENTS], vce=1.2)
    print(table("nx4 at tt, VCE 1.2 V", rows))
    _, ft = peak([r["density"] for r in rows], [r["ft_ghz"] for r in rows])
    _, fmax = peak([r["density"] for r in rows], [r["fmax_ghz"] for r in rows])
    print(f"peak fT {ft:.0f} GHz, peak fmax {fmax:.0f} GHz")


if __name__ == "__main__":
    main()
