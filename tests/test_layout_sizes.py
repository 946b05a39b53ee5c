import pytest

from layout.sizes import BIAS_FILES, bias_sizes, number, read, sizes, tcl, write

STAGE = """\
.subckt lna_stage b c bs cs vb vcc gnd
+ sb=10u rbw=4u rbl=1u sc=10u rcw=4u rcl=1u
XQa c b gnd gnd npn13G2 Nx={nx_a}
XQb c b gnd gnd npn13G2 Nx=5
XRb vb bs gnd rppd w=0.5u l=10u b=8
XCsb bs gnd cap_cmim w={{sb}} l={{sb}}
XRdb bs nrb gnd rppd w={{rbw}} l={{rbl}}
XCdb1 nrb gnd cap_cmim w=68.3u l={cdb_l}
XCdb2 nrb gnd cap_cmim w=68.3u l=68.3u
XRc vcc cs gnd rppd w=20u l=3.5u
XCdc nrc gnd cap_cmim w=51.6u l=51.6u
.ends lna_stage
"""

CORE = """\
.subckt lna_core rfin rfout vb vbs x isrc vrep vref vcc vdd33 gnd
* stage 2 is continued on a second line
XS1 b1 c1 bs1 cs1 vb vcc gnd lna_stage sb=51.55u rbw=4u rbl=0.78u sc=36.32u rcw=5u rcl=0.73u
XS2 b2 c2 bs2 cs2 vb vcc gnd lna_stage sb=10.01u rbw=8.5u
+ rbl=0.71u sc=17.46u rcw=6.5u rcl=0.76u
XS3 b3 c3 bs3 cs3 vb vcc gnd lna_stage sb=44.87u rbw=5u rbl=0.78u sc=28.1u rcw=3u rcl=0.84u
XS4 b4 c4 bs4 cs4 vb vcc gnd lna_stage sb=11.96u rbw=11u rbl=0.69u sc=44.73u rcw=2u rcl=0.9u
XC0 rfin q0 cap_cmim w=6.08u l=6.08u
XC1 p1 q1 cap_cmim w=25.52u l=25.52u
XC2 p2 q2 cap_cmim w=24.09u l=24.09u
XC3 p3 q3 cap_cmim w=25.31u l=25.31u
XC4 p4 rfout cap_cmim w=25.28u l=25.28u
XRin rfin gnd gnd rppd w=1u l=7.47u
XRout rfout gnd gnd rppd w=1u l=7.47u
.ends lna_core
"""


def replica(rb_length="10u"):
    lines = [".subckt replica vb vrep vref vcc gnd", "XQrep crep brep gnd gnd npn13G2 Nx=1"]
    lines += [f"XRb{k} a{k} b{k} gnd rppd w=0.5u l={rb_length} b=8" for k in range(1, 11)]
    lines += [f"XR{kind}{k} a b gnd rppd w=1u l=9.45u" for kind in "csr" for k in range(1, 6)]
    lines += ["XRs6 rs5 vrep gnd rppd w=4u l=0.7u", "XRr6 rr5 vref gnd rppd w=4u l=0.7u",
              "XCrep vrep vcc cap_cmim w=25.8u l=25.8u", "XCref vref vcc cap_cmim w=25.8u l=25.8u",
              "XCdum vrep gnd cap_cmim w=3.6u l=3.6u", ".ends replica"]
    return "\n".join(lines) + "\n"


def mirror():
    lines = [".subckt mirror x vb vbs isrc vdd33 gnd", "XQref cref bref gnd gnd npn13G2 Nx=1"]
    lines += [f"XRb{k} a{k} b{k} gnd rppd w=0.5u l=10u b=8" for k in range(1, 11)]
    lines += ["XMcas x isrc cref gnd sg13_hv_nmos w=50u l=0.5u ng=10 as=12.6p ad=10.2p ps=62.4u pd=52u",
              "XMcb isrc isrc rcb gnd sg13_hv_nmos w=2u l=0.5u ng=1",
              "XRcb rcb gnd gnd rppd w=0.5u l=10u b=8",
              "XMhlp vdd33 x vb gnd sg13_hv_nmos w=20u l=0.5u ng=4"]
    lines += [f"XCx{k} x gnd cap_cmim w=60u l=60u" for k in range(1, 5)]
    return "\n".join(lines + [".ends mirror"]) + "\n"


