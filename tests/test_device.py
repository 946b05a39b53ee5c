import numpy as np
import pytest

from dband import device

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# a unilateral device with |h21| = 300 GHz / f and U = (500 GHz / f)^2

def test_hybrid_device_figures():
    f, s, nfmin = device.read_point(CASES / "device_hybrid.txt")
    assert device.ft_hz(f, s) == pytest.approx(300e9, rel=1e-3)
    assert device.fmax_hz(f, s) == pytest.approx(500e9, rel=1e-3)
    assert device.max_gain_db(s)[f == 150e9][0] == pytest.approx(20 * np.log10(500 / 150), abs=0.01)
    assert nfmin[0] == pytest.approx(3.0)


def test_extrapolation_frequency_must_be_sampled():
    f, s, _ = device.read_point(CASES / "device_hybrid.txt")
    with pytest.raises(ValueError):
        device.ft_hz(f, s, 45e9)


def test_attenuator_gain_is_its_loss():
    s = np.array([[[0, 0.5], [0.5, 0]]], complex)
    assert device.max_gain_db(s)[0] == pytest.approx(-6.0206, abs=1e-3)


def test_passive_network_has_no_fmax():
    f = np.array([40e9])
    s = np.array([[[0, 0.5], [0.5, 0]]], complex)
    with pytest.raises(ValueError):
        device.fmax_hz(f, s)


def test_noise_reference_moves_to_290_kelvin():
    # 290 K of excess noise reads 2.85 dB against 300 K and 3.01 dB against 290 K
    assert device.noise_figure_290_db(10 * np.log10(1 + 290 / 300)) == pytest.approx(10 * np.log10(2), abs=1e-6)


def test_density_and_beta():
    row = device.figures(*device.read_point(CASES / "device_hybrid.txt"), ic=5e-3, ib=1e-5, units=10)
    assert row["density"] == pytest.approx(5 / (10 * 0.063))
    assert row["beta"] == pytest.approx(500)
    assert row["ic_ma"] == pytest.approx(5)


# picking the peak

@pytest.mark.parametrize("x, y, expected", [([1, 2, 3], [5, 9, 7], (2, 9)), ([3, 2, 1], [7, 9, 5], (2, 9)),
                                            ([1, 2], [4, 3], (1, 4)), ([1, 2], [3, 4], (2, 4))])
def test_peak_either_order(x, y, expected):
    assert device.peak(x, y) == expected


@pytest.mark.parametrize("x, y", [([], []), ([1, 2], [3]), ([1, 2], [3, np.nan])])
def test_peak_refuses_bad_columns(x, y):
    with pytest.raises(ValueError):
        device.peak(x, y)


# files

def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        device.read_point(CASES / "device_no_such_file.txt")


@pytest.mark.parametrize("name", ["device_garbled.txt", "device_short_row.txt", "rf_attenuator_6db.txt"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        device.read_point(CASES / name)


def test_potentially_unstable_device_gives_stable_gain():
    # K < 1, so the figure is |S21/S12|
    s = np.array([[[0.9, 0.3], [3.0, 0.9]]], complex)
    assert device.max_gain_db(s)[0] == pytest.approx(10.0)


def unilateral(z_in, z_out, s21=2.0):
    s11, s22 = (z_in - 50) / (z_in + 50), (z_out - 50) / (z_out + 50)
    return np.array([[[s11, 0], [s21, s22]]], complex)


def test_conjugate_match_of_unilateral_device():
    source, load = device.conjugate_match(unilateral(10 - 20j, 25 - 25j))
    assert device.match_q(source)[0] == pytest.approx(2.0)
    assert device.match_q(load)[0] == pytest.approx(1.0)
    assert 50 * (1 + source[0]) / (1 - source[0]) == pytest.approx(10 + 20j)


@pytest.mark.parametrize("z_in, z_out", [(10 - 20j, 25 - 25j), (25 - 25j, 10 - 20j)])
def test_resonated_gain_takes_both_ports(z_in, z_out):
    s = unilateral(z_in, z_out)
    available = 4 / ((1 - abs(s[0, 0, 0]) ** 2) * (1 - abs(s[0, 1, 1]) ** 2))
    expected = 10 * np.log10(available) - 10 * np.log10(1 + 2 / 15) - 10 * np.log10(1 + 1 / 15)
    assert device.resonated_gain_db(s, 15.0)[0] == pytest.approx(expected)


def test_no_conjugate_match_below_k_of_one():
    with pytest.raises(ValueError):
        device.conjugate_match(np.array([[[0.9, 0.3], [3.0, 0.9]]], complex))


def test_failed_dynamic_gmin_step_is_not_a_failure():
    log = "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\n"
    assert not device.failed(log)
    assert device.failed(log + "Warning: True gmin stepping failed\n")
    assert device.failed("Error: no such vector ic0\n")
