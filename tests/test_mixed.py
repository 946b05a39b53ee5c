import numpy as np
import pytest

from dband import mixed, rf

CASES = __import__("pathlib").Path(__file__).parent / "cases"

# the case files hold two uncoupled through lines of loss 0.9, inputs on ports 1 and 2,
# 90 degrees at 140 GHz on each side, or 120 on the side that the name gives
LOSS = 0.9


def line(degrees, frequency=140e9):
    return LOSS * np.exp(-1j * np.radians(degrees) * frequency / 140e9)


# reading

def test_four_port_reads_back_in_port_order():
    network = mixed.read(CASES / "mixed_lines_long_n.txt")
    assert network.s.shape == (3, 4, 4)
    assert network.s[1, 2, 0] == pytest.approx(line(90))
    assert network.s[1, 3, 1] == pytest.approx(line(120))
    assert network.s[1, 1, 3] == pytest.approx(line(120))
    assert network.s[1, 3, 0] == 0


def test_missing_four_port_fails():
    with pytest.raises(FileNotFoundError):
        mixed.read(CASES / "mixed_no_such_file.txt")


@pytest.mark.parametrize("name", ["mixed_short_row.txt", "mixed_garbled.txt", "rf_attenuator_6db.txt"])
def test_bad_four_port_fails(name):
    with pytest.raises(ValueError):
        mixed.read(CASES / name)


def test_port_sources_follow_the_port_order():
    lines = mixed.port_sources().splitlines()
    assert lines[0].split()[:2] == ["V1", "rfinp"]
    assert lines[3].split()[:2] == ["V4", "rfoutn"]
    assert all("portnum" in text and "ac 0" in text for text in lines)


# conversion

def test_identical_lines_have_their_own_gain_and_no_conversion():
    network = mixed.read(CASES / "mixed_lines.txt")
    expected = line(90, network.f)
    assert mixed.parameter(network, "dd21") == pytest.approx(expected)
    assert mixed.parameter(network, "cc21") == pytest.approx(expected)
    assert np.abs(mixed.parameter(network, "cd21")).max() < 1e-9
    assert np.abs(mixed.parameter(network, "dc21")).max() < 1e-9
    assert np.abs(mixed.parameter(network, "dd11")).max() < 1e-9
    assert np.abs(mixed.parameter(network, "dd22")).max() < 1e-9


def test_mode_impedances():
    found = mixed.modes(mixed.read(CASES / "mixed_lines.txt"))
    assert found["dd"].z0[0] == pytest.approx([100, 100])
    assert found["cc"].z0[0] == pytest.approx([25, 25])


def test_longer_line_converts_by_half_the_difference():
    # Sdd21 = (tp + tn) / 2 and Scd21 = (tp - tn) / 2, so 30 degrees of skew leaves
    # 0.9 cos 15 deg of gain and converts 0.9 sin 15 deg
    network = mixed.read(CASES / "mixed_lines_long_n.txt")
    k = mixed.at(network, 140e9)
    assert mixed.parameter(network, "dd21")[k] == pytest.approx((line(90) + line(120)) / 2)
    assert mixed.parameter(network, "cd21")[k] == pytest.approx((line(90) - line(120)) / 2)
    assert mixed.parameter(network, "dc21")[k] == pytest.approx((line(90) - line(120)) / 2)
    assert abs(mixed.parameter(network, "cd21")[k]) == pytest.approx(LOSS * np.sin(np.radians(15)))
    assert mixed.conversion_db(network, 140e9) == pytest.approx(20 * np.log10(1 / np.tan(np.radians(15))))


def test_longer_line_on_either_side_flips_only_the_conversion():
    long_n = mixed.read(CASES / "mixed_lines_long_n.txt")
    long_p = mixed.read(CASES / "mixed_lines_long_p.txt")
    assert mixed.parameter(long_p, "dd21") == pytest.approx(mixed.parameter(long_n, "dd21"))
    assert mixed.parameter(long_p, "cd21") == pytest.approx(-mixed.parameter(long_n, "cd21"))
    assert mixed.conversion_db(long_p, 140e9) == pytest.approx(mixed.conversion_db(long_n, 140e9))


