from pathlib import Path

import pytest

from tools import figures_table

CASES = Path(__file__).parent / "cases"


def test_figures_read_with_their_sign():
    found = figures_table.collect(CASES / "figures_runs")
    figures, problems, rows = found["sparam"]["fast_hot_low"]
    assert figures == {"code": 33, "cal_clocks": 19, "s21_min_db": 22.5, "mu_min": -0.25}
    assert problems == []
    assert rows == ["s21, met on the schematic: 22.5 dB (at least 16) at fast_hot_low"]
    assert found["sparam"]["slow_cold_high"][0]["s21_min_db"] == 15.25


def test_run_without_figures_is_listed_and_fails():
    found = figures_table.collect(CASES / "figures_runs")
    figures, problems, _ = found["startup"]["fast_hot_low"]
    assert figures == {}
    assert problems == ["ngspice: timestep too small; see run.log"]
    assert figures_table.main([str(CASES / "figures_runs")]) == 1


def test_table_keeps_each_corner_in_its_column():
    text = figures_table.table(figures_table.collect(CASES / "figures_runs"))
    lines = text.splitlines()
    start = lines.index("   * - s21_min_db")
    header = lines.index("   * - Figure")
    corners = [line.split("- ")[1] for line in lines[header + 1:header + 3]]
    values = [line.split("- ")[1] for line in lines[start + 1:start + 3]]
    assert dict(zip(corners, values)) == {"fast_hot_low": "22.5", "slow_cold_high": "15.25"}
    assert "- fast_hot_low: no figures: ngspice: timestep too small; see run.log" in lines


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        figures_table.collect(CASES / "figures_garbled")


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        figures_table.collect(tmp_path / "absent")
    with pytest.raises(ValueError):
        figures_table.collect(tmp_path)
