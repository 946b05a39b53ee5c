from pathlib import Path

import numpy as np
import pytest

from dband import model

CASES = Path(__file__).parent / "cases"


def load(name):
    return np.loadtxt(CASES / name, ndmin=2)


# fundamental of a waveform

def test_fundamental_of_known_tone():
    time, signal = load("model_waveform.txt").T
    period = 1 / 140e9
    amplitude = model.fundamental(time, signal, 140e9, 2 * period, 10 * period)
    # 0.3 cos(wt + 0.5) is 0.3 e^(0.5j) in this convention; DC and 2f must not leak in
    assert abs(amplitude) == pytest.approx(0.3, rel=2e-3)
    assert np.angle(amplitude) == pytest.approx(0.5, abs=5e-3)


def test_fundamental_window_must_hold_whole_periods():
    time, signal = load("model_waveform.txt").T
    period = 1 / 140e9
    with pytest.raises(ValueError):
        model.fundamental(time, signal, 140e9, 2 * period, 9.5 * period)


def test_fundamental_window_must_lie_in_the_run():
    time, signal = load("model_waveform.txt").T
    period = 1 / 140e9
    with pytest.raises(ValueError):
        model.fundamental(time, signal, 140e9, 10 * period, 20 * period)


def test_fundamental_refuses_lost_values():
    time, signal = load("model_waveform.txt").T
    signal[100] = np.nan
    period = 1 / 140e9
    with pytest.raises(ValueError):
        model.fundamental(time, signal, 140e9, 2 * period, 10 * period)
    with pytest.raises(ValueError):
        model.fundamental(time[::-1], signal, 140e9, 2 * period, 10 * period)


def test_stepped_tone_windows_end_each_step():
    pwl, windows = model.stepped_tone([0.1, 0.2], 140e9, 12)
    period = 1 / 140e9
    assert windows[0] == pytest.approx((6 * period, 12 * period))
    assert windows[1] == pytest.approx((18 * period, 24 * period))
    assert pwl.split()[:4] == ["0", "0", f"{2 * period:.9e}", "1.000000000e-01"]
    with pytest.raises(ValueError):
        model.stepped_tone([0.1, -0.2], 140e9, 12)


# stage law

@pytest.mark.parametrize("name, gain, a1db", [("model_law.txt", 3.0, 0.162497), ("model_law_soft.txt", 2.0, 0.204909)])
def test_law_fit_recovers_known_law(name, gain, a1db):
    amplitude, output = load(name).T
    law = model.fit_law(amplitude, output)
    assert law["gain"] == pytest.approx(gain, rel=0.01)
    assert law["a1db"] == pytest.approx(a1db, rel=0.02)
    assert law["rms_db"] < 0.02
    shape = [law[key] for key in ("soft", "p_soft", "vsat", "p")]
    assert law["gain"] * model.law_fundamental(amplitude, *shape) == pytest.approx(output, rel=3e-3)


def test_law_fundamental_of_small_drive_is_linear():
    assert model.law_fundamental(1e-4, 0.4, 1.0, 0.15, 2.0)[0] == pytest.approx(1e-4, rel=1e-6)


def test_law_fundamental_of_hard_clipping():
    # a sharp Rapp law is nearly a clipper at vsat, whose fundamental for a drive A
    # above vsat is A (2 / pi) (asin(vsat / A) + (vsat / A) sqrt(1 - (vsat / A)^2))
    vsat = 0.1
    clipper = 2 * (2 * vsat) / np.pi * (np.arcsin(0.5) + 0.5 * np.sqrt(0.75))
    assert model.law_fundamental(2 * vsat, 1e3, 1.0, vsat, 20.0)[0] == pytest.approx(clipper, rel=0.01)


def test_law_fit_needs_compression():
    amplitude, output = load("model_law_linear.txt").T
    with pytest.raises(ValueError):
        model.fit_law(amplitude, output)


