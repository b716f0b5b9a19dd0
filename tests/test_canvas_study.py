import dataclasses

import pytest

from conftest import ROOT
from ugvale.canvas.study import (StudyError, choose, draw_cells, judge, load_study, lower_rooms, on_step, rail_check,
                                 read_report, verdict, write_report)
from ugvale.canvas.tap_array import placements
from ugvale.explore.report import revision
from ugvale.params import CIRCUITS, Corner, ParamsError, load_canvas, load_sizing

INPUTS = load_study(ROOT / "params" / "canvas_study.toml")
CELLS = ["ug_inv_1", "ug_dfrq_1"]


def _inputs(**changes):
    return dataclasses.replace(INPUTS, **changes)


# RAIL CURRENT
FF = Corner("ff", "ff", 0.715, 125)
LENGTH = 76.8


def test_rail_current_just_past_the_limit_fails():
    rail = 1.12
    limit = INPUTS.amps_per_um * rail
    under = rail_check(rail, FF, LENGTH, _inputs(peak_a=limit / INPUTS.flip_flops * 0.999))
    over = rail_check(rail, FF, LENGTH, _inputs(peak_a=limit / INPUTS.flip_flops * 1.001))
    assert under["passes"] and not over["passes"]
    assert over["density_ma_per_um"] == pytest.approx(over["current_ma"] / rail)


def test_narrow_rail_takes_the_fixed_limit():
    narrow = rail_check(0.30, FF, LENGTH, INPUTS)
    wide = rail_check(0.40, FF, LENGTH, INPUTS)
    assert narrow["limit_ma"] == pytest.approx(0.36)
    assert wide["limit_ma"] == pytest.approx(0.40)


def test_drop_just_past_the_allowance_fails():
    found = rail_check(1.12, FF, LENGTH, INPUTS)
    allowance = found["drop_mv"] / found["allowance_mv"] * INPUTS.drop_allowance
    assert rail_check(1.12, FF, LENGTH, _inputs(drop_allowance=allowance * 1.001))["passes"]
    assert not rail_check(1.12, FF, LENGTH, _inputs(drop_allowance=allowance * 0.999))["passes"]


def test_drop_by_hand():
    # 0.135 ohm/sq raised by 3400 ppm/K over 98 K, 76.8 um over 1.056 um, half the eight peaks
    found = rail_check(1.12, FF, LENGTH, INPUTS)
    resistance = 0.135 * (1 + 3400e-6 * 98) * 76.8 / 1.056
    assert found["drop_mv"] == pytest.approx(INPUTS.flip_flops * INPUTS.peak_a * resistance / 2 * 1e3)


def test_rail_without_width_left_fails():
    with pytest.raises(StudyError, match="no width left"):
        rail_check(0.06, FF, LENGTH, INPUTS)


# STUDY INPUTS
def test_study_inputs_missing_key_fails(params):
    text = (params / "canvas_study.toml").read_text()
    (params / "canvas_study.toml").write_text(text.replace("peak_ua", "peak_current"))
    with pytest.raises(ParamsError, match="'peak_ua' is missing"):
        load_study(params / "canvas_study.toml")


def test_study_lowest_track_must_be_a_candidate(params):
    text = (params / "canvas_study.toml").read_text()
    (params / "canvas_study.toml").write_text(text.replace("lowest_track = 10", "lowest_track = 14"))
    with pytest.raises(ParamsError, match="'lowest_track' 14 is not among the tracks"):
        load_study(params / "canvas_study.toml")


def test_room_step_floors():
    assert on_step(0.899, 0.01) == 0.89
    assert on_step(0.9, 0.01) == 0.9


# SIGNOFF REPORT
def _report(drc_items, abutment_items=None):
    checks = {"drc": {"status": "fail", "items": drc_items}}
    if abutment_items is not None:
        checks["abutment"] = {"status": "fail", "items": abutment_items}
    return {"checks": checks}


def test_report_gives_each_cell_its_rules():
    report = _report([{"name": "ug_inv_1", "status": "pass"},
                      {"name": "ug_dfrq_1/Gat.d", "status": "fail"},
                      {"name": "ug_dfrq_1/M1.b", "status": "fail"}],
                     [{"name": "rows_5.46um/M1.b", "status": "fail"}])
    rules, rows = read_report(report, CELLS, ("drc", "abutment"), "case")
    assert rules == {"ug_inv_1": [], "ug_dfrq_1": ["drc Gat.d", "drc M1.b"]}
    assert rows == ["M1.b"]


def test_report_error_item_counts_as_failure():
    report = _report([{"name": "ug_inv_1", "status": "error"}, {"name": "ug_dfrq_1", "status": "pass"}])
    assert read_report(report, CELLS, ("drc",), "case")[0]["ug_inv_1"] == ["drc error"]


