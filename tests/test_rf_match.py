import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "design"))
import rf_match  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_port_capacitance():
    c = rf_match.port_capacitance(CASES / "extracted_ports.spice")
    assert c["rfin"] == pytest.approx(1e-15)
    assert c["q0"] == pytest.approx(3e-15)
    assert c["p1"] == pytest.approx(8e-15)
    assert c["q1"] == pytest.approx(24e-15)
    assert c["rfout"] == pytest.approx(2e-15)
    assert c["b1"] == pytest.approx(4.25e-15)
    assert c["c1"] == pytest.approx(6.25e-15)
    assert c["C0"] == pytest.approx(0.5e-15)
    assert c["C1"] == pytest.approx(2e-15)
    assert c["C2"] == pytest.approx(0.0, abs=1e-20)
    assert c["C4"] == pytest.approx(3e-15)


def test_port_capacitance_missing_net():
    with pytest.raises(ValueError, match="no net"):
        rf_match.port_capacitance(CASES / "extracted_core.spice")


def test_wiring_shunt(monkeypatch):
    monkeypatch.setattr(rf_match, "PORT_C", {"b1": 1e-12})
    m = rf_match.wiring(np.array([1e9]), "b1")
    assert m[0, 1, 0] == pytest.approx(2j * np.pi * 1e-3)
    assert m[0, 0, 1] == 0
    monkeypatch.setattr(rf_match, "PORT_C", None)
    assert rf_match.wiring(np.array([1e9]), "b1")[0, 1, 0] == 0


def test_block_coupling(monkeypatch):
    f = np.array([140e9])
    monkeypatch.setattr(rf_match, "PORT_C", {"C1": 1e-12})
    both = rf_match.block(f, 1, 1e-12)[0, 0, 1]
    monkeypatch.setattr(rf_match, "PORT_C", None)
    alone = rf_match.block(f, 1, 1e-12)[0, 0, 1]
    # twice the capacitance, half the reactance
    assert both.imag == pytest.approx(alone.imag / 2, rel=1e-3)
    assert alone.imag < 0


# span floor

def parabola(centre, half_width):
    f = np.linspace(60e9, 300e9, 481)
    return f, 20 - 3 * ((f - centre) / half_width) ** 2


def test_span_ghz():
    width, low, high = rf_match.span_ghz(*parabola(140e9, 15e9))
    assert (width, low, high) == pytest.approx((30.0, 125.0, 155.0), abs=0.01)


def test_bandwidth_shortfall():
    f, gain = parabola(140e9, 15e9)
    assert rf_match.bandwidth_shortfall(f, gain, 40.0) == pytest.approx(10.0, abs=0.01)
    assert rf_match.bandwidth_shortfall(f, gain, 25.0) == 0


def test_bandwidth_shortfall_counts_a_span_without_140_ghz():
    f, gain = parabola(135e9, 3e9)
    assert rf_match.bandwidth_shortfall(f, gain, 5.0) == pytest.approx(2.0, abs=0.01)


def test_bandwidth_shortfall_refuses_garbled_input():
    f, gain = parabola(140e9, 15e9)
    lost = gain.copy()
    lost[150] = np.nan
    with pytest.raises(ValueError):
        rf_match.bandwidth_shortfall(f, lost, 25.0)
    with pytest.raises(ValueError):
        rf_match.bandwidth_shortfall(f[::-1], gain, 25.0)


def test_open_stub_quarter_wave():
    # a quarter wave at 140 GHz is nearly a short there, and at half the frequency an
    # open 45 degree line of 40 ohm, whose admittance is +j/40 S
    y = rf_match.open_stub(np.array([70e9, 140e9]), 40.0, 90.0)
    assert y[0].imag == pytest.approx(1 / 40, rel=0.05)
    assert 0 < y[0].real < 0.1 * y[0].imag
    assert abs(1 / y[1]) < 0.1 * 40


def test_open_stub_round_trip(tmp_path, monkeypatch):
    p = {k: v for k, v in rf_match.read_networks().items() if k not in rf_match.OPEN_STUBS}
    p["oc2"] = (41.5, 78.3)
    path = tmp_path / "networks.sp"
    monkeypatch.setattr(rf_match, "PORT_C", None)
    rf_match.write_networks(p, path)
    assert "Xoc2 cs2 gnd open_end z0=41.5 deg=78.3" in path.read_text()
    back = rf_match.read_networks(path)
    assert back["oc2"] == (41.5, 78.3)
    assert "oc1" not in back
