import dataclasses

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from ugvale.cells.table import FILLS
from ugvale.tiler.array import (BIT, NAME, Template, TilerError, array_schematic, array_vectors, array_verilog,
                                check_connections, check_tracks, connection_table, drop, load_footprints,
                                placements, stray_labels, template_from_slice, tie_distances, wiring,
                                write_array_gds)
from ugvale.tiler.slice import load_slices

HEIGHT = 4.62
RAIL = 0.52
SITE = 0.48
TRACKS = {"D": 1.47, "Q": 1.47, "RESET_B": 1.89, "CLK": 2.31}
BIT_PINS = {"CLK": (0.54, 0.74, 0.75, 3.88), "D": (1.72, 1.23, 1.93, 3.39),
            "RESET_B": (5.35, 1.23, 5.56, 3.39), "Q": (8.2, 0.74, 8.41, 3.88)}


# STAND-IN CELLS
def stand_in(folder, name, width, activ=(), pins=None):
    """A cell with the rails, its boundary, its Activ and labelled Metal1 pins, as the drawn cells have."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, width, HEIGHT))
    top.shapes(layout.layer(31, 0)).insert(db.DBox(0, 2.31, width, HEIGHT))
    for bottom in (0.0, HEIGHT - RAIL):
        top.shapes(layout.layer(8, 0)).insert(db.DBox(0, bottom, width, bottom + RAIL))
    for box in activ:
        top.shapes(layout.layer(1, 0)).insert(db.DBox(*box))
    for pin, box in (pins or {}).items():
        top.shapes(layout.layer(8, 0)).insert(db.DBox(*box))
        top.shapes(layout.layer(8, 2)).insert(db.DBox(*box))
        x, y = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
        top.shapes(layout.layer(8, 25)).insert(db.DText(pin, db.DTrans(db.DVector(x, y))))
    (folder / "gds").mkdir(exist_ok=True)
    layout.write(str(folder / "gds" / f"{name}.gds"))


@pytest.fixture
def cells(tmp_path):
    stand_in(tmp_path, BIT, 9.6, [(0.3, 0.8, 9.3, 1.6), (0.3, 3.0, 9.3, 3.8)], BIT_PINS)
    for name in ("ug_tap", "ug_endcap"):
        stand_in(tmp_path, name, 0.96, [(0.33, 0.1, 0.63, 0.5), (0.33, 2.6, 0.63, 3.0)])
    for name in FILLS:
        stand_in(tmp_path, name, SITE * int(name.rsplit("_", 1)[1]))
    return tmp_path


def template(bits=2, pitch=9.6, tracks=TRACKS):
    return Template(pitch=pitch, bits_between_taps=bits, orientation="N", tracks=dict(tracks))


def tiled(folder, chosen):
    footprints = load_footprints(folder, chosen)
    placed, width = placements(chosen, {name: footprint.width for name, footprint in footprints.items()}, SITE)
    return footprints, placed, width


def built(folder, chosen):
    footprints, placed, _ = tiled(folder, chosen)
    table = connection_table(placed)
    shapes, labels = wiring(placed, table, footprints, chosen, HEIGHT)
    path = folder / "gds" / f"{NAME}.gds"
    write_array_gds(folder, placed, shapes, labels, HEIGHT, RAIL, path)
    return path, placed, table


# SLICE TEMPLATE
def test_template_of_the_slice_file():
    chosen = template_from_slice(load_slices(ROOT / "params" / "slice.toml"))
    assert chosen.pitch == pytest.approx(9.6)
    assert chosen.bits_between_taps == 4
    assert chosen.tracks["Q"] == chosen.tracks["D"]
    assert {"CLK", "RESET_B"} <= set(chosen.tracks)


def test_template_with_a_metal2_track_stops():
    slices = load_slices(ROOT / "params" / "slice.toml")
    macro = slices.macros["ug_sipo8"]
    tracks = tuple(dataclasses.replace(track, layer="Metal2") if track.net == "CLK" else track
                   for track in macro.tracks)
    changed = dataclasses.replace(slices, macros={"ug_sipo8": dataclasses.replace(macro, tracks=tracks)})
    with pytest.raises(TilerError, match="CLK track is on Metal2"):
        template_from_slice(changed)


def test_template_without_a_clock_track_stops():
    slices = load_slices(ROOT / "params" / "slice.toml")
    macro = slices.macros["ug_sipo8"]
    tracks = tuple(track for track in macro.tracks if track.net != "CLK")
    changed = dataclasses.replace(slices, macros={"ug_sipo8": dataclasses.replace(macro, tracks=tracks)})
    with pytest.raises(TilerError, match="no track takes the drop of CLK"):
        template_from_slice(changed)


def test_template_with_other_wiring_rules_stops():
    slices = load_slices(ROOT / "params" / "slice.toml")
    changed = dataclasses.replace(slices, wiring=dataclasses.replace(slices.wiring, via=0.20))
    with pytest.raises(TilerError, match="via of 0.2 um"):
        template_from_slice(changed)


# PLACEMENT
def test_pattern_is_end_cap_bits_tap_bit_end_cap(cells):
    _, placed, width = tiled(cells, template(bits=3))
    assert [p.cell for p in placed] == ["ug_endcap", BIT, BIT, BIT, "ug_tap", BIT, "ug_endcap"]
    assert [p.orientation for p in placed][-1] == "FN"
    assert width == pytest.approx(0.96 * 3 + 9.6 * 4)


def test_wider_pitch_is_filled(cells):
    _, placed, _ = tiled(cells, template(bits=1, pitch=9.6 + 7 * SITE))
    assert [p.cell for p in placed][1:5] == [BIT, "ug_fill_4", "ug_fill_2", "ug_fill_1"]


def test_pitch_just_under_the_bit_stops(cells):
    with pytest.raises(TilerError, match="narrower than"):
        tiled(cells, template(pitch=9.6 - SITE))


# CONNECTION TABLE
def test_table_and_placements_agree(cells):
    _, placed, _ = tiled(cells, template())
    table = connection_table(placed)
    nets = check_connections(table, placed)
    assert {instance for instance, _ in nets} == {p.instance for p in placed}
    assert nets["bit1", "D"] == "Q0" and nets["bit0", "D"] == "D" and nets["bit2", "Q"] == "Q2"
    schematic = array_schematic(table, placed)
    assert [line.split()[0][1:] for line in schematic.splitlines() if line.startswith("X")] == \
        [p.instance for p in placed]
    verilog = array_verilog(table, placed)
    assert "ug_dfrq_1 bit2 (.D(Q1), .CLK(CLK), .RESET_B(RESET_B), .Q(Q2));" in verilog


def test_table_naming_a_missing_instance_stops(cells):
    _, placed, _ = tiled(cells, template())
    table = connection_table(placed) + [("bit9", "D", "Q8")]
    with pytest.raises(TilerError, match="names bit9, which is not placed"):
        check_connections(table, placed)


def test_table_naming_a_missing_pin_stops(cells):
    _, placed, _ = tiled(cells, template())
    table = [row if row[:2] != ("bit1", "D") else ("bit1", "SI", "Q0") for row in connection_table(placed)]
    with pytest.raises(TilerError, match="pin SI of bit1"):
        check_connections(table, placed)


def test_pin_left_out_of_the_table_stops(cells):
    _, placed, _ = tiled(cells, template())
    table = [row for row in connection_table(placed) if row[:2] != ("tap0", "VSS")]
    with pytest.raises(TilerError, match="tap0 .* has no net on VSS"):
        check_connections(table, placed)


def test_pin_connected_twice_stops(cells):
    _, placed, _ = tiled(cells, template())
    table = connection_table(placed) + [("bit0", "CLK", "RESET_B")]
    with pytest.raises(TilerError, match="bit0.CLK is connected twice"):
        check_connections(table, placed)


def test_instance_missing_from_the_table_stops(cells):
    _, placed, _ = tiled(cells, template())
    table = [row for row in connection_table(placed) if row[0] != "bit1"]
    with pytest.raises(TilerError, match="bit1 .* has no net"):
        check_connections(table, placed)


# LABELS
def test_every_label_lies_on_its_metal(cells):
    path, _, _ = built(cells, template())
    assert stray_labels(path) == []
    layout = db.Layout()
    layout.read(str(path))
    names = {shape.text_string for layer in ((8, 25), (30, 25))
             for shape in layout.cell(NAME).shapes(layout.layer(*layer)).each() if shape.is_text()}
    assert names == {"D", "CLK", "RESET_B", "Q0", "Q1", "Q2", "VDD", "VSS"}


def test_label_just_off_its_metal_is_found(cells):
    path, _, _ = built(cells, template())
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(NAME)
    spine = 2.31 + 0.1 + 0.005     # just above the CLK spine's top edge
    top.shapes(layout.layer(30, 25)).insert(db.DText("CLK", db.DTrans(db.DVector(20.0, spine))))
    layout.write(str(path))
    assert stray_labels(path) == [("CLK", 20.0, spine)]


def test_label_on_another_metal_is_found(cells):
    path, _, _ = built(cells, template())
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(NAME)
    top.shapes(layout.layer(8, 25)).insert(db.DText("CLK", db.DTrans(db.DVector(20.0, 2.31))))
    layout.write(str(path))
    assert [name for name, _, _ in stray_labels(path)] == ["CLK"]


def test_garbled_gds_stops():
    with pytest.raises(TilerError, match="not a readable GDS"):
        stray_labels(CASES / "garbled_array.stream")


def test_gds_without_labels_stops(tmp_path):
    layout = db.Layout()
    layout.create_cell(NAME)
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(TilerError, match="has no label"):
        stray_labels(tmp_path / "bare.gds")


# WIRING
def test_tracks_at_width_plus_space_pass_and_closer_stop():
    check_tracks([1.47, 1.88], HEIGHT)
    with pytest.raises(TilerError, match="apart"):
        check_tracks([1.88, 1.475], HEIGHT)


def test_drop_stacks_on_a_pin_that_reaches_the_track():
    via1, metal2, via2 = drop(BIT_PINS["D"], 1.47)
    assert via1 == via2 == (1.73, 1.375, 1.92, 1.565)
    assert (metal2[3] - metal2[1]) * (metal2[2] - metal2[0]) >= 0.144


def test_drop_on_a_pin_too_narrow_for_via1_stops():
    with pytest.raises(TilerError, match="cannot hold Via1"):
        drop((1.72, 1.23, 1.925, 3.39), 1.47)


def test_drop_ends_on_the_pin_below_the_track():
    via1, metal2, via2 = drop(BIT_PINS["RESET_B"], 3.57)
    assert via1[3] == pytest.approx(3.39 - 0.05)
    assert metal2[1] <= via1[1] - 0.05 and metal2[3] >= via2[3] + 0.05


# TIE DISTANCE
def test_worst_bit_is_the_greatest_in_both_orders(cells):
    footprints, placed, _ = tiled(cells, template(bits=3))
    forward = tie_distances(placed, footprints, HEIGHT, ("ug_tap", "ug_endcap"))
    backward = tie_distances(placed[::-1], footprints, HEIGHT, ("ug_tap", "ug_endcap"))
    assert max(forward) == max(backward)
    assert max(forward)[1] == "bit1"


def test_no_tie_of_a_well_stops(cells):
    footprints, placed, _ = tiled(cells, template())
    with pytest.raises(TilerError, match="no tie"):
        tie_distances(placed, footprints, HEIGHT, ("ug_fill_1",))


# LOGIC VECTORS
def shifted(vectors, bits):
    levels = {"D": 0, "CLK": 0, "RESET_B": 0}
    state, seen = [0] * bits, [set() for _ in range(bits)]
    for vector in vectors:
        words = dict(word.split("=") for word in vector.split())
        assert len(words) == 1, "one input moves in each vector"
        pin, level = next(iter(words.items()))
        rising = pin == "CLK" and level == "1" and levels["CLK"] == 0
        levels[pin] = int(level)
        if not levels["RESET_B"]:
            state = [0] * bits
        elif rising:
            state = [levels["D"], *state[:-1]]
        for index, value in enumerate(state):
            seen[index].add(value)
    return seen


def test_vectors_start_with_the_clear():
    assert array_vectors(5)[:2] == ["RESET_B=0", "RESET_B=1"]


def test_vectors_give_every_bit_both_levels():
    for bits in (2, 5, 6):
        assert all(levels == {0, 1} for levels in shifted(array_vectors(bits), bits))

