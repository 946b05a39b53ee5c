import subprocess
import sys
from pathlib import Path

import pytest

from layout.fingers import merge_text

CASE = Path(__file__).parent / "cases" / "fingers_extracted.spice"


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def params(words):
    return dict(word.split("=", 1) for word in words[6:])


def test_parallel_fingers_merge():
    found = devices(merge_text(CASE.read_text()))
    assert sorted(found) == ["X0", "X3", "X4", "XR1"]
    merged = params(found["X0"])
    assert float(merged["w"]) == pytest.approx(20e-6)
    assert merged["ng"] == "3"
    assert float(merged["as"]) == pytest.approx(5e-12)
    assert float(merged["ad"]) == pytest.approx(4e-12)
    assert merged["l"] == "1u"


def test_other_length_and_other_elements_kept():
    text = merge_text(CASE.read_text())
    found = devices(text)
    assert params(found["X3"])["w"] == "5e-06" and params(found["X3"])["ng"] == "1"
    assert found["XR1"] == "XR1 a b gnd rppd w=1u l=9.45u".split()
    assert "Cw0 a gnd 1.5f" in text


def test_finger_order_does_not_matter():
    lines = CASE.read_text().splitlines()
    swapped = lines[:2] + [lines[4], lines[3], lines[2]] + lines[5:]
    first = params(devices(merge_text(CASE.read_text()))["X0"])
    second = devices(merge_text("\n".join(swapped)))
    assert "X0" not in second and "X2" not in second
    merged = params(second["X1"])
    assert float(merged["w"]) == pytest.approx(float(first["w"]))
    assert merged["ng"] == first["ng"]


def test_garbled_parameter_fails():
    with pytest.raises(ValueError):
        merge_text(CASE.read_text().replace("w=5u l=1u pre_layout=0", "w=5u l=1u pre_layout", 1))


def test_unfinished_subcircuit_fails():
    with pytest.raises(ValueError):
        merge_text(CASE.read_text().replace(".ends pair", ""))


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, "layout/fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True)
    assert done.returncode != 0 and "missing" in done.stderr
