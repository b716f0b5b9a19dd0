import itertools
import tomllib

import klayout.db as db
import pytest

from conftest import CASES
from ugvale.cells.array import (ORIENTATIONS, Footprint, array_pins, array_schematic, array_signoff,
                                array_vectors, array_verilog,
                                check_tiling, de_bruijn, farthest_gap, junctions, load_footprints, read_footprint,
                                row_names, row_placements, segment_row, tap_distances, tiling)
from ugvale.cells.lef import LefError, in_port_order
from ugvale.cells.table import CENTRAL_CELLS, TAP, CellError

CELLS = list(CENTRAL_CELLS)


def case_footprints():
    with open(CASES / "array_footprints.toml", "rb") as handle:
        table = tomllib.load(handle)
    footprints = {name: Footprint(entry["width"], {"nwell": [tuple(box) for box in entry["nwell"]],
                                                   "substrate": [tuple(box) for box in entry["substrate"]]}, {})
                  for name, entry in table.items() if isinstance(entry, dict)}
    return footprints, table["height"], table["tap_distance"]


@pytest.fixture(scope="module")
def tiled():
    footprints, height, limit = case_footprints()
    return tiling(CELLS, footprints, limit), footprints, height, limit


def rows_of(placed):
    return {row: [p for p in sorted(placed, key=lambda p: p.column) if p.row == row] for row in range(4)}


def rebuilt(rows):
    """Placements of rows of cell names, each row left to right from x = 0."""
    footprints, _, _ = case_footprints()
    return [placement for row, names in rows.items() for placement in row_placements(names, row, footprints)]


# SEQUENCE
def test_de_bruijn_holds_every_ordered_pair_once():
    cycle = de_bruijn(CELLS)
    pairs = [(cycle[index], cycle[(index + 1) % len(cycle)]) for index in range(len(cycle))]
    assert len(pairs) == 25
    assert set(pairs) == set(itertools.product(CELLS, repeat=2))


def test_mirrored_row_turns_its_pairs_round():
    assert junctions(["a", "b", TAP.name, "c"], "N") == [("a", "b")]
    assert junctions(["a", "b", TAP.name, "c"], "FN") == [("b", "a")]
    assert junctions(["a", "b"], "S") == [("b", "a")]


def test_cut_repeats_the_cell_so_no_pair_is_lost():
    segments = segment_row(list("abcab"), lambda segment: len(segment) <= 3)
    assert segments == [["a", "b", "c"], ["c", "a", "b"]]
    names = row_names(segments)
    assert names[0] == names[-1] == TAP.name
    assert set(junctions(names, "N")) == {("a", "b"), ("b", "c"), ("c", "a")}


def test_pair_that_fits_nowhere_stops():
    with pytest.raises(CellError, match="beyond the tap distance"):
        segment_row(list("ab"), lambda segment: len(segment) < 2)


# TAP DISTANCE
def test_farthest_gap_between_two_ties():
    assert farthest_gap((2.0, 8.0), [(0.0, 1.0), (11.0, 12.0)]) == pytest.approx(5.0)
    assert farthest_gap((2.0, 4.0), [(0.0, 1.0), (11.0, 12.0)]) == pytest.approx(3.0)


def test_farthest_gap_takes_the_greater_side_in_either_order():
    ties = [(0.0, 1.0), (20.0, 21.0)]
    assert farthest_gap((1.5, 3.0), ties) == farthest_gap((1.5, 3.0), ties[::-1]) == pytest.approx(2.0)
    assert farthest_gap((17.0, 19.0), ties) == farthest_gap((17.0, 19.0), ties[::-1]) == pytest.approx(3.0)
    assert farthest_gap((22.0, 30.0), ties) == pytest.approx(9.0)


def test_worst_distance_is_the_greatest_in_both_orders():
    footprints, height, limit = case_footprints()
    near, far = ["ug_inv_1"], ["ug_dfrq_1", "ug_dfrq_1"]
    for segments in ([near, far], [far, near]):
        placed = [p for row in range(4) for p in row_placements(row_names(segments), row, footprints)]
        distances = tap_distances(placed, footprints, height)
        worst = max(distances, key=lambda item: item[0])
        assert worst[1].cell == "ug_dfrq_1"
        assert worst[0] == max(distance for distance, _, _ in distances)


def test_row_without_a_tie_stops():
    footprints, height, _ = case_footprints()
    with pytest.raises(CellError, match="no tie"):
        tap_distances(row_placements(["ug_inv_1", "ug_mux2_1"], 0, footprints), footprints, height)


# TILING
def test_every_row_abuts_every_ordered_pair(tiled):
    placed, _, _, _ = tiled
    wanted = set(itertools.product(CELLS, repeat=2))
    for row, members in rows_of(placed).items():
        assert members[0].orientation == ORIENTATIONS[row]
        assert set(junctions([p.cell for p in members], ORIENTATIONS[row])) == wanted


