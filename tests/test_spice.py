import pytest

from dband import bench, spice

CLEAN = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
power_mw = 2.7056001744e+01
code_bit0           =  7.606616e-08
code_bit0           =  1.198978e+00
ic_error_pct        =  5.25864e-01
"""


def test_values_take_the_last_of_each_name():
    found = spice.values(CLEAN)
    assert found["power_mw"] == pytest.approx(27.056001744)
    assert found["code_bit0"] == pytest.approx(1.198978)
    assert found["ic_error_pct"] == pytest.approx(0.525864)


def test_clean_log_passes():
    spice.check(CLEAN, "deck.sp")


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xhlp vdd33 g vb 0",
    "doAnalyses: TRAN:  Timestep too small; time = 8.58e-06, timestep = 1.25e-21",
    " .meas tran t_done when v(cal_done)=0.6 rise=1 failed!",
    "Error: no such vector @q.xrep.xqrep.qnpn13g2[ic]",
])
def test_bad_log_fails(line):
    with pytest.raises(spice.SimulationError):
        spice.check(CLEAN + line + "\n", "deck.sp")


def test_setting_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(spice.SimulationError):
        spice.setting("DIR")


def test_split_cuts_one_network_from_the_core():
    text = bench.split("p1")
    assert ".subckt rf_chain_split" in text and ".subckt tonic_split" in text
    match_line = next(line for line in text.split("\n") if line.startswith("Xm1 "))
    core_line = next(line for line in text.split("\n") if line.startswith("Xcore "))
    assert "left" in match_line.split() and "p1" not in match_line.split()
    assert "right" in core_line.split() and "p1" not in core_line.split()


def test_split_of_an_unknown_node_fails():
    with pytest.raises(spice.SimulationError):
        bench.split("nowhere")


def fake_run(fails):
    """spice.run that fails for each options text in FAILS and otherwise returns the deck."""
    seen = []

    def run(name, deck, hierarchy):
        seen.append(deck)
        if deck in fails:
            raise spice.SimulationError(f"{name}: ngspice: Error")
        return deck
    return run, seen


def test_options_run_again_only_after_a_failure(monkeypatch):
    run, seen = fake_run({"deck "})
    monkeypatch.setattr(spice, "run", run)
    assert bench.run_options("noise", lambda options: f"deck {options}", None, ("", "a", "b")) == "deck a"
    assert seen == ["deck ", "deck a"]
    run, seen = fake_run(set())
    monkeypatch.setattr(spice, "run", run)
    assert bench.run_options("noise", lambda options: f"deck {options}", None, ("", "a", "b")) == "deck "
    assert seen == ["deck "]


def test_options_all_failing_fail(monkeypatch):
    run, seen = fake_run({"deck ", "deck a", "deck b"})
    monkeypatch.setattr(spice, "run", run)
    with pytest.raises(spice.SimulationError):
        bench.run_options("noise", lambda options: f"deck {options}", None, ("", "a", "b"))
    assert seen == ["deck ", "deck a", "deck b"]