@pytest.mark.parametrize("report, message", [
    ({}, "has no checks"),
    (_report([{"name": "ug_inv_1", "status": "pass"}]), "has no abutment check"),
    (_report([{"name": "ug_inv_1", "status": "pass"}], []), "abutment check lists no items"),
    (_report([{"name": "ug_inv_1", "status": "maybe"}], [{"name": "rows_5.46um", "status": "pass"}]),
     "has status 'maybe'"),
    (_report([{"name": "ug_nand9_1/M1.b", "status": "fail"}], [{"name": "rows_5.46um", "status": "pass"}]),
     "names no drawn cell"),
])
def test_garbled_report_fails(report, message):
    with pytest.raises(StudyError, match=message):
        read_report(report, CELLS, ("drc", "abutment"), "case")


# CHOICE
def _candidate(row, rail, passes=True, inv=(1.0, "balanced"), nand2=(1.0, "balanced")):
    entry = {"row": row, "rail": rail, "tag": f"{row}_{rail}", "room_failures": {} if passes else {"ug_dfrq_1": "x"},
             "rail_check": {"passes": True},
             "search": {"inv": {"ratio": inv[0], "end": inv[1]},
                        "nand2": {"ratio": nand2[0], "end": nand2[1], "nmos": 1.04, "pmos": 0.78},
                        "nor2": {"ratio": 1.5, "end": "count"}},
             "final": {"refused": {}, "rules": {}, "abutment": []}}
    entry["verdict"] = verdict(entry)
    return entry


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_row_then_narrowest_rail_wins(order):
    low = _candidate(4.62, 1.12)
    narrow = _candidate(5.04, 0.96)
    wide = _candidate(5.04, 1.12)
    assert choose([low, narrow, wide][::order], INPUTS) == (low, True)
    assert choose([narrow, wide][::order], INPUTS) == (narrow, True)


@pytest.mark.parametrize("order", [1, -1])
def test_best_balanced_wins_without_balance(order):
    worse = _candidate(4.62, 1.12, nand2=(0.80, "bound"))
    better = _candidate(5.46, 1.12, nand2=(0.85, "bound"))
    winner, balanced = choose([worse, better][::order], INPUTS)
    assert winner is better and not balanced


@pytest.mark.parametrize("order", [1, -1])
def test_failing_or_low_canvas_never_wins(order):
    failing = _candidate(4.62, 1.12, passes=False)
    below = _candidate(INPUTS.track * (INPUTS.lowest_track - 1), 1.12)
    passing = _candidate(5.46, 1.12, inv=(1.2, "bound"))
    assert choose([failing, below, passing][::order], INPUTS)[0] is passing


def test_no_passing_canvas_fails():
    with pytest.raises(StudyError, match="no candidate canvas passes"):
        choose([_candidate(4.62, 1.12, passes=False)], INPUTS)


def test_rail_current_failure_fails_the_canvas():
    entry = _candidate(5.46, 1.12)
    entry["rail_check"] = {"passes": False}
    assert verdict(entry)["reasons"] == ["rail current"]


# ROOM LOWERING
def _widths(inv, nand2, nor2):
    sizing = load_sizing()
    return dataclasses.replace(sizing, widths={"inv": {"nmos": inv[0], "pmos": inv[1]},
                                               "nand2": {"nmos": nand2[0], "pmos": nand2[1]},
                                               "nor2": {"nmos": nor2[0], "pmos": nor2[1]}})


ROOMS = {"ug_inv_1": 1.53, "ug_dfrq_1": 0.90}


@pytest.mark.parametrize("nand2, nor2", [((0.86, 0.78), (0.78, 0.84)), ((0.78, 0.84), (0.78, 0.86))])
def test_failing_cell_loses_room_below_its_widest_device(nand2, nor2):
    lowered = lower_rooms(ROOMS, {"ug_dfrq_1": "drc M1.b"}, _widths((0.78, 0.80), nand2, nor2), 0.78, 0.01)
    assert lowered == {"ug_inv_1": 1.53, "ug_dfrq_1": 0.85}


def test_room_never_drops_below_the_minimum():
    sizing = _widths((0.78, 0.78), (0.78, 0.78), (0.78, 0.78))
    assert lower_rooms(ROOMS, {"ug_dfrq_1": "drc M1.b"}, sizing, 0.78, 0.01) is None
    sizing = _widths((0.78, 0.785), (0.78, 0.78), (0.78, 0.78))
    assert lower_rooms(ROOMS, {"ug_dfrq_1": "drc M1.b"}, sizing, 0.78, 0.01) is None
    sizing = _widths((0.78, 0.79), (0.78, 0.78), (0.78, 0.78))
    assert lower_rooms(ROOMS, {"ug_dfrq_1": "drc M1.b"}, sizing, 0.78, 0.01) == {"ug_inv_1": 1.53, "ug_dfrq_1": 0.78}