def test_law_fit_refuses_bad_sweeps():
    amplitude, output = load("model_law.txt").T
    with pytest.raises(ValueError):
        model.fit_law(amplitude[::-1], output[::-1])
    lost = output.copy()
    lost[3] = np.nan
    with pytest.raises(ValueError):
        model.fit_law(amplitude, lost)
    with pytest.raises(ValueError):
        model.fit_law(amplitude, output[:-1])


# linear fit

def response():
    data = load("model_response.txt")
    return data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4], data[:, 5] + 1j * data[:, 6]


def test_port_fit_recovers_known_tanks():
    f, s11, _, s22 = response()
    port_in = model.fit_port(f, s11)
    port_out = model.fit_port(f, s22)
    assert (port_in["g"], port_in["f0"], port_in["q"]) == pytest.approx((15e-3, 150e9, 1.2), rel=0.01)
    assert (port_out["g"], port_out["f0"], port_out["q"]) == pytest.approx((25e-3, 170e9, 0.8), rel=0.01)


def test_response_fit_recovers_known_tanks():
    f, s11, s21, s22 = response()
    ports = {"g": 15e-3, "f0": 150e9, "q": 1.2}, {"g": 25e-3, "f0": 170e9, "q": 0.8}
    fit = model.fit_response(f, s21, *ports)
    assert fit["gain"] == pytest.approx(2.0, rel=0.01)
    for (f0, q), known in zip(fit["tanks"], [(100e9, 3.0), (130e9, 5.0), (165e9, 3.5)]):
        assert (f0, q) == pytest.approx(known, rel=0.01)
    assert fit["rms_db"] < 0.01
    assert abs(model.response(fit, *ports, 140e9)) == pytest.approx(abs(np.interp(140e9, f, np.abs(s21))), rel=0.01)


def test_fits_refuse_lost_values():
    data = load("model_response_nan.txt")
    f, s11, s21 = data[:, 0], data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]
    with pytest.raises(ValueError):
        model.fit_response(f, s21, {"g": 15e-3, "f0": 150e9, "q": 1.2}, {"g": 25e-3, "f0": 170e9, "q": 0.8})
    with pytest.raises(ValueError):
        model.fit_port(f[::-1], s11)
    with pytest.raises(ValueError):
        model.fit_port(f, s11, span=(400e9, 500e9))


def test_model_card_swings_each_node_as_its_base():
    f, s11, s21, s22 = response()
    port_in = {"g": 15e-3, "f0": 150e9, "q": 1.2}
    port_out = {"g": 25e-3, "f0": 170e9, "q": 0.8}
    fit = {"gain": 2.0, "tanks": [(100e9, 3.0), (130e9, 5.0), (165e9, 3.5)]}
    bases = [0.3, 0.5, 1.0, 1.8]
    laws = [{"soft": 1.0, "p_soft": 1.0, "vsat": 0.1 * k, "p": k} for k in range(1, 5)]
    card = model.model_card(fit, port_in, port_out, bases, laws)
    # the card's own chain at 140 GHz, as the Verilog-A writes it
    y0 = 1 / 50
    node = abs(y0 / (y0 + model.port_admittance(port_in, 140e9))) * card["a_in"]
    assert node == pytest.approx(0.3)
    for k in range(1, 4):
        node *= card[f"a{k}"] * abs(model.tank(card[f"f{k}"], card[f"q{k}"], 140e9))
        assert node == pytest.approx(bases[k])
    s21_card = 2 * card["gm4"] * node / abs(y0 + model.port_admittance(port_out, 140e9))
    assert s21_card == pytest.approx(abs(model.response(fit, port_in, port_out, 140e9)))
    assert (card["vsat4"], card["p4"]) == (0.4, 4)
    with pytest.raises(ValueError):
        model.model_card(fit, port_in, port_out, [0.3, 0.5, np.nan, 1.8], laws)


# 3 dB span

