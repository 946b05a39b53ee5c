from pathlib import Path

import numpy as np
import pytest
import skrf

from dband import touchstone

CASES = Path(__file__).parent / "cases"


def test_two_sweeps_joined_and_read_back(tmp_path):
    # the attenuator (S21 0.5) from 120 to 160 GHz and the tilt (S21 5 to 10) from 130
    # to 150 GHz share three frequencies, where the first sweep given wins
    out = tmp_path / "joined.s2p"
    touchstone.write(out, [CASES / "rf_attenuator_6db.txt", CASES / "rf_tilt_low.txt"])
    network = skrf.Network(str(out))
    assert network.f == pytest.approx([120e9, 130e9, 140e9, 150e9, 160e9])
    assert network.s[:, 1, 0] == pytest.approx(np.full(5, 0.5))

    touchstone.write(out, [CASES / "rf_tilt_low.txt", CASES / "rf_attenuator_6db.txt"])
    network = skrf.Network(str(out))
    assert network.f == pytest.approx([120e9, 130e9, 140e9, 150e9, 160e9])
    assert network.s[:, 1, 0] == pytest.approx([0.5, 5.0, 8.0, 10.0, 0.5])


def test_command_writes_the_file(tmp_path):
    out = tmp_path / "core.s2p"
    assert touchstone.main([str(out), str(CASES / "rf_tilt_low.txt")]) == 0
    assert skrf.Network(str(out)).s[1, 1, 0] == pytest.approx(8.0)


@pytest.mark.parametrize("name", ["rf_no_such_file.txt", "rf_garbled.txt", "rf_short_row.txt", "rf_nan_value.txt"])
def test_missing_or_garbled_sweep_fails(tmp_path, name):
    out = tmp_path / "core.s2p"
    assert touchstone.main([str(out), str(CASES / "rf_tilt_low.txt"), str(CASES / name)]) == 1
    assert not out.exists()


def test_wrong_name_or_no_sweep_fails(tmp_path):
    with pytest.raises(ValueError):
        touchstone.write(tmp_path / "core.txt", [CASES / "rf_tilt_low.txt"])
    with pytest.raises(ValueError):
        touchstone.join([])
    assert touchstone.main([str(tmp_path / "core.s2p")]) == 2