def test_every_diffusion_within_the_tap_distance(tiled):
    placed, footprints, height, limit = tiled
    distances = tap_distances(placed, footprints, height)
    assert len(distances) == 2 * sum(1 for p in placed if p.cell != TAP.name)
    assert max(distance for distance, _, _ in distances) <= limit
    # the array tests the limit: one more site between two taps would pass it
    assert max(distance for distance, _, _ in distances) > limit - 0.48


def test_rows_are_equally_wide_with_a_tap_at_each_end(tiled):
    placed, footprints, _, _ = tiled
    widths = {row: round(sum(footprints[p.cell].width for p in members), 4) for row, members in rows_of(placed).items()}
    assert len(set(widths.values())) == 1
    assert [members[0].cell for members in rows_of(placed).values()] == [TAP.name] * 4
    assert [members[-1].cell for members in rows_of(placed).values()] == [TAP.name] * 4


def test_check_passes_the_tiling_at_its_worst_distance(tiled):
    placed, footprints, height, limit = tiled
    worst = check_tiling(placed, CELLS, footprints, height, limit)
    assert check_tiling(placed, CELLS, footprints, height, worst[0])[0] == worst[0]


def test_check_stops_just_past_the_limit(tiled):
    placed, footprints, height, limit = tiled
    worst = check_tiling(placed, CELLS, footprints, height, limit)
    with pytest.raises(CellError, match="from a tie, beyond"):
        check_tiling(placed, CELLS, footprints, height, worst[0] - 0.001)


def test_check_stops_on_one_tap_too_far(tiled):
    placed, footprints, height, limit = tiled
    rows = {row: [p.cell for p in members] for row, members in rows_of(placed).items()}
    inner = [index for index, name in enumerate(rows[2]) if name == TAP.name][1]
    rows[2] = rows[2][:inner] + rows[2][inner + 1:]
    with pytest.raises(CellError, match="row 2 .* beyond"):
        check_tiling(rebuilt(rows), CELLS, footprints, height, limit)


def test_check_stops_on_a_missing_pair(tiled):
    placed, footprints, height, limit = tiled
    rows = {row: [p.cell for p in members] for row, members in rows_of(placed).items()}
    names = rows[3]
    index = next(index for index in range(1, len(names) - 2)
                 if TAP.name not in names[index:index + 2]
                 and junctions(names, "N").count((names[index], names[index + 1])) == 1)
    missing = (names[index + 1], names[index])      # row 3 is mirrored
    rows[3] = names[:index + 1] + [TAP.name] + names[index + 1:]
    with pytest.raises(CellError, match=f"row 3 \\(S\\) has no {missing[0]} beside {missing[1]}"):
        check_tiling(rebuilt(rows), CELLS, footprints, height, limit)


def test_check_stops_on_a_missing_row(tiled):
    placed, footprints, height, limit = tiled
    with pytest.raises(CellError, match="needs the rows"):
        check_tiling([p for p in placed if p.row != 3], CELLS, footprints, height, limit)


# VIEWS
def test_schematic_and_verilog_name_the_same_ports(tiled):
    placed, _, _, _ = tiled
    ports = [name for _, name, _ in array_pins(placed)]
    assert len(ports) == len(set(ports))
    schematic = array_schematic(placed)
    listed = " ".join(line[2:] for line in schematic.splitlines() if line.startswith("+ ")).split()
    assert listed == ports + ["VDD", "VSS"]
    verilog = array_verilog(placed)
    for placement in placed:
        assert f"r{placement.row}_c{placement.column} " in schematic.replace("Xr", "r")
        assert f" r{placement.row}_c{placement.column} (" in verilog
    assert all(f"put {name}" in verilog for name in ports)


def test_lef_pins_follow_the_port_order():
    text = "MACRO m\n  PIN B\n    X ;\n  END B\n  PIN A\n    Y ;\n  END A\n  OBS\n  END\nEND m\n"
    ordered = in_port_order(text, ["A", "B"])
    assert ordered.index("PIN A") < ordered.index("PIN B") < ordered.index("OBS")
    assert in_port_order(text, ["B", "A"]) == text


@pytest.mark.parametrize("ports", [["A"], ["A", "B", "C"], ["A", "A"]])
def test_lef_pins_that_differ_from_the_ports_stop(ports):
    text = "MACRO m\n  PIN B\n  END B\n  PIN A\n  END A\nEND m\n"
    with pytest.raises(LefError):
        in_port_order(text, ports)


def test_lef_with_an_open_pin_stops():
    with pytest.raises(LefError):
        in_port_order("MACRO m\n  PIN A\n    X ;\nEND m\n", ["A"])


