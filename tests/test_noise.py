import numpy as np
import pytest

from dband import noise

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def test_sweep_reads_known_figures():
    # densities written for 6.0, 7.5 and 9.0 dB against 4 k 290 K 50 ohm
    frequency, figure = noise.read_sweep(CASES / "noise_sweep.txt")
    assert frequency == pytest.approx([130e9, 140e9, 150e9])
    assert figure == pytest.approx([6.0, 7.5, 9.0], abs=1e-6)


def test_source_resistance_is_the_reference():
    # the same densities over 100 ohm read 3 dB less
    _, figure = noise.read_sweep(CASES / "noise_sweep.txt", source_resistance=100.0)
    assert figure == pytest.approx([6.0 - 3.0103, 7.5 - 3.0103, 9.0 - 3.0103], abs=1e-4)


def test_missing_sweep_fails():
    with pytest.raises(FileNotFoundError):
        noise.read_sweep(CASES / "noise_no_such_file.txt")


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_three_columns.txt", "noise_falling.txt",
                                  "rf_attenuator_6db.txt"])
def test_bad_sweep_fails(name):
    with pytest.raises(ValueError):
        noise.read_sweep(CASES / name)


def test_figure_at_a_sampled_frequency():
    frequency, figure = noise.read_sweep(CASES / "noise_sweep.txt")
    assert noise.figure_at(frequency, figure, 140e9) == pytest.approx(7.5, abs=1e-6)
    with pytest.raises(ValueError):
        noise.figure_at(frequency, figure, 145e9)


@pytest.mark.parametrize("values", [[6.0, 7.5, 9.0, 4.0], [9.0, 7.5, 6.0, 4.0]])
def test_span_in_either_order(values):
    # the 4 dB point at 160 GHz is outside the band
    frequency = [130e9, 140e9, 150e9, 160e9]
    assert noise.span(frequency, values, 130e9, 150e9) == pytest.approx((6.0, 9.0))


def test_span_outside_the_sweep_fails():
    with pytest.raises(ValueError):
        noise.span([110e9, 120e9], [7.0, 8.0], 130e9, 150e9)
