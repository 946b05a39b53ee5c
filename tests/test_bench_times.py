import os

import pytest

from tools.bench_times import bench_times


def run(folder, start, end):
    folder.mkdir(parents=True)
    command, log = folder / "run.log.cmd", folder / "run.log"
    command.write_text("ngspice\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (end, end))


def test_wall_time_spans_first_start_to_last_end(tmp_path):
    run(tmp_path / "startup" / "tt", 1000, 1100)
    run(tmp_path / "startup" / "fast_hot", 1050, 1400)
    run(tmp_path / "loop" / "tt", 2000, 2010)
    found = bench_times(tmp_path)
    assert found["startup"] == (2, 400, 350, 450)
    assert found["loop"] == (1, 10, 10, 10)


def test_longest_run_in_either_order(tmp_path):
    run(tmp_path / "a" / "one", 0, 300)
    run(tmp_path / "a" / "two", 10, 20)
    run(tmp_path / "b" / "one", 0, 10)
    run(tmp_path / "b" / "two", 10, 310)
    found = bench_times(tmp_path)
    assert found["a"][2] == 300
    assert found["b"][2] == 300
    assert found["a"][3] == found["b"][3] == 310


def test_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_times(tmp_path / "none")


def test_command_without_log_fails(tmp_path):
    folder = tmp_path / "startup" / "tt"
    folder.mkdir(parents=True)
    (folder / "run.log.cmd").write_text("ngspice\n")
    with pytest.raises(FileNotFoundError):
        bench_times(tmp_path)


def test_empty_run_fails(tmp_path):
    (tmp_path / "startup").mkdir()
    with pytest.raises(ValueError):
        bench_times(tmp_path)
