import math
import shutil
import tomllib
from dataclasses import replace

import pytest

from conftest import CASES, set_value
from ugvale.cells.array import Footprint
from ugvale.params import ParamsError
from ugvale.tiler.drops import check_drops, pin_shapes
from ugvale.tiler.slice import Macro, Row, Track, load_slices
from ugvale.tiler.ties import bits_between_ties, footprints_of, group_reach, worst_reach
from ugvale.tiler.ties import main as ties_main

SITE = 0.48
HEIGHT = 4.62
LIMIT = 20.0


def case_footprints():
    with open(CASES / "slice_footprints.toml", "rb") as handle:
        table = tomllib.load(handle)
    return {name: Footprint(entry["width"], {"nwell": [tuple(box) for box in entry["nwell"]],
                                             "substrate": [tuple(box) for box in entry["substrate"]]}, {})
            for name, entry in table.items()}


def one_row(name, cells, pitch, flips=("N",)):
    return Macro(name, 8, pitch, round(pitch / SITE), 1, tuple(Row(flip, tuple(cells), 0) for flip in flips), (), {})


# TEMPLATE
def test_committed_template_loads():
    template = load_slices()
    assert {name: macro.pitch_sites for name, macro in template.macros.items()} == {
        "ug_sipo8": 20, "ug_piso8": 28, "ug_prbs7": 20}
    assert template.ties.tap_cell == "ug_tap" and template.ties.tap_sites == 2
    for macro in template.macros.values():
        assert {"link", "CLK", "RESET_B"} <= {track.net for track in macro.tracks}
    assert template.macros["ug_prbs7"].slot_cells(6) == ("ug_inv_1", "ug_fill_1", "ug_xor2_1")
    assert template.macros["ug_prbs7"].slot_cells(0) == ("ug_fill_4",) * 3


def test_pitch_on_the_site_grid_loads(params):
    set_value(params / "slice.toml", "macro.ug_sipo8", "pitch_um", "9.12")
    assert load_slices(params / "slice.toml").macros["ug_sipo8"].pitch_sites == 19


def test_pitch_just_off_the_site_grid_fails(params):
    set_value(params / "slice.toml", "macro.ug_sipo8", "pitch_um", "9.605")
    with pytest.raises(ParamsError, match=r"macro.ug_sipo8: 'pitch_um' of 9.605 um is not a whole number"):
        load_slices(params / "slice.toml")


def test_missing_key_fails_with_its_name(params):
    path = params / "slice.toml"
    path.write_text(path.read_text().replace("ties_every = 2\n", ""))
    with pytest.raises(ParamsError, match=r"macro.ug_piso8: 'ties_every' is missing"):
        load_slices(path)


def test_garbled_value_fails_with_its_name(params):
    set_value(params / "slice.toml", "macro.ug_piso8", "pitch_um", '"wide"')
    with pytest.raises(ParamsError, match=r"'pitch_um' must be a number"):
        load_slices(params / "slice.toml")
    set_value(params / "slice.toml", "macro.ug_piso8", "pitch_um", "13.44")
    set_value(params / "slice.toml", "macro.ug_piso8", "ties_every", "2.5")
    with pytest.raises(ParamsError, match=r"'ties_every' must be a whole number"):
        load_slices(params / "slice.toml")


