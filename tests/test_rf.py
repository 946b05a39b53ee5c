import numpy as np
import pytest

from dband import rf

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# reading wrdata

def test_attenuator_reads_back():
    network = rf.read_wrdata(CASES / "rf_attenuator_6db.txt")
    assert network.s.shape == (5, 2, 2)
    assert network.f[0] == pytest.approx(120e9)
    assert network.s[2, 1, 0] == pytest.approx(0.5)
    assert network.s[2, 0, 0] == pytest.approx(0)


def test_missing_file_fails():
    with pytest.raises(FileNotFoundError):
        rf.read_wrdata(CASES / "rf_no_such_file.txt")


@pytest.mark.parametrize("name", ["rf_short_row.txt", "rf_garbled.txt", "rf_nan_value.txt"])
def test_bad_file_fails(name):
    with pytest.raises(ValueError):
        rf.read_wrdata(CASES / name)


def test_vector_order_is_kept():
    order = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")
    network = rf.read_wrdata(CASES / "rf_tilt_low.txt", order=order)
    assert network.s[0, 0, 1] == pytest.approx(5.0)
    assert network.s[0, 1, 0] == pytest.approx(0.01)


# band figures

def test_attenuator_gain_and_match():
    network = rf.read_wrdata(CASES / "rf_attenuator_6db.txt")
    assert rf.s21_min_db(network, 130e9, 150e9) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        rf.s21_min_db(network, 200e9, 250e9)


@pytest.mark.parametrize("name", ["rf_tilt_low.txt", "rf_tilt_high.txt"])
def test_worst_in_band_either_edge(name):
    network = rf.read_wrdata(CASES / name)
    assert rf.s21_min_db(network, 130e9, 150e9) == pytest.approx(20 * np.log10(5.0))
    assert rf.s11_max_db(network, 130e9, 150e9) == pytest.approx(20 * np.log10(0.4))


@pytest.mark.parametrize("name", ["rf_output_gain_low.txt", "rf_output_gain_high.txt"])
def test_reflection_gain_either_end(name):
    # S22 of 1.1 at one end of the sweep is 0.83 dB of reflection gain; S11 peaks at 0.9
    network = rf.read_wrdata(CASES / name)
    assert rf.reflection_max_db(network, 2, 10e6, 300e9) == pytest.approx(0.8279, abs=1e-3)
    assert rf.reflection_max_db(network, 1, 10e6, 300e9) == pytest.approx(20 * np.log10(0.9))
    with pytest.raises(ValueError):
        rf.reflection_max_db(network, 3, 10e6, 300e9)


@pytest.mark.parametrize("name", ["rf_tilt_low.txt", "rf_tilt_high.txt"])
def test_ripple_either_tilt(name):
    # S21 of 5, 8 and 10 at 130, 140 and 150 GHz, in either order
    network = rf.read_wrdata(CASES / name)
    assert rf.s21_ripple_db(network, 130e9, 150e9) == pytest.approx(20 * np.log10(2.0))


def test_ripple_of_part_of_the_band():
    network = rf.read_wrdata(CASES / "rf_tilt_low.txt")
    assert rf.s21_ripple_db(network, 140e9, 150e9) == pytest.approx(20 * np.log10(10 / 8))
    assert rf.s21_ripple_db(rf.read_wrdata(CASES / "rf_attenuator_6db.txt"), 130e9, 150e9) == pytest.approx(0)


def test_ripple_needs_two_points():
    network = rf.read_wrdata(CASES / "rf_tilt_low.txt")
    with pytest.raises(ValueError):
        rf.s21_ripple_db(network, 135e9, 145e9)
    with pytest.raises(ValueError):
        rf.s21_ripple_db(network, 200e9, 250e9)


def test_band_edges_are_inclusive():
    network = rf.read_wrdata(CASES / "rf_tilt_low.txt")
    assert rf.s21_min_db(network, 140e9, 150e9) == pytest.approx(20 * np.log10(8.0))


# stability factor

def test_mu_of_attenuator():
    # S11 = S22 = 0 and S12 S21 = 0.25 give mu = 1 / 0.25
    network = rf.read_wrdata(CASES / "rf_attenuator_6db.txt")
    assert rf.mu_min(network, 130e9, 150e9) == pytest.approx(4.0)


def test_mu_unilateral_is_one_over_s22():
    s = np.array([[[0.3, 0.0], [2.0, 0.8]]], complex)
    assert rf.mu(s)[0] == pytest.approx(1 / 0.8)


def test_mu_below_one_for_active_output():
    # |S22| > 1 with no feedback is an unstable output
    s = np.array([[[0.3, 0.0], [2.0, 1.25]]], complex)
    assert rf.mu(s)[0] == pytest.approx(0.8)


@pytest.mark.parametrize("order", [(0.5, 0.2), (0.2, 0.5)])
def test_mu_min_picks_worst(order):
    s = np.zeros((2, 2, 2), complex)
    for i, s12s21 in enumerate(order):
        s[i] = [[0, s12s21], [1, 0]]
    assert rf.mu(s).min() == pytest.approx(2.0)


# noise figure