def test_swapped_pair_flips_the_sign():
    network = mixed.read(CASES / "mixed_lines_long_n.txt")
    swapped = network.copy()
    swapped.renumber([0, 1], [1, 0])
    assert mixed.parameter(swapped, "dd21") == pytest.approx(-mixed.parameter(network, "dd21"))
    assert mixed.parameter(swapped, "cd21") == pytest.approx(-mixed.parameter(network, "cd21"))
    assert mixed.parameter(swapped, "dc21") == pytest.approx(mixed.parameter(network, "dc21"))
    assert mixed.parameter(swapped, "cc21") == pytest.approx(mixed.parameter(network, "cc21"))


def test_conversion_leaves_the_network_alone():
    network = mixed.read(CASES / "mixed_lines_long_n.txt")
    before = network.s.copy()
    mixed.modes(network)
    assert np.array_equal(network.s, before)


@pytest.mark.parametrize("name", ["dd31", "xd21", "dd2", "dd00"])
def test_unknown_parameter_fails(name):
    with pytest.raises(ValueError):
        mixed.parameter(mixed.read(CASES / "mixed_lines.txt"), name)


def test_two_port_is_no_pair():
    with pytest.raises(ValueError):
        mixed.modes(rf.read_wrdata(CASES / "rf_attenuator_6db.txt"))


# stability and phase

def test_mu_of_matched_lines():
    # matched and reciprocal, so mu = 1 / |S12 S21| in each mode, where the skew
    # leaves 0.9 cos 15 deg of either mode's gain
    found = mixed.mu(mixed.read(CASES / "mixed_lines.txt"))
    assert found["dd"] == pytest.approx(np.full(3, 1 / LOSS ** 2))
    assert found["cc"] == pytest.approx(np.full(3, 1 / LOSS ** 2))
    found = mixed.mu(mixed.read(CASES / "mixed_lines_long_n.txt"))
    assert found["dd"][1] == pytest.approx(1 / (LOSS * np.cos(np.radians(15))) ** 2)
    assert found["cc"][1] == pytest.approx(1 / (LOSS * np.cos(np.radians(15))) ** 2)


@pytest.mark.parametrize("centre, expected", [(-100, -105.0), (-140, -105.0), (180, 255.0), (250, 255.0)])
def test_phase_is_read_on_the_turn_about_its_centre(centre, expected):
    # 90 and 120 degrees of line give -105 degrees at 140 GHz
    network = mixed.read(CASES / "mixed_lines_long_n.txt")
    assert mixed.phase_deg(network, 140e9, centre) == pytest.approx(expected)


@pytest.mark.parametrize("centre", [-10, -200, 75])
def test_phase_far_from_its_centre_fails(centre):
    network = mixed.read(CASES / "mixed_lines_long_n.txt")
    with pytest.raises(ValueError):
        mixed.phase_deg(network, 140e9, centre)
    with pytest.raises(ValueError):
        mixed.phase_deg(network, 120e9, -105)


# cut pairs

def test_plane_reads_back_in_order():
    frequency, left, right = mixed.read_plane(CASES / "mixed_plane.txt")
    assert frequency[1] == pytest.approx(140e9)
    assert left[0] == pytest.approx(np.array([[0.5, 0.1], [0.1, 0.5]]))
    assert right[2] == pytest.approx(np.array([[0.2j, 0], [0, -0.2j]]))


@pytest.mark.parametrize("name", ["mixed_plane_shifted.txt", "mixed_lines.txt", "mixed_no_such_file.txt"])
def test_bad_plane_fails(name):
    with pytest.raises((ValueError, FileNotFoundError)):
        mixed.read_plane(CASES / name)


F = np.concatenate([np.logspace(7, 10, 200), np.linspace(10.1e9, 300e9, 3000)])


def third_order(gain):
    # oscillates for a gain above 8, as in test_rf
    s = 2j * np.pi * F / (2 * np.pi * 60e9)
    return -gain / (1 + s) ** 3


