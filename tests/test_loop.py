import numpy as np
import pytest

from dband.loop import phase_margin, read, tian

FREQUENCY = np.logspace(2, 10, 801)


def two_pole(dc, first, second, sign=1):
    s = 2j * np.pi * FREQUENCY
    return sign * dc / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def test_two_pole_margin():
    # 60 dB, poles at 10 kHz and 20 MHz: crossover near 9.1 MHz, margin 90 - atan(9.1/20)
    margin, where = phase_margin(FREQUENCY, two_pole(1000, 1e4, 20e6))
    assert where == pytest.approx(9.10e6, rel=0.02)
    assert margin == pytest.approx(90 - np.degrees(np.arctan(where / 20e6)), abs=0.3)


def test_positive_feedback_has_no_margin():
    margin, _ = phase_margin(FREQUENCY, two_pole(1000, 1e4, 20e6, sign=-1))
    assert margin < -90


def test_tian_recovers_a_unilateral_loop():
    # ideal probe between a high-impedance input and a stiff output: v1 = 1/(1+T), i1 = 0, v2 = 0, i2 = 1
    loop = two_pole(1000, 1e4, 20e6)
    got = tian(1 / (1 + loop), np.zeros_like(loop), np.zeros_like(loop), np.ones_like(loop))
    assert np.allclose(got, loop, rtol=1e-9)


def test_least_margin_is_taken_in_both_orders():
    good, bad = 70.0, 20.0
    for first, second in ((good, bad), (bad, good)):
        # a synthetic loop whose phase steps between two crossings
        magnitude = np.where(FREQUENCY < 1e6, 10.0, np.where(FREQUENCY < 1e7, 0.1, np.where(FREQUENCY < 1e8, 10.0, 0.1)))
        phase = np.where(FREQUENCY < 3e6, first - 180, second - 180)
        got, _ = phase_margin(FREQUENCY, magnitude * np.exp(1j * np.radians(phase)))
        assert got == pytest.approx(min(first, second), abs=1e-6)


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY, 10 * np.ones_like(FREQUENCY))


def test_gain_below_one_fails():
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY, two_pole(0.5, 1e4, 20e6))


def test_not_finite_fails():
    loop = two_pole(1000, 1e4, 20e6)
    loop[10] = np.nan
    with pytest.raises(ValueError):
        phase_margin(FREQUENCY, loop)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read(tmp_path / "absent.txt")


def test_wrong_columns_fail():
    with pytest.raises(ValueError):
        read("tests/cases/loop_nine_columns.txt")


def test_garbled_file_fails():
    with pytest.raises(ValueError):
        read("tests/cases/loop_garbled.txt")
