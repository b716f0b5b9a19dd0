import tomllib

import pytest

from conftest import ROOT, set_value
from ugvale.cells.lef import LefError, site_lef, write_lef
from ugvale.cells.schematic import write_schematic
from ugvale.cells.table import CELLS, lookup
from ugvale.params import load_canvas, load_sizing
from ugvale.views.verilog import verilog_expression, write_verilog


def test_schematic_takes_widths_from_sizing(params):
    set_value(params / "sizing.toml", "inv", "wp_um", "1.25")
    text = write_schematic(lookup("ug_inv_1"), load_sizing(params / "sizing.toml"))
    assert text.splitlines()[1] == ".subckt ug_inv_1 A Y VDD VSS"
    assert "XMpmos Y A VDD VDD sg13_lv_pmos w=1.25u l=0.13u" in text
    assert "XMnmos Y A VSS VSS sg13_lv_nmos w=0.78u l=0.13u" in text


def test_schematic_of_fingered_inverter(params):
    for key, value in (("wn_um", "1.60"), ("wp_um", "2.20"), ("fingers", "2")):
        set_value(params / "sizing.toml", "inv", key, value)
    lines = write_schematic(lookup("ug_inv_1"), load_sizing(params / "sizing.toml")).splitlines()
    assert lines[0].startswith("* ug_inv_1, written by ugvale.cells.schematic")
    assert lines[1] == ".subckt ug_inv_1 A Y VDD VSS"
    assert lines[2:] == [
        "XMnmos Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2",
        "XMpmos Y A VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=2",
        ".ends",
    ]


def test_schematic_ports_follow_pin_table():
    for cell in CELLS.values():
        subckt = write_schematic(cell, load_sizing()).splitlines()[1].split()
        assert subckt[2:] == list(cell.ports)


def test_verilog_expressions():
    assert verilog_expression("!A") == "~A"
    assert verilog_expression("(A * !B) + (!A * B)") == "(A & ~B) | (~A & B)"
    with pytest.raises(ValueError, match="cannot translate"):
        verilog_expression("A ? B : C")


def test_verilog_has_every_cell():
    text = write_verilog()
    for name in CELLS:
        assert f"module {name} (" in text


def test_site_lef_uses_canvas(params):
    set_value(params / "canvas.toml", None, "row_height_um", "5.88")
    assert "SIZE 0.48 BY 5.88 ;" in site_lef(load_canvas(params / "canvas.toml"))


def test_lef_of_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no GDS at"):
        write_lef(lookup("ug_inv_1"), load_canvas(), (1.44, 5.46), tmp_path / "none.gds",
                  tmp_path / "inv.lef", tmp_path / "work")
    assert not (tmp_path / "inv.lef").exists()


def test_signoff_corners_match_sizing():
    with open(ROOT / "signoff" / "ugvale.toml", "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    for name, corner in load_sizing().corners.items():
        assert corners[name]["process"] == corner.process
        assert corners[name]["vdd"] == pytest.approx(corner.vdd)
        assert corners[name]["temp"] == pytest.approx(corner.temp)


def test_lef_of_unlabelled_gds_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("ug_inv_1").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1.44, 5.46))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(LefError, match="has no pin"):
        write_lef(lookup("ug_inv_1"), load_canvas(), (1.44, 5.46), tmp_path / "bare.gds",
                  tmp_path / "inv.lef", tmp_path / "work")
    assert not (tmp_path / "inv.lef").exists()