def pair(differential, common):
    """(n, 2, 2) reflections in (p, n) order with these mode reflections."""
    modes = np.zeros((len(F), 2, 2), complex)
    modes[:, 0, 0], modes[:, 1, 1] = differential, common
    return mixed.TO_MODES.T @ modes @ mixed.TO_MODES


@pytest.mark.parametrize("unstable", ["dd", "cc"])
def test_unstable_mode_is_found_in_either_mode(unstable):
    loops = {"dd": third_order(4.0), "cc": third_order(4.0)}
    loops[unstable] = third_order(10.0)
    found = mixed.interstage(pair(loops["dd"], loops["cc"]), pair(np.ones(len(F)), np.ones(len(F))))
    stable = "cc" if unstable == "dd" else "dd"
    assert found["whole"] == 2
    assert found[unstable][0] == 2
    assert found[stable][0] == 0
    assert 0 < found[stable][1] <= 0.5


def test_stable_pair_has_no_encirclement():
    found = mixed.interstage(pair(third_order(4.0), 0.5 * np.ones(len(F))), pair(np.ones(len(F)), np.ones(len(F))))
    assert found["whole"] == 0
    assert found["cc"] == (0, pytest.approx(0.5))


def test_plane_needs_two_by_two_sides():
    with pytest.raises(ValueError):
        mixed.interstage(np.ones((3, 2)), np.ones((3, 2)))


def test_plane_sweeps_join_at_their_shared_point(tmp_path):
    rows = (CASES / "mixed_plane.txt").read_text().splitlines()
    low, high = tmp_path / "low.txt", tmp_path / "high.txt"
    low.write_text("\n".join(rows[:2]) + "\n")
    high.write_text("\n".join(rows[1:]) + "\n")
    frequency, left, right = mixed.read_plane(low, high)
    assert frequency == pytest.approx([130e9, 140e9, 150e9])
    with pytest.raises(ValueError):
        mixed.read_plane(high, low)


def test_network_sweeps_join_at_their_shared_point():
    network = mixed.read(CASES / "mixed_lines_long_n.txt")
    joined = mixed.join(network[0:2], network[1:3])
    assert joined.f == pytest.approx(network.f)
    assert joined.s == pytest.approx(network.s)
    with pytest.raises(ValueError):
        mixed.join(network[1:3], network[0:2])


# cut pairs of the differential chain

def test_split_cuts_both_sides_of_a_pair():
    from dband import bench

    text = bench.split(("p2p", "p2n"), bench.DIFF)
    lines = {line.split()[0]: line.split() for line in text.split("\n") if line.strip() and not line.startswith("*")}
    assert "left_p" in lines["Xm2p"] and "p2p" not in lines["Xm2p"]
    assert "left_n" in lines["Xm2n"] and "p2n" not in lines["Xm2n"]
    assert "right_p" in lines["Xcore"] and "right_n" in lines["Xcore"]
    header = next(line for line in text.split("\n") if line.startswith(".subckt rf_chain_diff_split"))
    assert header.split()[-4:] == ["left_p", "left_n", "right_p", "right_n"]
    assert ".subckt tonic_split_diff" in text


@pytest.mark.parametrize("plane", [("p2p",), ("p2p", "nowhere"), "p2p"])
def test_split_of_a_half_pair_fails(plane):
    from dband import bench, spice

    with pytest.raises(spice.SimulationError):
        bench.split(plane, bench.DIFF)


def test_margin_is_read_over_the_band_alone():
    close = np.where(F < 1e8, 0.99, 0.5)
    found = mixed.interstage(pair(close, close), pair(np.ones(len(F)), np.ones(len(F))), F, (1e8, 300e9))
    assert found["dd"] == (0, pytest.approx(0.5))
    found = mixed.interstage(pair(close, close), pair(np.ones(len(F)), np.ones(len(F))))
    assert found["dd"] == (0, pytest.approx(0.01))
    with pytest.raises(ValueError):
        mixed.interstage(pair(close, close), pair(np.ones(len(F)), np.ones(len(F))), F, (400e9, 500e9))
