import numpy as np
import pytest

from dband import trace

CASES = __import__("pathlib").Path(__file__).parent / "cases"
STUB = "l.xdut.xanalog.xchain.xm1.xsc1.xl.l1#branch"
BITS = [f"v(code{k})" for k in range(6)]
NAMES = ["v(cal_done)", "v(xdut.xanalog.vrep)", "v(xdut.xanalog.vref)", STUB] + BITS


def test_trace_reads_named_columns():
    data = trace.read(CASES / "trace_calibration.txt", NAMES)
    assert data["time"] == pytest.approx([0, 1e-6, 2e-6, 3e-6])
    assert data["v(xdut.xanalog.vrep)"] == pytest.approx([0.90, 0.93, 0.94, 0.95])
    assert data[STUB][-1] == pytest.approx(-5e-3)


def test_codes_least_significant_bit_first():
    # bits 0 and 2 give 5, and bits 3 and 5 give 40; read the wrong way round they swap
    data = trace.read(CASES / "trace_calibration.txt", NAMES)
    codes = trace.codes([data[bit] for bit in BITS], 1.2)
    assert list(codes) == [32, 5, 5, 40]


def test_codes_need_six_bits():
    with pytest.raises(ValueError):
        trace.codes(np.zeros((5, 3)), 1.2)


def test_first_rise_is_interpolated():
    data = trace.read(CASES / "trace_calibration.txt", NAMES)
    # CAL_DONE goes 0.4 V at 2 us and 1.2 V at 3 us, so it crosses 0.6 V at 2.25 us
    assert trace.first_rise(data["time"], data["v(cal_done)"], 0.6) == pytest.approx(2.25e-6)


@pytest.mark.parametrize("level", [[0.0, 0.1, 0.2], [1.2, 0.0, 1.2]])
def test_no_rise_fails(level):
    with pytest.raises(ValueError):
        trace.first_rise([0.0, 1.0, 2.0], level, 0.6)


def test_missing_trace_fails():
    with pytest.raises(FileNotFoundError):
        trace.read(CASES / "trace_no_such_file.txt", NAMES)


@pytest.mark.parametrize("name", ["trace_no_vref.txt", "trace_short_row.txt", "trace_no_header.txt",
                                  "noise_garbled.txt"])
def test_bad_trace_fails(name):
    with pytest.raises(ValueError):
        trace.read(CASES / name, NAMES)


def test_values_before_each_rise():
    # the clock crosses 0.6 V at 2.5 and 6.5; the values 0.5 earlier are 20 and 60
    time = np.arange(11.0)
    clock = np.array([0, 0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 0, 0])
    edges, values = trace.before_rises(time, clock, 10 * time, 0.6, 0.5)
    assert edges == pytest.approx([2.5, 6.5])
    assert values == pytest.approx([20.0, 60.0])


def test_falling_edges_are_not_decisions():
    with pytest.raises(ValueError):
        trace.before_rises(np.arange(5.0), [1.2, 1.2, 0, 0, 0], np.arange(5.0), 0.6, 0.1)


@pytest.mark.parametrize("clock, values", [([0, 0, 0], [1, 2, 3]), ([0, 1.2, 0], [1, 2])])
def test_no_decision_fails(clock, values):
    with pytest.raises(ValueError):
        trace.before_rises([0.0, 1.0, 2.0], clock, values, 0.6, 0.1)
