import re
import shutil

import pytest

from conftest import CASES, ROOT
from ugvale.params import load_sizing
from ugvale.tiler import shift
from ugvale.tiler.shift import ShiftError

VDD = 0.65


def log(name):
    return (CASES / f"sipo_shift_{name}.txt").read_text()


def with_value(text, name, value):
    changed, count = re.subn(rf"^{name}(\s+)=\s+\S+", rf"{name}\g<1>=  {value}", text, flags=re.MULTILINE)
    assert count == 1
    return changed


@pytest.fixture
def build(tmp_path):
    extracted = tmp_path / "extracted"
    extracted.mkdir()
    shutil.copy(CASES / "sipo_shift_array.spice", extracted / "ug_sipo_array.spice")
    for cell in ("ug_bufclk_1", "ug_inv_1"):
        shutil.copy(ROOT / "cells" / f"{cell}.spice", extracted / f"{cell}.spice")
    return tmp_path


# JUDGE
def test_bit_walks_right():
    values = shift.parse(log("right"))
    assert shift.misplaced(values, VDD) == []
    figures = shift.figures(values, VDD)
    assert figures["rise_delay2"] == pytest.approx(2498.305)
    assert figures["fall_delay1"] > 0 and figures["reset_delay"] > 0
    assert figures["energy_idle0"] == pytest.approx((7.26826e-14 + 2.62986e-14) * VDD * 1e15)
    assert [row.split()[1:] for row in shift.states_text(values, VDD)][3:8] == [
        ["1", "0", "0", "0", "0"], ["0", "1", "0", "0", "0"], ["0", "0", "1", "0", "0"],
        ["0", "0", "0", "1", "0"], ["0", "0", "0", "0", "1"]]


def test_bit_one_edge_late_fails():
    values = shift.parse(log("late"))
    wrong = shift.misplaced(values, VDD)
    assert "Q0 at 0.0003085 V after edge0, not above 0.585 V" in wrong
    assert any(line.startswith("Q0 at 0.6505 V after edge1") for line in wrong)
    with pytest.raises(ShiftError, match="did not walk"):
        shift.figures(values, VDD)


def test_two_high_fails():
    values = shift.parse(log("two_high"))
    assert shift.misplaced(values, VDD) == ["Q1 at 0.65 V after edge2, not below 0.065 V"]
    with pytest.raises(ShiftError, match="Q1 at 0.65 V after edge2"):
        shift.figures(values, VDD)


@pytest.mark.parametrize("name, level, held", [
    ("q2_edge2", 0.5851, True), ("q2_edge2", 0.5849, False),
    ("q3_edge2", 0.0649, True), ("q3_edge2", 0.0651, False),
    ("q0_reset", 0.0649, True), ("q0_reset", 0.0651, False),
    ("q4_released", 0.0649, True), ("q4_released", 0.0651, False),
])
def test_level_limits(name, level, held):
    values = shift.parse(with_value(log("right"), name, f"{level:g}"))
    assert (shift.misplaced(values, VDD) == []) == held


def test_missing_measure_fails():
    with pytest.raises(ShiftError, match="no value of q3_edge3"):
        shift.parse(log("missing"))


def test_garbled_value_fails():
    with pytest.raises(ShiftError, match="unparsed line 'rise_delay2 += +2.498305e-O9"):
        shift.parse(log("garbled"))


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_value_not_finite_fails(value):
    with pytest.raises(ShiftError, match="unparsed line"):
        shift.parse(with_value(log("right"), "reset_delay", value))


def test_repeated_measure_fails():
    text = log("right") + "q0_edge0            =  1.0e-04\n"
    with pytest.raises(ShiftError, match="unparsed line 'q0_edge0"):
        shift.parse(text)


def test_empty_log_fails():
    with pytest.raises(ShiftError, match="no value of q0_released"):
        shift.parse("")


def test_delay_not_positive_fails():
    values = shift.parse(with_value(log("right"), "fall_slew3", "-1e-12"))
    with pytest.raises(ShiftError, match="not positive: fall_slew3"):
        shift.figures(values, VDD)


# DECK
def test_deck_measures_every_name(build):
    corner = load_sizing().corners["tt"]
    text, files = shift.deck(corner, 0.18, shift.load_netlists(build))
    measured = re.findall(r"^meas tran (\w+) ", text, re.MULTILINE)
    assert sorted(measured) == sorted(shift.measure_names())
    assert len(measured) == len(set(measured))
    assert "set num_threads=1" in text and ".lib cornerMOSlv.lib mos_tt" in text
    assert "xarray d clk rb q0 q1 q2 q3 q4 vdd_array 0 ug_sipo_array" in text
    assert len(re.findall(r"^xload\d_\d q\d ", text, re.MULTILINE)) == 4 * shift.BITS
    assert not re.search(r"\{\{\w+\}\}", text)
    assert sorted(files) == ["ug_bufclk_1.spice", "ug_inv_1.spice", "ug_sipo_array.spice"]


def test_missing_netlist_fails(build):
    (build / "extracted" / "ug_sipo_array.spice").unlink()
    with pytest.raises(ShiftError, match=r"ug_sipo_array.spice is missing; make sipo-shift extracts it"):
        shift.load_netlists(build)


def test_command_reports_missing_netlist(build, capsys):
    from ugvale.__main__ import main
    (build / "extracted" / "ug_sipo_array.spice").unlink()
    old_report = build / "shift" / "report.txt"
    old_report.parent.mkdir()
    old_report.write_text("an earlier run\n")
    assert main(["--build", str(build), "shift"]) == 2
    assert "ug_sipo_array.spice is missing" in capsys.readouterr().err
    assert not old_report.exists()


def test_report_lists_every_bit():
    values = shift.parse(log("right"))
    corner = load_sizing().corners["tt"]
    text = shift.report(values, shift.figures(values, VDD), corner, 0.18, "abc1234", 10.0)
    assert "commit abc1234" in text.splitlines()[0]
    assert re.search(r"^Q2 +2498\.3 +828\.8 +2167\.7 +610\.1$", text, re.MULTILINE)
    assert re.search(r"^Q4 +2424\.1 +677\.2 +at reset", text, re.MULTILINE)
    assert re.search(r"^idle0 +47\.24 +17\.09 +64\.34$", text, re.MULTILINE)


def test_changed_ports_fail(build):
    path = build / "extracted" / "ug_sipo_array.spice"
    path.write_text(path.read_text().replace("Q3 Q4", "Q4 Q3"))
    with pytest.raises(ShiftError, match="ports D CLK RESET_B Q0 Q1 Q2 Q4 Q3 VDD VSS"):
        shift.deck(load_sizing().corners["tt"], 0.18, shift.load_netlists(build))