@pytest.fixture
def circuits(tmp_path):
    def make(nx_a=5, cdb_l="68.3u", rb_length="10u"):
        (tmp_path / "lna_stage.sp").write_text(STAGE.format(nx_a=nx_a, cdb_l=cdb_l))
        (tmp_path / "lna_core.sp").write_text(CORE)
        (tmp_path / "replica.sp").write_text(replica(rb_length))
        (tmp_path / "mirror.sp").write_text(mirror())
        return tmp_path
    return make


def test_numbers_with_suffixes():
    assert number("0.5u") == pytest.approx(5e-7)
    assert number("49.4k") == pytest.approx(49400)
    assert number("2meg") == pytest.approx(2e6)
    assert number("8") == 8


def test_garbled_number_fails():
    with pytest.raises(ValueError):
        number("0.5.u")


def test_known_sizes(circuits):
    found = sizes(read(circuits()))
    assert found["npn_stage"] == 5 and found["npn_unit"] == 1
    assert found["rb_unit"] == {"w": 0.5, "l": 10, "b": 8}
    assert found["c_base_damp"] == 68.3
    assert found["dc_block"] == [6.08, 25.52, 24.09, 25.31, 25.28]
    # 50 um over ten fingers is 5 um a finger
    assert found["mos_cascode"] == {"w": 5, "l": 0.5, "nf": 10}
    assert found["mos_helper"] == {"w": 5, "l": 0.5, "nf": 4}
    assert found["stage(2)"] == {"sb": 10.01, "rbw": 8.5, "rbl": 0.71, "sc": 17.46, "rcw": 6.5, "rcl": 0.76}
    assert found["stage(4)"]["rcl"] == 0.9


def test_tcl_output(circuits, tmp_path):
    found = sizes(read(circuits()))
    assert tcl(found["rb_unit"]) == "{w 0.5 l 10 b 8}"
    assert tcl(found["dc_block"]) == "{6.08 25.52 24.09 25.31 25.28}"
    out = tmp_path / "sizes.tcl"
    write(found, out)
    assert "set stage(1) {sb 51.55 rbw 4 rbl 0.78 sc 36.32 rcw 5 rcl 0.73}\n" in out.read_text()


def test_unequal_stage_halves_fail(circuits):
    with pytest.raises(ValueError):
        sizes(read(circuits(nx_a=4)))


def test_rectangular_mim_fails(circuits):
    with pytest.raises(ValueError):
        sizes(read(circuits(cdb_l="60u")))


def test_replica_rb_unlike_the_stages_fails(circuits):
    with pytest.raises(ValueError):
        sizes(read(circuits(rb_length="9u")))


def test_missing_file_fails(circuits):
    folder = circuits()
    (folder / "mirror.sp").unlink()
    with pytest.raises(FileNotFoundError):
        read(folder)


def test_missing_instance_fails(circuits):
    folder = circuits()
    text = (folder / "lna_core.sp").read_text().replace("XC3 p3 q3 cap_cmim w=25.31u l=25.31u\n", "")
    (folder / "lna_core.sp").write_text(text)
    with pytest.raises(KeyError):
        sizes(read(folder))


