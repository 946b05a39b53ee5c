import numpy as np
import pytest
import skrf

from dband import rf, sheet

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def network(frequencies, s21):
    s = np.zeros((len(frequencies), 2, 2), complex)
    s[:, 1, 0] = s21
    return skrf.Network(frequency=skrf.Frequency.from_f(np.array(frequencies, float), unit="Hz"), s=s, z0=50)


# figures from a log

def test_logged_figures():
    found = sheet.logged(CASES / "sheet_log.txt", ["nf_140_db", "code"])
    assert found == {"nf_140_db": pytest.approx(7.6687), "code": 33}


@pytest.mark.parametrize("name", ["sheet_log_garbled.txt", "sheet_log_twice.txt"])
def test_bad_log_fails(name):
    with pytest.raises(ValueError):
        sheet.logged(CASES / name, ["nf_140_db"])


def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        sheet.logged(CASES / "sheet_no_such_log.txt", ["nf_140_db"])


# curves

def test_curves_of_lossy_two_port():
    # S11 = S22 = 0.1 and S12 = S21 = 0.5: delta is -0.24, so mu = 0.99 / (0.124 + 0.25)
    s = np.array([[[0.1, 0.5], [0.5, 0.1]]] * 2, complex)
    lossy = skrf.Network(frequency=skrf.Frequency.from_f([130e9, 140e9], unit="Hz"), s=s, z0=50)
    curve = sheet.curves(lossy)
    assert curve["mu"] == pytest.approx([0.99 / 0.374] * 2)
    assert curve["s21"] == pytest.approx([-6.0206] * 2, abs=1e-4)
    assert curve["s22"] == pytest.approx([-20.0] * 2)


def test_curves_of_gain_and_match():
    # S21 5, S11 0.4 and S22 0.1 at 130 GHz, never the other sign
    curve = sheet.curves(rf.read_wrdata(CASES / "rf_tilt_low.txt"))
    assert curve["s21"][0] == pytest.approx(13.9794, abs=1e-4)
    assert curve["s11"][0] == pytest.approx(-7.9588, abs=1e-4)
    assert curve["s22"][0] == pytest.approx(-20.0)


def test_zero_magnitude_fails():
    with pytest.raises(ValueError):
        sheet.curves(rf.read_wrdata(CASES / "rf_attenuator_6db.txt"))


def test_joined_keeps_order_and_wide_points():
    wide = network([100e9, 140e9, 200e9], [1, 2, 3])
    band = network([130e9, 140e9, 150e9], [4, 5, 6])
    joined = sheet.joined(wide, band)
    assert joined.f == pytest.approx([100e9, 130e9, 140e9, 150e9, 200e9])
    assert joined.s[:, 1, 0] == pytest.approx([1, 4, 2, 6, 3])


@pytest.mark.parametrize("values, where", [([3.0, 1.0, 2.0, 0.5], 140e9), ([1.0, 3.0, 2.0, 0.5], 130e9)])
def test_least_in_range_either_order(values, where):
    # the 0.5 at 160 GHz is outside the range
    frequency = [130e9, 140e9, 150e9, 160e9]
    assert sheet.least(frequency, values, 130e9, 150e9) == (pytest.approx(where), pytest.approx(1.0))


def test_least_outside_data_fails():
    with pytest.raises(ValueError):
        sheet.least([1e9, 2e9], [1.0, 2.0], 130e9, 150e9)


@pytest.mark.parametrize("first, second", [(7.6687, 7.6690), (7.6690, 7.6687)])
def test_agree_within_tolerance(first, second):
    assert sheet.agree("nf", first, second, 0.001) == pytest.approx(3e-4)


@pytest.mark.parametrize("first, second", [(7.6687, 7.6707), (7.6707, 7.6687), (7.6687, float("nan"))])
def test_disagreement_fails(first, second):
    with pytest.raises(ValueError):
        sheet.agree("nf", first, second, 0.001)


def test_power_sweep_reads_both_columns(tmp_path):
    path = tmp_path / "sweep_dbm.txt"
    path.write_text("# available input power (dBm), output power into 50 ohm (dBm)\n"
                    "-40 -20\n-30 -10.5\n-20 -2\n")
    input_dbm, output_dbm = sheet.power_sweep(path)
    assert list(input_dbm) == [-40, -30, -20]
    assert list(output_dbm - input_dbm) == pytest.approx([20, 19.5, 18])


def test_power_sweep_refuses_a_falling_input(tmp_path):
    path = tmp_path / "sweep_dbm.txt"
    path.write_text("-20 -2\n-30 -10.5\n-40 -20\n")
    with pytest.raises(ValueError):
        sheet.power_sweep(path)


def test_power_sweep_refuses_a_missing_or_garbled_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sheet.power_sweep(tmp_path / "none.txt")
    path = tmp_path / "sweep_dbm.txt"
    path.write_text("-40 -20 7\n-30 -10.5 7\n-20 -2 7\n")
    with pytest.raises(ValueError):
        sheet.power_sweep(path)
    path.write_text("-40 -20\n-30 nan\n-20 -2\n")
    with pytest.raises(ValueError):
        sheet.power_sweep(path)
