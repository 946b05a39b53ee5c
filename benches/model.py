#!/usr/bin/env python3
"""model bench: calibration, the calibrated chain's S-parameters and each stage's
large-signal law, then the Verilog-A model fitted to them and simulated."""

import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from dband import bench, model, rf, spice  # noqa: E402

VERILOG_A = spice.ROOT / "model/tonic_dband.va"
NETWORKS = ["circuits/lines.sp", "circuits/networks.sp"]
STAGES = range(1, 5)

# calibrated chain: operating point, S-parameters and each base's swing at 140 GHz
CHAIN = """
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
save all {stubs}
op
let vb_dc = v(xdut.vb)
print vb_dc
{dc}
sp lin 41 130g 150g
wrdata chain_band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 481 60g 300g
wrdata chain_fine.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 10meg 300g
wrdata chain_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
ac lin 1 140g 140g
{ac}
.endc
"""

# Stage law: the fundamental of the next stage's base voltage (RFOUT's into 50 ohm for
# stage 4) against the fundamental of the stage's own base voltage, at 140 GHz and the
# calibrated bias. The base is driven through its own input network as in the chain,
# from a current source at the previous collector (from 50 ohm at RFIN for stage 1), so
# the law holds the base's own nonlinearity under a realistic drive, the collector's
# swing into its load and the next base's loading. The next stage's collector is held at
# its operating point, which leaves its Miller capacitance at the low-swing value. VB
# is held at its calibrated level with the mirror off, and the other stages are off.
LAW_AMPLITUDES = np.geomspace(5e-3, 0.5, 12)
LAW_PERIODS = 12

# power sweep of the model, available power at RFIN
SWEEP_DBM = np.arange(-40.0, 5.5, 1.0)
SWEEP_PERIODS = 24

MODEL_SP = """* tonic_dband model, S-parameters
.model lna tonic_dband {card}
N1 rfin rfout 0 lna
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
pre_osdi {osdi}
sp lin 41 130g 150g
wrdata model_band.txt S_1_1 S_2_1 S_1_2 S_2_2
sp lin 2501 50g 300g
wrdata model_fine.txt S_1_1 S_2_1 S_1_2 S_2_2
sp dec 100 10meg 300g
wrdata model_wide.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
"""

MODEL_TRAN = """* tonic_dband model, 140 GHz power sweep
.model lna tonic_dband {card}
N1 rfin rfout 0 lna
Venvelope envelope 0 pwl({pwl})
Bsource source 0 v = v(envelope)*sin(2*pi*{frequency:g}*time)
Rsource source rfin 50
Rload rfout 0 50
.control
pre_osdi {osdi}
tran {step:.4e} {stop:.12e} 0 {step:.4e}
wrdata model_sweep.txt v(source) v(rfout)
.endc
.end
"""


def chain(code):
    """S-parameters of the calibrated chain, each stage's operating point and each
    base's swing at 140 GHz for a volt of source."""
    stubs = collector_stubs()
    dc = "\n".join(f"let vb{k} = v(xdut.xchain.b{k})\nlet vc{k} = v(xdut.xchain.c{k})\nlet ic{k} = -{stubs[k]}\n"
                   f"print vb{k} vc{k} ic{k}" for k in STAGES)
    ac = "\n".join(f"let base{k} = vm(xdut.xchain.b{k})\nprint base{k}" for k in STAGES)
    stubs = " ".join(stubs.values())
    text = spice.run("chain", bench.static(code) + CHAIN.format(stubs=stubs, dc=dc, ac=ac), bench.HIERARCHY)
    found = spice.values(text)
    point = {"vb": found["vb_dc"]}
    for k in STAGES:
        point[k] = {"vb": found[f"vb{k}"], "vc": found[f"vc{k}"],
                    "ic": found[f"ic{k}"], "swing": found[f"base{k}"]}
        # a stage under a tenth of its 5 mA means a misplaced probe
        if not 0.5e-3 < point[k]["ic"] < 20e-3:
            raise spice.SimulationError(f"stage {k}'s collector stub carries {point[k]['ic']:.4g} A")
    return point