# DRAWN CELLS
def small_cell(path, labels):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("small")
    top.shapes(layout.layer(189, 4)).insert(db.DBox(0, 0, 1.44, 4.62))
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0.105, 0.29, 0.915, 1.07))
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0.105, 3.45, 0.915, 4.33))
    top.shapes(layout.layer(31, 0)).insert(db.DBox(-0.31, 2.31, 1.75, 4.93))
    top.shapes(layout.layer(8, 2)).insert(db.DBox(0.15, 0.74, 0.36, 3.88))
    for name in labels:
        top.shapes(layout.layer(8, 25)).insert(db.DText(name, db.DTrans(db.DVector(0.255, 2.31))))
    layout.write(str(path))
    return path


def test_footprint_of_a_drawn_cell(tmp_path):
    footprint = read_footprint(small_cell(tmp_path / "small.gds", ["A"]), ["A"])
    assert footprint.width == pytest.approx(1.44)
    assert footprint.diffusion == {"nwell": [(0.105, 3.45, 0.915, 4.33)], "substrate": [(0.105, 0.29, 0.915, 1.07)]}
    assert footprint.pins["A"] == ((0.15, 0.74, 0.36, 3.88), (0.255, 2.31))


def test_pin_without_its_label_stops(tmp_path):
    with pytest.raises(CellError, match="no Metal1 pin under the label of Y"):
        read_footprint(small_cell(tmp_path / "small.gds", ["A"]), ["A", "Y"])


def test_garbled_gds_stops():
    with pytest.raises(CellError, match="not a readable GDS"):
        read_footprint(CASES / "garbled_array.stream", ["A"])


def test_missing_gds_stops(tmp_path):
    with pytest.raises(CellError, match="no GDS of ug_inv_1"):
        load_footprints(tmp_path, CELLS)


# LOGIC VECTORS
def levels_by_step(placed):
    levels, steps = {}, []
    for row in array_vectors(placed):
        for word in row.split():
            pin, _, level = word.partition("=")
            levels[pin] = int(level)
        steps.append(dict(levels))
    return steps


def outputs(cell, pins, state):
    if cell == "ug_dfrq_1":
        return state
    return {"ug_inv_1": lambda: 1 - pins["A"], "ug_bufclk_1": lambda: pins["A"],
            "ug_mux2_1": lambda: pins["A1"] if pins["S"] else pins["A0"],
            "ug_xor2_1": lambda: pins["A"] ^ pins["B"]}[cell]()


def test_vectors_give_every_output_both_levels(tiled):
    placed, _, _, _ = tiled
    steps = levels_by_step(placed)
    for placement in placed:
        if placement.cell == TAP.name:
            continue
        inputs = [pin.name for pin in CENTRAL_CELLS[placement.cell].pins if pin.direction == "input"]
        state, seen, moved = None, set(), {name: set() for name in inputs}
        before = dict.fromkeys(inputs, 0)
        for levels in steps:
            pins = {name: levels.get(f"{name}_r{placement.row}_c{placement.column}", 0) for name in inputs}
            if placement.cell == "ug_dfrq_1":
                rising = pins["CLK"] and not before["CLK"]
                assert not (rising and pins["D"] != before["D"]), placement
                state = 0 if not pins["RESET_B"] else pins["D"] if rising else state
            seen.add(outputs(placement.cell, pins, state))
            for name in inputs:
                moved[name].add((before[name], pins[name]))
            before = pins
        assert seen == {0, 1}, placement
        assert all({(0, 1), (1, 0)} <= changes for changes in moved.values()), placement


def test_vectors_make_neighbours_differ(tiled):
    placed, _, _, _ = tiled
    first = levels_by_step(placed)[1]
    row = [p for p in placed if p.row == 0 and p.cell == "ug_inv_1"]
    values = {first.get(f"A_r0_c{p.column}", 0) for p in row}
    assert values == {0, 1}


def test_sign_off_entry_names_the_array_views(tiled):
    placed, _, _, _ = tiled
    entry = tomllib.loads(array_signoff(placed))["cell"][0]
    assert entry["row"] is False and entry["joined"] == ""
    assert entry["lef"] == "build/lef/ug_central_array.lef"
    assert entry["verilog"][0] == "build/verilog/ug_central_array.v"
    assert len(entry["vectors"]) == len(levels_by_step(placed))


def test_choice_is_the_same_for_either_order_of_the_cells(tiled):
    placed, footprints, height, limit = tiled
    again = tiling(CELLS[::-1], footprints, limit)
    width = {round(sum(footprints[p.cell].width for p in group if p.row == 0), 4) for group in (placed, again)}
    worst = {check_tiling(group, CELLS, footprints, height, limit)[0] for group in (placed, again)}
    assert len(width) == 1 and len(worst) == 1


def test_cell_without_its_boundary_stops(tmp_path):
    layout = db.Layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(1, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(CellError, match="no cell boundary"):
        read_footprint(tmp_path / "bare.gds", [])
