import numpy as np
import pytest

from dband.ripple import read, ripple_pct

FREQUENCY = np.logspace(6, np.log10(200e6), 61)


def test_known_ripple():
    # 25 uA of ripple on 5 mA is 0.5 %, whatever its phase
    current = 25e-6 * np.exp(1j * np.linspace(0, 3, FREQUENCY.size))
    pct, _ = ripple_pct(FREQUENCY, current, 5e-3)
    assert pct == pytest.approx(0.5, rel=1e-9)


def test_sign_of_dc_current_does_not_matter():
    current = np.full(FREQUENCY.size, -30e-6 + 0j)
    assert ripple_pct(FREQUENCY, current, -5e-3)[0] == pytest.approx(0.6)


def test_worst_frequency_in_both_orders():
    rising = np.linspace(1e-6, 40e-6, FREQUENCY.size) + 0j
    for current in (rising, rising[::-1]):
        pct, where = ripple_pct(FREQUENCY, current, 4e-3)
        assert pct == pytest.approx(1.0)
        assert where == FREQUENCY[np.argmax(np.abs(current))]


def test_points_outside_band_are_ignored():
    frequency = np.concatenate([[1e5], FREQUENCY, [1e9]])
    current = np.concatenate([[1e-3], np.full(FREQUENCY.size, 5e-6), [1e-3]]) + 0j
    assert ripple_pct(frequency, current, 5e-3)[0] == pytest.approx(0.1)


def test_short_sweep_fails():
    with pytest.raises(ValueError):
        ripple_pct(FREQUENCY[:30], np.ones(30) * 1e-6, 5e-3)


def test_zero_dc_current_fails():
    with pytest.raises(ValueError):
        ripple_pct(FREQUENCY, np.ones(FREQUENCY.size) * 1e-6, 0.0)


def test_nan_fails():
    current = np.ones(FREQUENCY.size) * 1e-6 + 0j
    current[3] = np.nan
    with pytest.raises(ValueError):
        ripple_pct(FREQUENCY, current, 5e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "none.txt")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        read("tests/cases/loop_garbled.txt")