def chain_networks():
    """The matching networks as rf_chain wires them, by the node each starts from (q0
    for the input network, c1 to c4 after each stage): {node: (instance, nodes,
    subcircuit)}."""
    networks = {}
    for line in (spice.ROOT / "circuits/rf_chain.sp").read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower().startswith("x") and words[-1] != "lna_core":
            networks[words[1]] = (words[0], ["0" if node == "gnd" else node for node in words[1:-1]], words[-1])
    missing = [node for node in ["q0", "c1", "c2", "c3", "c4"] if node not in networks]
    if missing:
        raise spice.SimulationError(f"rf_chain has no network from {', '.join(missing)}")
    return networks


def collector_stubs():
    """Each stage's probe of its collector current: the first inductor of the stub
    that the network after the stage hangs on its collector port. At DC the series
    line ends on a DC block, so the stub carries it all."""
    subcircuits = {}
    name = None
    for line in (spice.ROOT / "circuits/networks.sp").read_text().splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            name, subcircuits[words[1]] = words[1], (words[2], [])
        elif name and words and words[0].lower().startswith("x"):
            subcircuits[name][1].append(words)
    probes = {}
    for k in STAGES:
        instance, _, network = chain_networks()[f"c{k}"]
        if network not in subcircuits:
            raise spice.SimulationError(f"networks.sp has no subcircuit {network}")
        port, lines = subcircuits[network]
        stubs = [words[0] for words in lines if words[1] == port and [w for w in words if "=" not in w][-1] == "stub"]
        if len(stubs) != 1:
            raise spice.SimulationError(f"{network} has {len(stubs)} stubs on its port {port}")
        probes[k] = f"l.xdut.xchain.{instance}.{stubs[0]}.xl.l1#branch".lower()
    return probes


def stage_deck(k, point, pwl):
    """Stage K on its calibrated bias, driven through its input network, with its
    output network and the next base as load, each network as rf_chain wires it."""
    networks = chain_networks()
    ports = ["rfin", "rfout", "vb", "0", "0", "0", "vrep", "vref", "vcc", "vdd33", "0", "q0"]
    for j in STAGES:
        ports += [f"b{j}", f"bs{j}", f"c{j}", f"cs{j}", f"p{j}"] + ([f"q{j}"] if j < 4 else [])
    lines = ["Xcore " + " ".join(ports) + " lna_core",
             "Vvcc vcc 0 {vdd}", "Vvdd33 vdd33 0 {vdd33}", f"Vvb vb 0 {point['vb']:.10g}", "Icopy vref 0 20u",
             f"Venvelope envelope 0 pwl({pwl})", "Vscale scale 0 dc 1"]
    tone = f"v(envelope)/v(scale)*sin(2*pi*{model.CENTRE:g}*time)"
    if k == 1:
        lines += [f"Bdrive drive 0 v = {tone}", "Vac drive source dc 0 ac 1", "Rsource source rfin 50"]
        before = "q0"
    else:
        before = f"c{k - 1}"
        lines += [f"Bdrive 0 {before} i = {tone}", f"Iac 0 {before} dc 0 ac 1"]
    _, nodes, name = networks[before]
    lines += ["Xbefore " + " ".join(nodes) + f" {name}"]
    _, nodes, name = networks[f"c{k}"]
    lines += [f"Vsense c{k} collector 0", "Xafter collector " + " ".join(nodes[1:]) + f" {name}"]
    used = set(networks[before][1]) | set(nodes) | {f"b{k}"} | ({"rfin"} if k == 1 else set())
    if k < 4:
        out = f"b{k + 1}"
        if out not in used:
            raise spice.SimulationError(f"the network after stage {k} does not reach {out}")
        lines += [f"Vnext c{k + 1} 0 {point[k + 1]['vc']:.10g}"]
        used.add(f"c{k + 1}")
    else:
        # RFOUT is reached through the core's own DC block
        lines += ["Rload rfout 0 50"]
        out = "rfout"
        used.add(out)
    idle = ["rfin", "rfout", "q0"] + [f"{node}{j}" for j in STAGES for node in ("b", "c", "p")] + ["q1", "q2", "q3"]
    lines += [f"Ridle_{node} {node} 0 1" for node in idle if node not in used]
    return lines, out


