from pathlib import Path

import pytest

from dband import flow, logic

CASES = Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


# testbench logs

def test_bench_log_that_passes():
    figures, failures = logic.bench_figures(text("logic_bench_pass.log"))
    assert figures == {"failures": 0, "searches": 76, "cal_clocks": 19}
    assert failures == []


def test_bench_log_with_two_failures():
    figures, failures = logic.bench_figures(text("logic_bench_two_failures.log"))
    assert figures["failures"] == 2
    assert figures["cal_clocks"] == 21
    assert failures[1].startswith("FAIL at 279451.0 ns: target 66")


@pytest.mark.parametrize("name", ["logic_bench_stopped.log", "logic_bench_garbled.log",
                                  "logic_bench_miscounted.log", "logic_bench_after_end.log"])
def test_bench_log_that_cannot_be_read_fails(name):
    with pytest.raises(ValueError):
        logic.bench_figures(text(name))


def test_empty_bench_log_fails():
    with pytest.raises(ValueError, match="end marker"):
        logic.bench_figures("")


def test_bench_figure_given_twice_fails():
    with pytest.raises(ValueError, match="twice"):
        logic.bench_figures("failures = 0\nfailures = 0\nsearches = 1\ncal_clocks = 19\ncal_sar_tb: end\n")


def test_reset_log_that_passes():
    figures, unknown = logic.reset_figures(text("logic_reset_pass.log"))
    assert figures == {"reset_unknown_outputs": 0, "reset_samples": 158}
    assert unknown == []


def test_reset_log_with_unknown_outputs():
    figures, unknown = logic.reset_figures(text("logic_reset_unknown.log"))
    assert figures["reset_unknown_outputs"] == 11
    assert len(unknown) == 3


def test_reset_log_without_samples_fails():
    with pytest.raises(ValueError, match="no sample"):
        logic.reset_figures(text("logic_reset_no_samples.log"))


def test_reset_log_is_not_a_bench_log():
    with pytest.raises(ValueError):
        logic.bench_figures(text("logic_reset_pass.log"))


# router and DRC

def test_clean_route():
    assert flow.route_violations(CASES / "flow_route_clean.rpt", CASES / "flow_route_clean.log") == 0


def test_route_with_two_violations():
    assert flow.route_violations(CASES / "flow_route_two.rpt", CASES / "flow_route_two.log") == 2


def test_route_counts_that_disagree_fail():
    with pytest.raises(ValueError, match="counts"):
        flow.route_violations(CASES / "flow_route_two.rpt", CASES / "flow_route_clean.log")


def test_garbled_route_report_fails():
    with pytest.raises(ValueError):
        flow.route_violations(CASES / "flow_route_garbled.rpt", CASES / "flow_route_two.log")


def test_route_log_without_count_fails():
    with pytest.raises(ValueError):
        flow.route_violations(CASES / "flow_route_clean.rpt", CASES / "flow_route_no_count.log")


def test_missing_route_report_fails():
    with pytest.raises(OSError):
        flow.route_violations(CASES / "flow_route_none.rpt", CASES / "flow_route_clean.log")


def test_antenna_count_is_the_last_check():
    assert flow.antenna_violations(CASES / "flow_route_clean.log") == 0
    assert flow.antenna_violations(CASES / "flow_route_two.log") == 1
    with pytest.raises(ValueError):
        flow.antenna_violations(CASES / "flow_route_no_count.log")


def test_klayout_markers_split_density_from_rules():
    assert flow.klayout_markers(CASES / "flow_drc_markers.lyrdb") == (3, 2)
    assert flow.klayout_markers(CASES / "flow_drc_clean.lyrdb") == (0, 0)


@pytest.mark.parametrize("name", ["flow_drc_truncated.lyrdb", "flow_drc_unknown_rule.lyrdb",
                                  "flow_drc_not_run.lyrdb"])
def test_klayout_report_that_cannot_be_read_fails(name):
    with pytest.raises(ValueError):
        flow.klayout_markers(CASES / name)


def test_missing_klayout_report_fails():
    with pytest.raises(OSError):
        flow.klayout_markers(CASES / "flow_drc_none.lyrdb")


# timing

def test_timing_reports():
    assert flow.timing(CASES / "flow_timing_slow.log", "slow") == (77.7479, 0.5872)
    assert flow.timing(CASES / "flow_timing_fast.log", "fast") == (78.9277, 0.0951)


def test_negative_hold_slack_keeps_its_sign():
    assert flow.timing(CASES / "flow_timing_hold_violated.log", "fast") == (78.9277, -0.0123)


def test_report_of_the_other_corner_fails():
    with pytest.raises(ValueError, match="not the report"):
        flow.timing(CASES / "flow_timing_fast.log", "slow")


@pytest.mark.parametrize("name", ["flow_timing_unconstrained.log", "flow_timing_infinite.log",
                                  "flow_timing_no_hold.log", "flow_timing_garbled.log"])
def test_timing_report_that_cannot_be_read_fails(name):
    with pytest.raises(ValueError):
        flow.timing(CASES / name, "slow")


def test_missing_timing_report_fails():
    with pytest.raises(OSError):
        flow.timing(CASES / "flow_timing_none.log", "slow")


def test_worst_slack_is_taken_in_both_orders():
    slow = (77.7479, 0.5872)
    fast = (78.9277, -0.0123)
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        assert flow.worst_slacks(corners) == (77.7479, -0.0123)
    assert flow.worst_slacks({"slow": (1.0, 2.0), "fast": (3.0, 0.5)}) == (1.0, 0.5)
    assert flow.worst_slacks({"fast": (3.0, 0.5), "slow": (1.0, 2.0)}) == (1.0, 0.5)


def test_no_corner_fails():
    with pytest.raises(ValueError):
        flow.worst_slacks({})


def test_design_size():
    assert flow.design_size(CASES / "flow_timing_slow.log") == (198, 2908.0)
    with pytest.raises(ValueError):
        flow.design_size(CASES / "logic_bench_pass.log")
