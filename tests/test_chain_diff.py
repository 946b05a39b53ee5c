import numpy as np
import pytest

from dband import chain_diff, mixed

BAND = np.linspace(130e9, 150e9, 5)
LOW = np.logspace(7, 11, 9)
HIGH = np.linspace(100e9, 300e9, 5)


def four_port(frequency, through, cross, reflection=0.0):
    """Ports 1 and 2 in, 3 and 4 out (dband.mixed.PORTS), each input driving its own
    output by THROUGH and the other side's by CROSS, both ways, so that Sdd21 is
    THROUGH - CROSS and Scc21 is THROUGH + CROSS."""
    through = np.broadcast_to(np.asarray(through, complex), frequency.shape)
    cross = np.broadcast_to(np.asarray(cross, complex), frequency.shape)
    s = np.zeros((len(frequency), 4, 4), complex)
    for k in range(4):
        s[:, k, k] = reflection
    for into, out, other in ((0, 2, 3), (1, 3, 2)):
        s[:, out, into] = s[:, into, out] = through
        s[:, other, into] = s[:, into, other] = cross
    return s


def write(path, frequency, s):
    columns = []
    for name in mixed.ORDER:
        i, j = (int(index) - 1 for index in name.split("_")[1:])
        columns += [frequency, s[:, i, j].real, s[:, i, j].imag]
    np.savetxt(path, np.column_stack(columns))
    return path


def run(tmp_path, capsys, band, low, high):
    paths = [write(tmp_path / f"{name}.txt", frequency, s)
             for name, frequency, s in (("band", BAND, band), ("low", LOW, low), ("high", HIGH, high))]
    assert chain_diff.main([str(path) for path in paths]) == 0
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


def test_known_gains(tmp_path, capsys):
    # through 4, cross -1: Sdd21 = 5 (13.98 dB), Scc21 = 3 (9.54 dB); a crossed sign
    # would swap the two, and a factor of 2 moves each by 6 dB
    found = run(tmp_path, capsys, four_port(BAND, 4, -1), four_port(LOW, 0.1, 0.05), four_port(HIGH, 0.1, 0.05))
    assert found["sdd21_min_db"] == pytest.approx(20 * np.log10(5), abs=1e-3)
    assert found["scc21_max_db"] == pytest.approx(20 * np.log10(3), abs=1e-3)


def test_matched_amplifier_has_the_mu_of_its_isolation(tmp_path, capsys):
    # matched and unilateral: mu = 1 / |S12 S21|, here 1 / (0.5 * 0.5) in both modes
    found = run(tmp_path, capsys, four_port(BAND, 0.5, 0), four_port(LOW, 0.5, 0), four_port(HIGH, 0.5, 0))
    assert found["mu_dd_min"] == pytest.approx(4, rel=1e-4)
    assert found["mu_cc_min"] == pytest.approx(4, rel=1e-4)


def test_mu_of_each_mode(tmp_path, capsys):
    # through 0.5 and cross 0.3: Sdd21 = 0.2 (mu 25) and Scc21 = 0.8 (mu 1.5625)
    found = run(tmp_path, capsys, four_port(BAND, 0.5, 0.3), four_port(LOW, 0.5, 0.3), four_port(HIGH, 0.5, 0.3))
    assert found["mu_dd_min"] == pytest.approx(25, rel=1e-4)
    assert found["mu_cc_min"] == pytest.approx(1 / 0.64, rel=1e-4)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_gain_is_taken_in_either_order(tmp_path, capsys, order):
    gains = np.array([8.0, 2.0])[list(order)]
    through = np.where(np.arange(len(BAND)) < 2, gains[0], gains[1])
    found = run(tmp_path, capsys, four_port(BAND, through, 0), four_port(LOW, 0.1, 0), four_port(HIGH, 0.1, 0))
    assert found["sdd21_min_db"] == pytest.approx(20 * np.log10(2), abs=1e-3)


@pytest.mark.parametrize("low_first", [True, False])
def test_worst_mu_and_common_gain_in_either_sweep(tmp_path, capsys, low_first):
    # a matched unilateral side: 0.5 of isolation and gain 0.5 (mu 4), or 0.8 of
    # each (mu 1.5625), which is also the greater Scc21
    weak, strong = four_port(LOW, 0.5, 0), four_port(HIGH, 0.8, 0)
    if not low_first:
        weak, strong = four_port(LOW, 0.8, 0), four_port(HIGH, 0.5, 0)
    found = run(tmp_path, capsys, four_port(BAND, 0.5, 0), weak, strong)
    assert found["mu_dd_min"] == pytest.approx(1 / 0.64, rel=1e-4)
    assert found["mu_cc_min"] == pytest.approx(1 / 0.64, rel=1e-4)
    assert found["scc21_max_db"] == pytest.approx(20 * np.log10(0.8), abs=1e-3)


def test_common_gain_peak_in_the_band_is_seen(tmp_path, capsys):
    found = run(tmp_path, capsys, four_port(BAND, 2, 1), four_port(LOW, 0.1, 0.05), four_port(HIGH, 0.1, 0.05))
    assert found["scc21_max_db"] == pytest.approx(20 * np.log10(3), abs=1e-3)


def test_missing_sweep_fails(tmp_path, capsys):
    band = write(tmp_path / "band.txt", BAND, four_port(BAND, 4, 0))
    low = write(tmp_path / "low.txt", LOW, four_port(LOW, 0.1, 0))
    assert chain_diff.main([str(band), str(low), str(tmp_path / "high.txt")]) == 1
    assert "no S-parameter file" in capsys.readouterr().err


def test_garbled_sweep_fails(tmp_path, capsys):
    band = write(tmp_path / "band.txt", BAND, four_port(BAND, 4, 0))
    low = write(tmp_path / "low.txt", LOW, four_port(LOW, 0.1, 0))
    high = tmp_path / "high.txt"
    high.write_text(write(tmp_path / "whole.txt", HIGH, four_port(HIGH, 0.1, 0)).read_text().replace("e", "x", 3))
    assert chain_diff.main([str(band), str(low), str(high)]) == 1
    assert capsys.readouterr().out == ""


def test_sweeps_out_of_order_fail(tmp_path, capsys):
    band = write(tmp_path / "band.txt", BAND, four_port(BAND, 4, 0))
    low = write(tmp_path / "low.txt", LOW, four_port(LOW, 0.1, 0))
    high = write(tmp_path / "high.txt", HIGH, four_port(HIGH, 0.1, 0))
    assert chain_diff.main([str(band), str(high), str(low)]) == 1
    assert "overlap" in capsys.readouterr().err


def test_band_without_its_points_fails(tmp_path, capsys):
    band = write(tmp_path / "band.txt", LOW, four_port(LOW, 4, 0))
    low = write(tmp_path / "low.txt", LOW, four_port(LOW, 0.1, 0))
    high = write(tmp_path / "high.txt", HIGH, four_port(HIGH, 0.1, 0))
    assert chain_diff.main([str(band), str(low), str(high)]) == 1
    assert "no points" in capsys.readouterr().err