def test_reasons_are_summed_over_cells():
    entry = _candidate(5.46, 0.96)
    entry["offers"] = {"ug_inv_1": 1.69, "ug_dfrq_1": 0.70, "ug_xor2_1": 0.72}
    entry["room_failures"] = {"ug_inv_1": "at the minimum width: drc pSD.d, drc pSD.j",
                              "ug_mux2_1": "at the minimum width: drc pSD.j, drc M1.b",
                              "ug_dfrq_1": "flexcell offers 0.70 um, below the minimum",
                              "ug_xor2_1": "flexcell offers 0.72 um, below the minimum",
                              "ug_bufclk_1": "flexcell cannot draw it (ValueError)"}
    assert verdict(entry)["reasons"] == [
        "flexcell cannot draw ug_bufclk_1", "ug_dfrq_1, ug_xor2_1 offered 0.70 um",
        "DRC at the minimum width: M1.b, pSD.d, pSD.j"]


def test_canvas_without_a_flip_flop_fails_the_rail_check():
    entry = _candidate(5.46, 1.12)
    entry["rail_check"] = None
    assert verdict(entry)["reasons"] == ["no flip-flop for the rail check"]


# DRAWING
def test_drawing_into_a_fresh_folder(tmp_path):
    # A new candidate's folder holds no GDS yet, so clearing the old one must not stop the draw
    base, sizing = load_canvas(), load_sizing()
    minimum = base.min_width
    canvas = dataclasses.replace(base, room={"ug_inv_1": {"nmos": minimum, "pmos": minimum}})
    smallest = dataclasses.replace(sizing, widths={circuit: {"nmos": minimum, "pmos": minimum} for circuit in CIRCUITS},
                                   fingers={circuit: 1 for circuit in CIRCUITS})
    drawn, refused, _ = draw_cells(tmp_path / "fresh", canvas, {"ug_inv_1": smallest})
    assert (drawn, refused) == (["ug_inv_1", "ug_tap", "ug_tap_array"], {})
    for name in drawn:
        assert (tmp_path / "fresh" / "gds" / f"{name}.gds").is_file()


# REPORT
def test_report_names_the_revision_as_text():
    entry = _candidate(5.46, 1.12)
    entry.update({"rail_check": None, "offers": {}})
    entry["final"]["areas"] = {}
    record = {"revision": revision(), "candidates": [entry], "signoff_runs": 1, "ngspice_runs": 2}
    first = write_report(record, entry, True, None).splitlines()[0]
    assert isinstance(record["revision"], str)
    assert f"at revision {record['revision']} (1 canvases, 1 signoff runs, 2 ngspice runs)" in first
    assert "b'" not in first


# TAP ARRAY
def test_tap_array_puts_taps_under_and_over_every_cell_in_both_flips():
    widths = {"ug_inv_1": 1.44, "ug_dfrq_1": 9.60}
    placed = placements(list(widths), widths, 0.48, 0.96, 4.62)
    for name, width in widths.items():
        cells = [(x, y, flipped) for cell, x, y, flipped in placed if cell == name]
        assert {flipped for _, _, flipped in cells} == {True, False}
        offsets = set()
        for x, y, flipped in cells:
            taps = [(tap_x, tap_y) for cell, tap_x, tap_y, _ in placed if cell == "ug_tap"]
            for row in (y - 4.62, y + 4.62):
                row_taps = sorted(tap_x for tap_x, tap_y in taps if abs(tap_y - row) < 1e-6 and
                                  tap_x < x + width - 1e-6 and tap_x + 0.96 > x + 1e-6)
                assert row_taps[0] <= x + 1e-6 and row_taps[-1] + 0.96 >= x + width - 1e-6
                offsets.add(round((x - row_taps[0]) % 0.96, 4))
        assert offsets == {0.0, 0.48}


def test_tap_or_tap_array_failure_stops_the_rooms():
    sizing = _widths((0.78, 0.88), (1.04, 0.78), (0.78, 1.08))
    for failing in ({"ug_tap": "drc pSD.j"}, {"ug_tap_array": "drc M1.b", "ug_dfrq_1": "drc M1.b"}):
        assert lower_rooms(ROOMS, failing, sizing, 0.78, 0.01) is None


def test_report_names_tap_and_array_failures():
    report = _report([{"name": "ug_tap", "status": "pass"}, {"name": "ug_tap_array/pSD.j", "status": "fail"}])
    rules, _ = read_report(report, ["ug_tap", "ug_tap_array"], ("drc",), "case")
    assert rules == {"ug_tap": [], "ug_tap_array": ["drc pSD.j"]}


def test_scratch_configuration_refuses_an_unknown_cell(tmp_path):
    with pytest.raises(StudyError, match="no configuration for cell 'ug_nand9_1'"):
        judge("case", tmp_path, ["ug_inv_1", "ug_nand9_1"], ("drc",), tmp_path)