def stage_law(k, point):
    where = spice.folder()
    pwl, windows = model.stepped_tone(LAW_AMPLITUDES, model.CENTRE, LAW_PERIODS)
    lines, out = stage_deck(k, point, pwl)
    period = 1 / model.CENTRE
    # the drive is scaled by the small-signal transfer to the base, so that the
    # envelope reads as the base amplitude
    lines += [".control", "op", "let ic = -i(Vsense)", "print ic",
              f"ac lin 1 {model.CENTRE:g} {model.CENTRE:g}", f"let scale = vm(b{k})", "print scale",
              "alter Vscale dc = $&scale",
              f"tran {period / 40:.4e} {windows[-1][1] + 2 * period:.12e} 0 {period / 32:.4e}",
              f"wrdata stage{k}.txt v(b{k}) v({out})", ".endc"]
    text = spice.run(f"stage{k}", "\n".join(lines), NETWORKS)
    # the stage must sit where the calibration left it
    ic = spice.values(text)["ic"]
    if abs(ic / point[k]["ic"] - 1) > 0.02:
        raise spice.SimulationError(f"stage {k} draws {ic * 1e3:.3f} mA against {point[k]['ic'] * 1e3:.3f} mA calibrated")
    data = np.loadtxt(where / f"stage{k}.txt", ndmin=2)
    if data.shape[1] != 4:
        raise ValueError(f"stage{k}.txt: {data.shape[1]} columns, expected 4")
    drive = [abs(model.fundamental(data[:, 0], data[:, 1], model.CENTRE, *w)) for w in windows]
    output = [abs(model.fundamental(data[:, 2], data[:, 3], model.CENTRE, *w)) for w in windows]
    with open(where / f"stage{k}_law.txt", "w") as table:
        table.write("# base amplitude (V), output fundamental (V)\n")
        for a, b in zip(drive, output):
            table.write(f"{a:.6e} {b:.6e}\n")
    return model.fit_law(drive, output)


def bandwidth(network, what):
    """3 dB span about the greatest S21 of a sweep. An edge past the sweep's end is
    taken at the end, so the width printed is then a lower bound, and stderr says so."""
    span = model.bandwidth_3db(network.f, 20 * np.log10(np.abs(network.s[:, 1, 0])))
    for side, end in (("low", network.f[0]), ("high", network.f[-1])):
        if span[f"{side}_open"]:
            print(f"model: the {what}'s S21 stays within 3 dB of its peak to the sweep's end at "
                  f"{end / 1e9:.1f} GHz, so its 3 dB bandwidth is a lower bound", file=sys.stderr)
    return span


def run_model(name, deck):
    """Run a deck of the model alone, without the kit."""
    where = spice.folder()
    (where / f"{name}.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=where, capture_output=True, text=True,
                              timeout=300)
    except subprocess.TimeoutExpired:
        raise spice.SimulationError(f"{name}.sp: ngspice did not finish in 5 minutes") from None
    text = done.stdout + done.stderr
    (where / f"{name}.log").write_text(text)
    spice.check(text, name)
    if done.returncode:
        raise spice.SimulationError(f"{name}.sp: ngspice exit code {done.returncode}")
    return text