def test_garbled_file_fails(params):
    shutil.copy(CASES / "slice_garbled.toml", params / "slice.toml")
    with pytest.raises(ParamsError, match="not valid TOML"):
        load_slices(params / "slice.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="no such parameter file"):
        load_slices(tmp_path / "slice.toml")


def test_track_below_the_minimum_width_fails(params):
    path = params / "slice.toml"
    text = path.read_text()
    path.write_text(text.replace("offset_um = 2.31\nwidth_um = 0.20", "offset_um = 2.31\nwidth_um = 0.195", 1))
    with pytest.raises(ParamsError, match=r"'width_um' 0.195 um is below the Metal3 minimum of 0.2 um"):
        load_slices(path)


def test_tracks_just_too_close_fail(params):
    path = params / "slice.toml"
    text = path.read_text()
    path.write_text(text.replace("offset_um = 1.89", "offset_um = 1.875", 1))
    with pytest.raises(ParamsError, match=r"Metal3 tracks link and RESET_B are 0.205 um apart"):
        load_slices(path)
    path.write_text(text.replace("offset_um = 1.89", "offset_um = 1.88", 1))
    load_slices(path)


def test_drop_on_an_unknown_pin_fails(params):
    path = params / "slice.toml"
    path.write_text(path.read_text().replace('drops = ["ug_dfrq_1.CLK"]', 'drops = ["ug_dfrq_1.CK"]', 1))
    with pytest.raises(ParamsError, match=r"drop 'ug_dfrq_1.CK' names no pin of ug_dfrq_1"):
        load_slices(path)


def test_unknown_cell_fails(params):
    path = params / "slice.toml"
    path.write_text(path.read_text().replace('cells = ["ug_dfrq_1"]', 'cells = ["ug_dff_1"]', 1))
    with pytest.raises(ParamsError, match=r"unknown cell 'ug_dff_1'"):
        load_slices(path)


# BITS BETWEEN TIES
def test_review_figures_on_the_case_cells():
    footprints = case_footprints()
    tap = footprints["ug_tap"]
    count, at, past = bits_between_ties(one_row("sipo", ["ug_dfrq_1"], 9.6), footprints, SITE, HEIGHT, LIMIT, tap, tap)
    assert (count, at.along, past.along) == (4, 19.425, 24.33)
    assert at.distance == pytest.approx(19.4732, abs=2e-4) and past.distance == pytest.approx(24.3685, abs=2e-4)
    count, at, past = bits_between_ties(one_row("piso", ["ug_mux2_1", "ug_dfrq_1"], 13.44), footprints, SITE, HEIGHT,
                                        LIMIT, tap, tap)
    assert (count, at.along, past.along) == (2, 13.665, 20.49)


def test_just_past_the_limit_drops_a_bit():
    footprints = case_footprints()
    tap = footprints["ug_tap"]
    macro = one_row("sipo", ["ug_dfrq_1"], 9.6)
    reach = worst_reach(macro, footprints, SITE, HEIGHT, 4, tap, tap).distance
    assert bits_between_ties(macro, footprints, SITE, HEIGHT, reach, tap, tap)[0] == 4
    assert bits_between_ties(macro, footprints, SITE, HEIGHT, reach - 0.001, tap, tap)[0] == 3


def test_unequal_rows_in_both_orders():
    footprints = case_footprints()
    footprints["ug_short"] = Footprint(9.6, {"nwell": [(3.0, 3.45, 6.6, 4.33)],
                                             "substrate": [(3.0, 0.29, 6.6, 1.07)]}, {})
    tap = footprints["ug_tap"]
    long_first = Macro("two", 8, 9.6, 20, 1, (Row("N", ("ug_dfrq_1",), 0), Row("FS", ("ug_short",), 0)), (), {})
    short_first = replace(long_first, rows=long_first.rows[::-1])
    first = worst_reach(long_first, footprints, SITE, HEIGHT, 4, tap, tap)
    second = worst_reach(short_first, footprints, SITE, HEIGHT, 4, tap, tap)
    assert first.distance == pytest.approx(19.4732, abs=2e-4)
    assert second.distance == pytest.approx(first.distance, abs=1e-6)
    assert (first.row, first.cell) == (0, "ug_dfrq_1") and (second.row, second.cell) == (1, "ug_dfrq_1")


def test_farther_end_cap_tie_rules_in_either_column():
    footprints = case_footprints()
    tap = footprints["ug_tap"]
    deep = Footprint(1.92, {"nwell": [(1.2, 2.55, 1.5, 2.96)], "substrate": [(1.2, 0.185, 1.5, 0.595)]}, {})
    macro = one_row("sipo", ["ug_dfrq_1"], 9.6)
    plain = worst_reach(macro, footprints, SITE, HEIGHT, 4, tap, tap)
    with_cap = worst_reach(macro, footprints, SITE, HEIGHT, 4, tap, deep)
    assert with_cap.distance > plain.distance
    left = group_reach(macro, footprints, SITE, HEIGHT, 4, (deep, True), (tap, False))
    right = group_reach(macro, footprints, SITE, HEIGHT, 4, (tap, False), (deep, False))
    both = group_reach(macro, footprints, SITE, HEIGHT, 4, (deep, True), (deep, False))
    assert left.distance == pytest.approx(right.distance, abs=1e-6)
    assert plain.distance < left.distance < both.distance == with_cap.distance


def test_tie_cell_without_a_well_tie_fails():
    footprints = case_footprints()
    bare = Footprint(0.96, {"nwell": [], "substrate": [(0.33, 0.185, 0.63, 0.595)]}, {})
    with pytest.raises(ParamsError, match="no tie in the nwell"):
        bits_between_ties(one_row("sipo", ["ug_dfrq_1"], 9.6), footprints, SITE, HEIGHT, LIMIT, bare, bare)


def test_row_that_does_not_fill_the_pitch_fails():
    footprints = case_footprints()
    tap = footprints["ug_tap"]
    with pytest.raises(ParamsError, match="holds 9.6 um of cells in a 10.08 um pitch"):
        bits_between_ties(one_row("sipo", ["ug_dfrq_1"], 10.08), footprints, SITE, HEIGHT, LIMIT, tap, tap)


def test_one_bit_past_the_limit_fails():
    footprints = case_footprints()
    tap = footprints["ug_tap"]
    with pytest.raises(ParamsError, match="one bit already reaches"):
        bits_between_ties(one_row("sipo", ["ug_dfrq_1"], 9.6), footprints, SITE, HEIGHT, 4.0, tap, tap)


def test_missing_gds_fails(tmp_path):
    with pytest.raises(ParamsError, match="no GDS of ug_tap"):
        footprints_of(["ug_tap"], tmp_path)


# DROPS
def drop_case(offsets, flips=("N",), a0=(0.93, 1.23, 1.14, 3.88)):
    """The drawn ug_mux2_1's S, A0 and X pins, S and A0 each on a track of its own."""
    tracks = (Track("LOAD", "spine", "Metal3", offsets[0], 0.20, (("ug_mux2_1", "S"),)),
              Track("link", "local", "Metal3", offsets[1], 0.20, (("ug_mux2_1", "A0"),)))
    macro = Macro("case", 8, 3.84, 8, 1, tuple(Row(flip, ("ug_mux2_1",), 0) for flip in flips), tracks, {})
    pins = {"ug_mux2_1": (3.84, {"S": [(0.54, 1.23, 0.75, 3.88)], "A0": [a0], "X": [(3.39, 0.74, 3.6, 3.88)]})}
    return macro, {"ug_mux2_1": 3.84}, pins


def test_pads_on_tracks_apart_pass():
    macro, widths, pins = drop_case((3.57, 1.47))
    assert check_drops(macro, load_slices().wiring, HEIGHT, widths, pins) == pytest.approx(math.hypot(0.19, 1.38))


@pytest.mark.parametrize("offsets", [(3.57, 3.15), (3.15, 3.57)])
def test_pads_side_by_side_fail_in_either_order(offsets):
    macro, widths, pins = drop_case(offsets)
    with pytest.raises(ParamsError, match=r"Metal2 pads of ug_mux2_1.A0 of bit 0 and ug_mux2_1.S of bit 0 are 0.190"):
        check_drops(macro, load_slices().wiring, HEIGHT, widths, pins)


def test_pads_at_the_least_space_pass_and_just_closer_fail():
    macro, widths, pins = drop_case((2.31, 2.31), a0=(0.95, 1.23, 1.16, 3.88))
    assert check_drops(macro, load_slices().wiring, HEIGHT, widths, pins) == pytest.approx(0.21)
    macro, widths, pins = drop_case((2.31, 2.31), a0=(0.945, 1.23, 1.155, 3.88))
    with pytest.raises(ParamsError, match=r"are 0.205 um apart"):
        check_drops(macro, load_slices().wiring, HEIGHT, widths, pins)


def test_via_just_past_the_pin_end_fails():
    macro, widths, pins = drop_case((3.735, 1.47))
    check_drops(macro, load_slices().wiring, HEIGHT, widths, pins)
    macro, widths, pins = drop_case((3.74, 1.47))
    with pytest.raises(ParamsError, match=r"Via1 of ug_mux2_1.S on track LOAD at 3.74 um does not land"):
        check_drops(macro, load_slices().wiring, HEIGHT, widths, pins)


def test_flipped_row_moves_the_landing():
    macro, widths, pins = drop_case((3.57, 1.47), flips=("FS",))
    with pytest.raises(ParamsError, match="does not land"):
        check_drops(macro, load_slices().wiring, HEIGHT, widths, pins)


def test_missing_pin_shape_fails():
    macro, widths, pins = drop_case((3.57, 1.47))
    del pins["ug_mux2_1"][1]["A0"]
    with pytest.raises(ParamsError, match=r"no pin shape of ug_mux2_1.A0"):
        check_drops(macro, load_slices().wiring, HEIGHT, widths, pins)


def test_link_into_the_next_bits_link_fails():
    macro, widths, pins = drop_case((3.57, 1.47))
    forward = Track("link", "link", "Metal3", 1.47, 0.20, (("ug_mux2_1", "X"), ("ug_mux2_1", "S")))
    assert check_drops(replace(macro, tracks=(forward,)), load_slices().wiring, HEIGHT, widths, pins) > 0.21
    backward = Track("link", "link", "Metal3", 1.47, 0.20, (("ug_mux2_1", "S"), ("ug_mux2_1", "X")))
    with pytest.raises(ParamsError, match=r"Metal3 of track link in neighbouring bits"):
        check_drops(replace(macro, tracks=(backward,)), load_slices().wiring, HEIGHT, widths, pins)


def test_pin_shapes_read_under_their_labels_and_a_missing_label_fails(tmp_path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ug_case")
    top.shapes(layout.layer(8, 2)).insert(db.DBox(0.54, 1.23, 0.75, 3.88))
    top.shapes(layout.layer(8, 25)).insert(db.DText("S", db.DTrans(db.DVector(0.645, 2.3))))
    layout.write(str(tmp_path / "case.gds"))
    assert pin_shapes(tmp_path / "case.gds", ["S"]) == {"S": [pytest.approx((0.54, 1.23, 0.75, 3.88))]}
    with pytest.raises(ParamsError, match="no Metal1 pin under the label of A0"):
        pin_shapes(tmp_path / "case.gds", ["S", "A0"])
    (tmp_path / "garbled.gds").write_bytes(b"not a stream")
    with pytest.raises(ParamsError, match="not a readable GDS"):
        pin_shapes(tmp_path / "garbled.gds", ["S"])


# COMMANDS
def case_gds(folder):
    """A GDS of each case cell, with its Activ, an NWell from the well edge up and its boundary."""
    import klayout.db as db

    (folder / "gds").mkdir()
    for name, footprint in case_footprints().items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for box in footprint.diffusion["nwell"] + footprint.diffusion["substrate"]:
            top.shapes(layout.layer(1, 0)).insert(db.DBox(*box))
        top.shapes(layout.layer(31, 0)).insert(db.DBox(-0.31, 2.31, footprint.width + 0.31, 4.93))
        top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, footprint.width, HEIGHT))
        layout.write(str(folder / "gds" / f"{name}.gds"))


def test_tie_command_fails_when_the_template_differs(params, tmp_path, capsys):
    case_gds(tmp_path)
    assert ties_main([str(tmp_path), str(params / "slice.toml")]) == 0
    assert "ug_sipo8: N = 4 (params 4)" in capsys.readouterr().out
    set_value(params / "slice.toml", "macro.ug_sipo8", "ties_every", "5")
    assert ties_main([str(tmp_path), str(params / "slice.toml")]) == 1
    (tmp_path / "gds" / "ug_mux2_1.gds").unlink()
    with pytest.raises(ParamsError, match="no GDS of ug_mux2_1"):
        ties_main([str(tmp_path), str(params / "slice.toml")])