def bias_dac(bit3_fingers=8, xmn2_length="5u"):
    lines = [".subckt bias_dac iref idac vdd33 vcc gnd"]
    for k in range(1, 5):
        length = xmn2_length if k == 2 else "5u"
        lines.append(f"XMN{k} m{k} n_gate gnd gnd sg13_hv_nmos w=20u l={length} ng=2 ; copy")
    lines.append("XRN iref n_gate gnd rppd w=0.5u l=18u b=1")
    for k in range(6):
        fingers = bit3_fingers if k == 3 else 2 ** k
        lines.append(f"XMPB{k} m{k} p_gate vdd33 vdd33 sg13_hv_pmos w={5 * fingers}u l=1u ng={fingers}")
        lines.append(f"XMPCB{k} b{k} p_casc m{k} vdd33 sg13_hv_pmos w={15 * fingers}u l=0.5u ng={fingers}")
    lines += ["XMPF f p_gate vdd33 vdd33 sg13_hv_pmos w=840u l=1u ng=168",
              "XRzero idac x_zero gnd rppd w=1u l=3.6u b=0",
              "XCzero1 x_zero gnd cap_cmim w=60u l=60u", ".ends bias_dac"]
    return "\n".join(lines) + "\n"


COMPARATOR = """\
.subckt comparator clk inp inn out outb vcc gnd
XM1 int_p inp tail gnd sg13_lv_nmos w=80u l=0.5u ng=16
XM2 int_n inn tail gnd sg13_lv_nmos w=80u
+ l=0.5u ng={xm2_fingers}
.ends comparator
"""

SHIFTER = """\
.subckt level_shifter in out outb vcc vdd33 gnd
xinvn inb in gnd gnd sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends level_shifter
"""


@pytest.fixture
def bias_circuits(tmp_path):
    def make(bit3_fingers=8, xmn2_length="5u", xm2_fingers=16):
        (tmp_path / "bias_path.sp").write_text(".subckt bias_path a b\n.ends bias_path\n")
        (tmp_path / "bias_dac.sp").write_text(bias_dac(bit3_fingers, xmn2_length))
        (tmp_path / "comparator.sp").write_text(COMPARATOR.format(xm2_fingers=xm2_fingers))
        (tmp_path / "level_shifter.sp").write_text(SHIFTER)
        return tmp_path
    return make


def test_known_bias_sizes(bias_circuits):
    found = bias_sizes(read(bias_circuits(), BIAS_FILES))
    # 20 um of XMN1 in four fingers for two drain pairs
    assert found["copy_unit"] == {"w": 5, "l": 5, "nf": 4}
    assert found["dac_unit"] == {"w": 5, "l": 1}
    assert found["dac_cascode"] == {"w": 15, "l": 0.5}
    assert found["pair"] == {"w": 5, "l": 0.5, "nf": 16}
    assert found["mos(dac.xmpf)"] == {"w": 5, "l": 1, "nf": 168}
    assert found["res(dac.xrn)"] == {"w": 0.5, "l": 18, "b": 1}
    assert found["cap(dac.xczero1)"] == 60
    assert found["mos(ls.xinvn)"] == {"w": 0.74, "l": 0.13, "nf": 1}
    assert tcl(found["res(dac.xrzero)"]) == "{w 1 l 3.6 b 0}"


def test_bit_off_its_binary_weight_fails(bias_circuits):
    with pytest.raises(ValueError):
        bias_sizes(read(bias_circuits(bit3_fingers=7), BIAS_FILES))


def test_unequal_copy_group_fails(bias_circuits):
    with pytest.raises(ValueError):
        bias_sizes(read(bias_circuits(xmn2_length="4u"), BIAS_FILES))


def test_unequal_comparator_pair_fails(bias_circuits):
    with pytest.raises(ValueError):
        bias_sizes(read(bias_circuits(xm2_fingers=8), BIAS_FILES))


def test_missing_bias_file_fails(bias_circuits):
    folder = bias_circuits()
    (folder / "comparator.sp").unlink()
    with pytest.raises(FileNotFoundError):
        read(folder, BIAS_FILES)


def test_missing_subcircuit_fails(bias_circuits):
    folder = bias_circuits()
    (folder / "level_shifter.sp").write_text("* emptied\n")
    with pytest.raises(KeyError):
        bias_sizes(read(folder, BIAS_FILES))
