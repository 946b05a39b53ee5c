from pathlib import Path

import pytest

from dband import extracted

CASES = Path(__file__).parent / "cases"
NETS = ["b1", "c1", "p1", "q1"]


def test_totals():
    c = extracted.net_capacitance(CASES / "extracted_core.spice", NETS, exclude=[("p1", "q1")])
    assert c["b1"] == pytest.approx(17.2e-15, rel=1e-9)
    assert c["c1"] == pytest.approx(10.7e-15, rel=1e-9)
    assert c["p1"] == pytest.approx(3.3e-15, rel=1e-9)
    assert c["q1"] == pytest.approx(8.2e-15, rel=1e-9)


def test_coupling_counts_on_both_nets():
    c = extracted.net_capacitance(CASES / "extracted_core.spice", ["p1", "q1"])
    assert c["p1"] == pytest.approx(5.2e-15, rel=1e-9)
    assert c["q1"] == pytest.approx(10.1e-15, rel=1e-9)


def test_values():
    assert extracted.value("17.2f") == pytest.approx(17.2e-15)
    assert extracted.value("1.7e-14") == pytest.approx(17e-15)
    assert extracted.value("2p") == pytest.approx(2e-12)


def test_missing_file():
    with pytest.raises(FileNotFoundError):
        extracted.net_capacitance(CASES / "no_such.spice", NETS)


def test_missing_net():
    with pytest.raises(ValueError, match="b4"):
        extracted.net_capacitance(CASES / "extracted_core.spice", ["b1", "b4"])


def test_garbled_value():
    with pytest.raises(ValueError, match="17x"):
        extracted.net_capacitance(CASES / "extracted_garbled.spice", ["b1"])


def test_not_a_netlist():
    with pytest.raises(ValueError, match="subckt"):
        extracted.net_capacitance(CASES / "rf_garbled.txt", ["b1"])