@pytest.mark.parametrize("name, low, high, peak, holds", [
    ("model_span_centred.txt", 125e9, 155e9, 140e9, True),
    ("model_span_narrow.txt", 131e9, 137e9, 134e9, False),
    ("model_span_low_lobe.txt", 127e9, 139e9, 133e9, False),
    ("model_span_high_lobe.txt", 141e9, 153e9, 147e9, False),
    ("model_span_outer_lobe.txt", 128e9, 152e9, 140e9, True),
])
def test_span_about_in_band_peak(name, low, high, peak, holds):
    f, gain = load(name).T
    span = model.span_3db(f, gain)
    assert span["low"] == pytest.approx(low, abs=1e6)
    assert span["high"] == pytest.approx(high, abs=1e6)
    assert span["peak_hz"] == pytest.approx(peak)
    assert span["peak_db"] == pytest.approx(20.0)
    assert span["holds_centre"] is holds


def test_span_edges_are_interpolated():
    f, gain = load("model_span_centred.txt").T
    span = model.span_3db(f[::2], gain[::2])
    assert (span["low"], span["high"]) == pytest.approx((125e9, 155e9), abs=1e6)


def test_span_open_at_sweep_end_fails():
    f, gain = load("model_span_open.txt").T
    with pytest.raises(ValueError):
        model.span_3db(f, gain)


def test_span_refuses_bad_input():
    f, gain = load("model_span_centred.txt").T
    lost = gain.copy()
    lost[80] = np.nan
    with pytest.raises(ValueError):
        model.span_3db(f, lost)
    with pytest.raises(ValueError):
        model.span_3db(f[::-1], gain)
    with pytest.raises(ValueError):
        model.span_3db(f[f < 120e9], gain[f < 120e9])


# 3 dB bandwidth about the sweep's own peak

def test_bandwidth_about_a_peak_under_the_band():
    f, gain = load("model_peak_below_band.txt").T
    span = model.bandwidth_3db(f, gain)
    assert span["peak_hz"] == pytest.approx(123e9)
    assert span["peak_db"] == pytest.approx(22.0)
    assert (span["low"], span["high"]) == pytest.approx((113e9, 138e9), abs=1e6)
    assert span["width"] == pytest.approx(25e9, abs=2e6)
    assert not span["low_open"] and not span["high_open"]
    # the in-band peak is the band's lower edge, about which the span would read wider
    assert model.span_3db(f, gain)["peak_hz"] == pytest.approx(130e9)


@pytest.mark.parametrize("name, low, high, peak", [
    ("model_span_low_lobe.txt", 127e9, 139e9, 133e9),
    ("model_span_high_lobe.txt", 141e9, 153e9, 147e9),
    ("model_span_outer_lobe.txt", 77e9, 83e9, 80e9),
])
def test_bandwidth_takes_the_higher_lobe(name, low, high, peak):
    f, gain = load(name).T
    span = model.bandwidth_3db(f, gain)
    assert span["peak_hz"] == pytest.approx(peak)
    assert (span["low"], span["high"]) == pytest.approx((low, high), abs=1e6)


def test_bandwidth_edges_are_interpolated():
    f, gain = load("model_peak_below_band.txt").T
    span = model.bandwidth_3db(f[1::2], gain[1::2])
    assert (span["low"], span["high"]) == pytest.approx((113e9, 138e9), abs=1e6)


def test_bandwidth_open_at_sweep_ends_is_a_flagged_lower_bound():
    f, gain = load("model_span_open.txt").T
    span = model.bandwidth_3db(f, gain)
    assert span["low_open"] and span["high_open"]
    assert (span["low"], span["high"]) == pytest.approx((60e9, 250e9))
    f, gain = load("model_peak_below_band.txt").T
    span = model.bandwidth_3db(f[f > 118e9], gain[f > 118e9])
    assert span["low_open"] and not span["high_open"]
    assert span["width"] == pytest.approx(138e9 - 119e9, abs=1e6)


