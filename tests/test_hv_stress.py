import pytest

from dband.hv_stress import combine, largest, main, read_listing, read_nodes, stress

CASES = "tests/cases/"


def case(name):
    with open(CASES + name) as file:
        return file.read()


def test_known_terminal_voltages():
    devices = read_listing(case("hv_listing.txt"))
    assert [name for name, _, _ in devices] == ["xdut.xdac.xmn1", "xdut.xdac.xmp1"]
    found = stress(devices, read_nodes(case("hv_nodes.txt")))
    nmos, pmos = found["xdut.xdac.xmn1"], found["xdut.xdac.xmp1"]
    assert nmos == pytest.approx({"vgs": 1.1, "vgd": 0.7, "vds": 0.4, "vdb": 0.4, "vsb": 0.0})
    # a PMOS reads as magnitudes: source at 3.6 V, drain at 0.25 V
    assert pmos == pytest.approx({"vgs": 2.5, "vgd": 0.85, "vds": 3.35, "vdb": 3.35, "vsb": 0.0})


def test_largest_in_both_orders():
    low = {"a": {"vgs": 1.0, "vgd": 0.5, "vds": 2.0, "vdb": 2.0, "vsb": 0.0}}
    high = {"a": {"vgs": 3.2, "vgd": 0.1, "vds": 1.0, "vdb": 1.0, "vsb": 0.3}}
    other = {"b": {"vgs": 3.0, "vgd": 3.6, "vds": 0.2, "vdb": 0.2, "vsb": 0.0}}
    for runs in ([low, high, other], [other, high, low]):
        worst = largest(combine(runs))
        assert worst["vgs"] == (3.2, "a")
        assert worst["vgd"] == (3.6, "b")
        assert worst["vds"] == (2.0, "a")
        assert worst["vsb"] == (0.3, "a")


def test_missing_node_fails():
    devices = read_listing(case("hv_listing.txt"))
    with pytest.raises(ValueError):
        stress(devices, read_nodes(case("hv_nodes_missing.txt")))


def test_listing_without_hv_device_fails():
    with pytest.raises(ValueError):
        read_listing(case("loop_garbled.txt"))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        main([str(tmp_path / "none.txt"), CASES + "hv_nodes.txt"])


def test_odd_file_count_fails():
    with pytest.raises(SystemExit):
        main([CASES + "hv_listing.txt"])


def test_garbled_node_file_fails():
    with pytest.raises(ValueError):
        read_nodes(case("loop_garbled.txt"))
