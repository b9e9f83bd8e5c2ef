import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell")

spec = importlib.util.spec_from_file_location("ctrl_spice", os.path.join(ROOT, "scripts", "ctrl_spice.py"))
ctrl_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(ctrl_spice)


def read(path):
    with open(path) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def kit():
    return read(os.path.join(KIT, "cdl/sg13g2_stdcell.cdl")), read(os.path.join(KIT, "spice/sg13g2_stdcell.spice"))


@pytest.fixture(scope="module")
def small():
    return read(os.path.join(ROOT, "tests/cases/ctrl_small.v"))


def body(text):
    """Lines of the generated subcircuit, without its kit cells."""
    lines = text.splitlines()
    return lines[1:lines.index(".ends ctrl_small") + 1]


def test_small_netlist_in_kit_pin_order(kit, small):
    text, summary = ctrl_spice.convert(small, *kit)
    lines = body(text)
    assert lines[0] == ".subckt ctrl_small clk rst_n din dout vddd vss"
    assert "x_1 stage_0 clk din rst_n vddd vss sg13g2_dfrbpq_1" in lines
    assert "x_2 stage_1 nc_2_Q_N clk stage_0 high vddd vss sg13g2_dfrbp_1" in lines
    assert "x_3 dout stage_1 stage_0 vddd vss sg13g2_nand2_1" in lines
    assert "x_4 high vddd vss sg13g2_tiehi" in lines
    assert summary["cells"] == 4 and summary["nets"] == 7


def test_wire_load_counts_the_pins(kit, small):
    lines = body(ctrl_spice.convert(small, *kit)[0])
    assert "xcw_stage_0 stage_0 vss cparasitic c=3f" in lines
    assert "xcw_clk clk vss cparasitic c=3f" in lines
    assert "xcw_dout dout vss cparasitic c=2f" in lines
    assert "xcw_high high vss cparasitic c=2f" in lines


def test_each_kit_cell_copied_once(kit, small):
    text = ctrl_spice.convert(small, *kit)[0]
    for cell in ("sg13g2_dfrbpq_1", "sg13g2_dfrbp_1", "sg13g2_nand2_1", "sg13g2_tiehi"):
        assert text.count(f".subckt {cell} ") == 1
    assert ".subckt sg13g2_inv_1 " not in text
    assert "sg13_lv_nmos" in text and "ad=" in text


def test_unknown_cell_fails(kit, small):
    with pytest.raises(ctrl_spice.NetlistError, match="sg13g2_nand2_7"):
        ctrl_spice.convert(small.replace("sg13g2_nand2_1", "sg13g2_nand2_7"), *kit)


def test_truncated_netlist_fails(kit, small):
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(small[:small.index("sg13g2_tiehi")], *kit)


def test_garbled_instance_fails(kit, small):
    with pytest.raises(ctrl_spice.NetlistError):
        ctrl_spice.convert(small.replace(".B(\\stage[0] ),", ".B(\\stage[0] ) ;"), *kit)


def test_unknown_pin_fails(kit, small):
    with pytest.raises(ctrl_spice.NetlistError, match="no pin C"):
        ctrl_spice.convert(small.replace(".B(\\stage[0] ),", ".C(\\stage[0] ),"), *kit)


def test_open_input_fails(kit, small):
    with pytest.raises(ctrl_spice.NetlistError, match="input B"):
        ctrl_spice.convert(small.replace("    .B(\\stage[0] ),\n", ""), *kit)


def test_constant_instead_of_tie_cell_fails(kit, small):
    with pytest.raises(ctrl_spice.NetlistError, match="tie cell"):
        ctrl_spice.convert(small.replace(".RESET_B(high)", ".RESET_B(1'b1)"), *kit)


def test_undriven_and_doubly_driven_nets_fail(kit, small):
    with pytest.raises(ctrl_spice.NetlistError, match="no driver"):
        ctrl_spice.convert(small.replace(".L_HI(high)", ".L_HI(spare)"), *kit)
    with pytest.raises(ctrl_spice.NetlistError, match="2 drivers"):
        ctrl_spice.convert(small.replace(".Y(_0_)", ".Y(\\stage[0] )"), *kit)


def test_pin_order_must_agree_between_cdl_and_spice(kit, small):
    cdl, spice = kit
    swapped = spice.replace(".subckt sg13g2_nand2_1 Y A B VDD VSS", ".subckt sg13g2_nand2_1 Y B A VDD VSS")
    assert swapped != spice
    with pytest.raises(ctrl_spice.NetlistError, match="pin order"):
        ctrl_spice.convert(small, cdl, swapped)


def test_missing_input_file_fails(tmp_path):
    assert ctrl_spice.main([str(tmp_path / "none.v"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_sequencer_converts(kit):
    path = os.path.join(ROOT, "build/ctrl/bessel_ctrl.v")
    text, summary = ctrl_spice.convert(read(path), *kit)
    assert text.splitlines()[1] == ".subckt bessel_ctrl clk rst_n en pwr_on fast_charge ready vddd vss"
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x_")]
    assert instances.count("sg13g2_dfrbpq_1") == 11
    assert "xclock_gate gated_clk clk active vddd vss sg13g2_lgcp_1" in text.splitlines()