def compile_model():
    where = spice.folder()
    osdi = where / "tonic_dband.osdi"
    osdi.unlink(missing_ok=True)
    # generic target: the .osdi must not depend on this host's CPU
    done = subprocess.run(["openvaf", "--target_cpu", "generic", "-o", str(osdi), str(VERILOG_A)],
                          cwd=where, capture_output=True, text=True, timeout=120)
    (where / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not osdi.is_file():
        raise spice.SimulationError(f"openvaf failed on {VERILOG_A.name}: {(done.stdout + done.stderr).strip()[-300:]}")
    return osdi


def main():
    where = spice.folder()
    corner = spice.setting("CORNER")
    code, found = bench.calibrate()
    print(f"code = {code}")
    print(f"cal_clocks = {found['cal_clocks']:g}")

    # transistors
    point = chain(code)
    band = rf.read_wrdata(where / "chain_band.txt")
    fine = rf.read_wrdata(where / "chain_fine.txt")
    wide = rf.read_wrdata(where / "chain_wide.txt")
    frequency, first = np.unique(np.concatenate([band.f, fine.f, wide.f]), return_index=True)
    touchstone = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                              s=np.concatenate([band.s, fine.s, wide.s])[first], z0=50, name=f"tonic_dband_{corner}")
    touchstone.write_touchstone(filename=f"tonic_dband_{corner}", dir=str(where))
    s21_db = rf.s21_at_db(band, model.CENTRE)
    print(f"s21_140_db = {s21_db:.4f}")
    span = bandwidth(fine, "chain")
    print(f"chain_peak_ghz = {span['peak_hz'] / 1e9:.2f}")
    print(f"chain_peak_db = {span['peak_db']:.3f}")
    print(f"chain_bw_low_ghz = {span['low'] / 1e9:.2f}")
    print(f"chain_bw_high_ghz = {span['high'] / 1e9:.2f}")
    print(f"chain_bw_ghz = {span['width'] / 1e9:.3f}")
    print(f"ripple_db = {rf.s21_ripple_db(band, *model.BAND):.3f}")

    laws = []
    for k in STAGES:
        law = stage_law(k, point)
        laws.append(law)
        print(f"stage{k}_a1db_mv = {law['a1db'] * 1e3:.2f}")
        print(f"stage{k}_law_rms_db = {law['rms_db']:.3f}")

    # fits
    port_in = model.fit_port(wide.f, wide.s[:, 0, 0])
    port_out = model.fit_port(wide.f, wide.s[:, 1, 1])
    fit = model.fit_response(wide.f, wide.s[:, 1, 0], port_in, port_out)
    print(f"fit_rms_db = {fit['rms_db']:.3f}")
    card = model.model_card(fit, port_in, port_out, [point[k]["swing"] for k in STAGES], laws)
    (where / "model_parameters.json").write_text(json.dumps(
        {"corner": corner, "code": code, "card": card, "ports": {"in": port_in, "out": port_out},
         "fit": fit, "laws": laws, "operating_point": {str(k): v for k, v in point.items()}}, indent=2) + "\n")
    text = " ".join(f"{name}={value:.8g}" for name, value in card.items())

    # model
    osdi = compile_model()
    run_model("model_sp", MODEL_SP.format(card=text, osdi=osdi))
    model_band = rf.read_wrdata(where / "model_band.txt")
    model_fine = rf.read_wrdata(where / "model_fine.txt")
    rf.read_wrdata(where / "model_wide.txt")
    model_db = rf.s21_at_db(model_band, model.CENTRE)
    print(f"model_s21_140_db = {model_db:.4f}")
    print(f"model_s11_max_db = {rf.s11_max_db(model_band, *model.BAND):.4f}")
    print(f"s21_error_db = {abs(model_db - s21_db):.4f}")

    span = bandwidth(model_fine, "model")
    print(f"model_peak_ghz = {span['peak_hz'] / 1e9:.2f}")
    print(f"model_peak_db = {span['peak_db']:.3f}")
    print(f"bw_low_ghz = {span['low'] / 1e9:.2f}")
    print(f"bw_high_ghz = {span['high'] / 1e9:.2f}")
    print(f"bw_3db_ghz = {span['width'] / 1e9:.3f}")
    print(f"model_ripple_db = {rf.s21_ripple_db(model_band, *model.BAND):.3f}")

    amplitudes = model.source_amplitude(SWEEP_DBM)
    pwl, windows = model.stepped_tone(amplitudes, model.CENTRE, SWEEP_PERIODS)
    period = 1 / model.CENTRE
    run_model("model_tran", MODEL_TRAN.format(card=text, osdi=osdi, pwl=pwl, frequency=model.CENTRE,
                                              step=period / 64, stop=windows[-1][1] + 2 * period))
    input_dbm, output_dbm = model.power_sweep(where / "model_sweep.txt", windows, where / "model_sweep_dbm.txt")
    print(f"model_gain_tran_db = {output_dbm[0] - input_dbm[0]:.4f}")
    print(f"p1db_in_dbm = {model.compression_point(input_dbm, output_dbm):.3f}")


if __name__ == "__main__":
    spice.command(main, "model")