def test_bandwidth_refuses_bad_input():
    f, gain = load("model_peak_below_band.txt").T
    lost = gain.copy()
    lost[50] = np.nan
    with pytest.raises(ValueError):
        model.bandwidth_3db(f, lost)
    with pytest.raises(ValueError):
        model.bandwidth_3db(f[::-1], gain)
    with pytest.raises(ValueError):
        model.bandwidth_3db(f, gain[:-1])
    with pytest.raises(ValueError):
        model.bandwidth_3db(f[:2], gain[:2])


# 1 dB compression

def test_compression_at_known_knee():
    p_in, p_out = load("model_sweep_knee.txt").T
    assert model.compression_point(p_in, p_out) == pytest.approx(-18.0, abs=1e-6)


def test_compression_counts_from_small_signal_not_from_expansion():
    p_in, p_out = load("model_sweep_expanding.txt").T
    assert model.compression_point(p_in, p_out) == pytest.approx(-19.0, abs=1e-6)


def test_compression_needs_a_rising_sweep():
    p_in, p_out = load("model_sweep_knee.txt").T
    with pytest.raises(ValueError):
        model.compression_point(p_in[::-1], p_out[::-1])


def test_compression_not_reached_fails():
    p_in, p_out = load("model_sweep_linear.txt").T
    with pytest.raises(ValueError):
        model.compression_point(p_in, p_out)


def test_compression_refuses_lost_values():
    p_in, p_out = load("model_sweep_knee.txt").T
    p_out[5] = np.nan
    with pytest.raises(ValueError):
        model.compression_point(p_in, p_out)
    with pytest.raises(ValueError):
        model.compression_point(p_in[:2], p_out[:2])


def test_power_conversions():
    # 0.2 V peak behind 50 ohm offers 0.1 mW; 1 V peak across 50 ohm is 10 mW
    assert model.available_dbm(0.2) == pytest.approx(-10.0)
    assert model.delivered_dbm(1.0) == pytest.approx(10.0)


def test_source_amplitude_inverts_available_power():
    assert model.source_amplitude(-10.0) == pytest.approx(0.2)
    assert model.available_dbm(model.source_amplitude([-30.0, 5.0])) == pytest.approx([-30.0, 5.0])


def test_power_sweep_reads_each_window(tmp_path):
    period = 1 / model.CENTRE
    time = np.arange(20 * 64 + 1) * period / 64
    first = time < 10 * period
    source = np.where(first, 0.2, 0.4) * np.sin(2 * np.pi * model.CENTRE * time)
    output = np.where(first, 1.0, 1.5) * np.sin(2 * np.pi * model.CENTRE * time)
    waveform = tmp_path / "sweep.txt"
    np.savetxt(waveform, np.column_stack([time, source, time, output]))
    windows = [(2 * period, 10 * period), (12 * period, 20 * period)]
    input_dbm, output_dbm = model.power_sweep(waveform, windows, tmp_path / "sweep_dbm.txt")
    assert input_dbm == pytest.approx(model.available_dbm([0.2, 0.4]), abs=0.01)
    assert output_dbm == pytest.approx(model.delivered_dbm([1.0, 1.5]), abs=0.01)
    assert np.loadtxt(tmp_path / "sweep_dbm.txt") == pytest.approx(np.column_stack([input_dbm, output_dbm]), abs=1e-4)


def test_power_sweep_refuses_a_missing_or_garbled_waveform(tmp_path):
    with pytest.raises(OSError):
        model.power_sweep(tmp_path / "none.txt", [(0, 1)], tmp_path / "out.txt")
    waveform = tmp_path / "sweep.txt"
    waveform.write_text("0 1 0\n1 2 1\n")
    with pytest.raises(ValueError):
        model.power_sweep(waveform, [(0, 1)], tmp_path / "out.txt")
