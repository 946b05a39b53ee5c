import numpy as np
import pytest

from dband.mismatch import main, read_log, statistics

GOOD = "tests/cases/mismatch_good/"
LOGS = [GOOD + name + "/run.log" for name in ("tt_sample_1", "tt_sample_2", "tt_sample_10")]


def samples(errors, codes=None):
    codes = codes or [32] * len(errors)
    return {f"s{k}": {"code": code, "ic1": 5e-3 * (1 + error / 100), "ic2": 5e-3, "ic3": 5e-3, "ic4": 5e-3,
                      "ic_error_pct": abs(error)} for k, (error, code) in enumerate(zip(errors, codes))}


def test_known_statistics():
    # worst errors 2, 4 and 3 %: mean 3, deviation 1, mean plus three deviations 6
    found = statistics({name: read_log(open(path).read()) for name, path in zip("abc", LOGS)})
    assert found["error_mean_pct"] == pytest.approx(3.0)
    assert found["error_sigma_pct"] == pytest.approx(1.0)
    assert found["error_mean_3sigma_pct"] == pytest.approx(6.0)
    assert found["error_worst_pct"] == pytest.approx(4.0)
    assert (found["code_min"], found["code_max"], found["codes"]) == (30, 36, [30, 36, 33])
    stage = np.array([2, -1, 0, 1, -4, 0, 1, 0, 3, 3, -3, 0], dtype=float)
    assert found["stage_sigma_pct"] == pytest.approx(stage.std(ddof=1), rel=1e-6)
    assert found["stage_mean_pct"] == pytest.approx(stage.mean(), abs=1e-9)


def test_a_low_stage_counts_as_its_magnitude():
    found = statistics(samples([-6.0, 1.0]))
    assert found["stage_mean_pct"] == pytest.approx(-5.0 / 8)
    assert found["error_worst_pct"] == pytest.approx(6.0)


def test_worst_sample_in_both_orders():
    for errors in ([1.0, 7.5, 2.0], [7.5, 2.0, 1.0], [2.0, 1.0, 7.5]):
        found = statistics(samples(errors))
        assert found["error_worst_pct"] == pytest.approx(7.5)
        assert found["worst_sample"] == f"s{errors.index(7.5)}"


def test_code_spread_in_both_orders():
    for codes in ([28, 40, 33], [40, 33, 28]):
        found = statistics(samples([1.0, 2.0, 3.0], codes))
        assert (found["code_min"], found["code_max"]) == (28, 40)
        assert found["codes"] == codes


def test_samples_print_in_numeric_order(capsys):
    main(list(reversed(LOGS)))
    printed = capsys.readouterr().out
    assert printed.index("tt_sample_2:") < printed.index("tt_sample_10:")
    assert "codes: 30 36 33" in printed


def test_failed_measure_fails():
    with pytest.raises(ValueError):
        main(["tests/cases/mismatch_failed/tt_sample_1/run.log"] + LOGS)


def test_missing_log_fails(tmp_path):
    with pytest.raises(OSError):
        main([str(tmp_path / "tt_sample_1" / "run.log")] + LOGS)


def test_garbled_log_fails():
    with pytest.raises(ValueError):
        read_log(open("tests/cases/loop_garbled.txt").read())


def test_one_sample_is_not_a_run():
    with pytest.raises(ValueError):
        statistics(samples([3.0]))