def test_noise_figure_of_noiseless_amplifier_is_zero():
    density = np.sqrt(4 * rf.BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(density, 50) == pytest.approx(0.0, abs=1e-9)


def test_noise_figure_doubles_in_power():
    density = np.sqrt(2 * 4 * rf.BOLTZMANN * 290 * 50)
    assert rf.noise_figure_db(density, 50) == pytest.approx(3.0103, abs=1e-4)


@pytest.mark.parametrize("density, rs", [(0.0, 50), (-1e-9, 50), (np.nan, 50), (1e-9, 0)])
def test_noise_figure_rejects_bad_input(density, rs):
    with pytest.raises(ValueError):
        rf.noise_figure_db(density, rs)


# interstage Nyquist test

F = np.concatenate([np.logspace(7, 10, 200), np.linspace(10.1e9, 300e9, 3000)])


def third_order(gain):
    # the classic loop -K / (1 + s / w)^3 crosses the positive real axis with
    # magnitude K / 8, so it oscillates for K above 8
    s = 2j * np.pi * F / (2 * np.pi * 60e9)
    return -gain / (1 + s) ** 3


def test_stable_third_order_loop():
    encirclements, distance = rf.interstage(third_order(4.0), np.ones(len(F)))
    assert encirclements == 0
    assert 0 < distance <= 0.5


def test_unstable_third_order_loop():
    encirclements, distance = rf.interstage(third_order(10.0), np.ones(len(F)))
    assert encirclements == 2


def test_product_of_both_sides():
    # the same unstable loop split between the two sides
    loop = third_order(10.0)
    encirclements, _ = rf.interstage(np.sqrt(10.0) * np.ones(len(F)), loop / np.sqrt(10.0))
    assert encirclements == 2


def test_passive_sides_never_encircle():
    left = 0.9 * np.exp(-2j * np.pi * F * 20e-12)
    right = 0.9 * np.exp(-2j * np.pi * F * 7e-12)
    encirclements, distance = rf.interstage(left, right)
    assert encirclements == 0
    assert distance == pytest.approx(1 - 0.81, abs=1e-3)


def test_coarse_loop_fails():
    # a loop of gain 3 turns about 1 by more than a quarter turn a step
    loop = 3 * np.exp(-2j * np.pi * np.linspace(1e9, 300e9, 20) * 40e-12)
    with pytest.raises(ValueError):
        rf.loop_encirclements(loop)


@pytest.mark.parametrize("first, second", [((0, 0.4), (0, 0.2)), ((0, 0.2), (0, 0.4))])
def test_worst_plane_either_order(first, second):
    results = {"b1": first, "c1": second}
    expected = "b1" if first[1] < second[1] else "c1"
    assert rf.worst_plane(results) == expected


def test_worst_plane_puts_encirclement_first():
    assert rf.worst_plane({"b1": (0, 0.1), "c1": (2, 0.6)}) == "c1"
    assert rf.worst_plane({"c1": (2, 0.6), "b1": (0, 0.1)}) == "c1"


# cut planes

def test_reflections_read_back_in_order():
    left, right = rf.read_reflections(CASES / "rf_reflections.txt")
    assert left[0] == pytest.approx(0.5)
    assert right[0] == pytest.approx(-0.2 + 0.1j)
    assert right[2] == pytest.approx(0.1 + 0.9j)


def test_reflections_with_mismatched_frequencies_fail():
    with pytest.raises(ValueError):
        rf.read_reflections(CASES / "rf_reflections_shifted.txt")


def test_reflections_with_wrong_columns_fail():
    with pytest.raises(ValueError):
        rf.read_reflections(CASES / "rf_attenuator_6db.txt")


def test_reflections_missing_file_fails():
    with pytest.raises(OSError):
        rf.read_reflections(CASES / "rf_no_such_file.txt")


# gain shape

def test_peak_and_gain_below_band():
    network = rf.read_wrdata(CASES / "rf_peak_in_band.txt")
    assert rf.s21_peak(network, 10e6, 300e9) == pytest.approx((140e9, 20 * np.log10(8.0)))
    assert rf.s21_at_db(network, 100e9) == pytest.approx(20 * np.log10(4.0))


@pytest.mark.parametrize("name, frequency", [("rf_tilt_low.txt", 150e9), ("rf_tilt_high.txt", 130e9)])
def test_peak_either_edge(name, frequency):
    network = rf.read_wrdata(CASES / name)
    assert rf.s21_peak(network, 130e9, 150e9) == pytest.approx((frequency, 20 * np.log10(10.0)))


def test_gain_at_an_unsampled_frequency_fails():
    network = rf.read_wrdata(CASES / "rf_peak_in_band.txt")
    with pytest.raises(ValueError):
        rf.s21_at_db(network, 120e9)


def test_read_table_skips_comments_only_when_asked(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("# x y\n1 10\n2 -20\n\n3 30\n")
    data = rf.read_table(path, 2, comment="#")
    assert data.tolist() == [[1, 10], [2, -20], [3, 30]]
    with pytest.raises(ValueError):
        rf.read_table(path, 2)


def test_read_table_refuses_a_falling_first_column_or_a_missing_file(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("2 10\n1 20\n")
    with pytest.raises(ValueError):
        rf.read_table(path, 2)
    with pytest.raises(FileNotFoundError):
        rf.read_table(tmp_path / "none.txt", 2)
