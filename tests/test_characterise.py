import os
import shutil
import tomllib

import pytest

from conftest import CASES, ROOT, band_time, set_value
from ugvale.__main__ import main
from ugvale.cells.table import CELLS, ENDCAP, FILLS, SUPPLY, TAP, Cell, Pin
from ugvale.characterise.arcs import ArcError, arcs, evaluate, input_states, when, worst
from ugvale.characterise.decks import LEAD_NS, POINT_FIGURES, DeckError, subckt_ports, table_deck
from ugvale.characterise.edge import RAMP, load_edge
from ugvale.characterise.liberty import library
from ugvale.characterise.measure import (ArcResult, CharacteriseError, Table, assemble, check_slew_range,
                                         edge_figures, parse_points, parse_states, slowest)
from ugvale.characterise.settings import lef_area, load_glue, load_grids
from ugvale.params import ParamsError, load_sizing

GRID = {"slew_ns": [0.1, 0.4], "load_pf": [0.001, 0.01], "settle_ns": 1.0, "settle_ns_per_pf": 100}


def gate(name, function, inputs="AB"):
    pins = tuple(Pin(pin, "input", "signal") for pin in inputs)
    return Cell(name, "", {}, (*pins, Pin("Y", "output", "signal"), *SUPPLY), {"Y": function}, ())


# ARCS
def test_arcs_of_library_cells():
    inverter, = arcs(CELLS["ug_inv_1"])
    buffer, = arcs(CELLS["ug_bufclk_1"])
    assert (inverter.pin, inverter.output, inverter.sense, inverter.states) == ("A", "Y", "negative_unate", ((),))
    assert buffer.sense == "positive_unate"


def test_arcs_find_side_states():
    nand_a, nand_b = arcs(gate("nand2", "!(A * B)"))
    assert nand_a.states == ((("B", 1),),) and nand_a.sense == "negative_unate"
    xor_a, _ = arcs(gate("xor2", "(A ^ B)"))
    assert xor_a.sense == "non_unate" and len(xor_a.states) == 2


def test_function_of_an_unknown_pin_fails():
    with pytest.raises(ArcError, match="cannot be evaluated"):
        evaluate("!(A * C)", {"A": 1, "B": 0})


def test_cell_with_no_switching_input_fails():
    with pytest.raises(ArcError, match="no input switches"):
        arcs(gate("tie", "(A + !A)", "A"))


def test_states_and_conditions():
    assert input_states(gate("nand2", "!(A * B)"))[1] == (("A", 0), ("B", 1))
    assert when((("A", 0), ("B", 1))) == "!A & B"


# WORST STATE
def test_worst_takes_the_larger_in_either_order():
    assert worst({"low": 1.0, "high": 2.0}) == ("high", 2.0)
    assert worst({"high": 2.0, "low": 1.0}) == ("high", 2.0)
    with pytest.raises(ArcError, match="no figure"):
        worst({})


def test_slowest_state_gives_its_own_slew():
    fast = {"delay": 0.10, "slew": 0.30, "energy": 1.0}
    slow = {"delay": 0.20, "slew": 0.05, "energy": 3.0}
    for candidates in ({"b0": fast, "b1": slow}, {"b1": slow, "b0": fast}):
        assert slowest(candidates) == ("b1", slow)


def point_figures(delay, energy=1.0):
    edge = {"delay": delay, "slew": delay / 2, "energy": energy}
    return {"rise": edge, "fall": dict(edge)}, {"rise": 0.002, "fall": 0.002}


def test_assemble_takes_the_slower_state_at_each_point():
    nand_a = arcs(gate("nand2", "!(A * B)"))[0]
    first = {(row, column): point_figures(0.1 + row) for row in range(2) for column in range(2)}
    second = {(row, column): point_figures(0.5 if column else 0.05, 3.0) for row in range(2) for column in range(2)}
    for order in ((("x", first), ("y", second)), (("y", second), ("x", first))):
        result, _ = assemble(nand_a, dict(order), GRID)
        assert result.tables["cell_rise"].values == [[0.1, 0.5], [1.1, 1.1]]
        assert result.tables["rise_transition"].values == [[0.05, 0.25], [0.55, 0.55]]
        assert result.tables["rise_power"].values == [[2.0, 2.0], [2.0, 2.0]]


# SLEW RANGE
def arc_with_slew(value):
    table = Table(GRID["slew_ns"], GRID["load_pf"], [[0.05, 0.2], [0.1, value]])
    return ArcResult(None, {"rise_transition": table, "fall_transition": table})


def test_output_slew_on_the_last_index_passes():
    check_slew_range(arc_with_slew(0.4), GRID, "case")


def test_output_slew_just_past_the_last_index_fails():
    with pytest.raises(CharacteriseError, match="past the largest slew index"):
        check_slew_range(arc_with_slew(0.401), GRID, "case")


# DRIVER EDGE
TAILED = load_edge("tailed", CASES / "edge_tailed.toml")


def pwl_waves(deck):
    """Each PWL of a deck's alter lines as a list of (ns, volts)."""
    waves = []
    for line in deck.splitlines():
        if line.startswith("alter @v") and "[pwl]" in line:
            numbers = [float(value) for value in line.split("[ ")[1].split(" ]")[0].split()]
            waves.append([(time * 1e9, level) for time, level in zip(numbers[::2], numbers[1::2])])
    return waves


@pytest.mark.parametrize("edge", [RAMP, TAILED], ids=["ramp", "tailed"])
def test_table_deck_drives_the_pin_with_the_edge(edge):
    corner = load_sizing().corners["tt"]
    inverter = CELLS["ug_inv_1"]
    arc, = arcs(inverter)
    deck = table_deck(inverter.name, ["A", "Y", "VDD", "VSS"], inverter.function["Y"], arc, (), corner, GRID,
                      "cell.spice", edge)
    waves = pwl_waves(deck)
    assert len(waves) == len(GRID["slew_ns"]) * len(GRID["load_pf"])
    for index, wave in enumerate(waves):
        slew, load = GRID["slew_ns"][index // 2], GRID["load_pf"][index % 2]
        window = edge.span * slew + GRID["settle_ns"] + GRID["settle_ns_per_pf"] * load
        count = len(edge.points)
        rising, falling = wave[1:1 + count], wave[1 + count:]
        assert len(falling) == count
        assert rising[0][0] == pytest.approx(LEAD_NS, abs=1e-6)
        assert falling[0][0] == pytest.approx(LEAD_NS + window, rel=1e-5)
        assert band_time(rising, 0, corner.vdd) == pytest.approx(slew, rel=1e-4)
        assert band_time(falling, corner.vdd, 0) == pytest.approx(slew, rel=1e-4)


# LOG PARSING
def point_line(row, column, values=None):
    values = values or ["1e-10", "5e-11", "-1e-15", "-1e-11", "0.65", "-2e-15"] * 2
    return f"POINT {row} {column} fall " + " ".join(values)


def test_points_are_read():
    log = "\n".join(point_line(row, column) for row in range(2) for column in range(2))
    points = parse_points(log, GRID, "case")
    rises_first, edges = points[1, 1]
    assert not rises_first and edges[1]["delay"] == 1e-10 and list(edges[0]) == list(POINT_FIGURES)


def test_missing_point_fails():
    log = "\n".join(point_line(row, column) for row, column in ((0, 0), (0, 1), (1, 0)))
    with pytest.raises(CharacteriseError, match="1 grid points have no figures"):
        parse_points(log, GRID, "case")


def test_point_with_a_missing_measure_fails():
    short = point_line(0, 0).rsplit(" ", 1)[0]
    with pytest.raises(CharacteriseError, match="unparsed line"):
        parse_points(short, GRID, "case")
    with pytest.raises(CharacteriseError, match="unparsed line"):
        parse_points(point_line(0, 0, ["1e-10", "nonsense"] * 6), GRID, "case")


def test_leakage_states_are_read_and_summed():
    states = [(("A", 0),), (("A", 1),)]
    powers = parse_states("STATE 0 -1e-11 0\nSTATE 1 -2e-11 -1e-12\n", states, 0.5, "case")
    assert powers == pytest.approx({0: 5.0, 1: 10.5})


def test_leakage_with_a_missing_or_garbled_state_fails():
    states = [(("A", 0),), (("A", 1),)]
    with pytest.raises(CharacteriseError, match="1 input states"):
        parse_states("STATE 0 -1e-11 0\n", states, 0.5, "case")
    with pytest.raises(CharacteriseError, match="unparsed line"):
        parse_states("STATE 0 -1e-11\nSTATE 1 -1e-11 0\n", states, 0.5, "case")
    with pytest.raises(CharacteriseError, match="not positive"):
        parse_states("STATE 0 1e-11 0\nSTATE 1 -1e-11 0\n", states, 0.5, "case")


# EDGE FIGURES
def edges(level=0.0, delay=1e-10):
    rise = {"delay": 1e-10, "slew": 8e-11, "charge": -2e-15, "tail": -1e-11, "level": 0.5, "pin_charge": -1e-15}
    fall = {"delay": delay, "slew": 6e-11, "charge": -1e-16, "tail": -2e-11, "level": level, "pin_charge": 1e-15}
    return True, [rise, fall]


def test_energy_leaves_out_leakage_and_the_load_on_a_rise():
    figures, pin = edge_figures(edges(), 0.002, 10.0, 0.5, "case")
    # Rise: 0.5 V * 2 fC less 0.5 V * 10 pA * 10 ns less 2 fF * 0.25 V2
    assert figures["rise"]["energy"] == pytest.approx(1e-3 - 5e-8 - 5e-4)
    assert figures["fall"]["energy"] == pytest.approx(5e-5 - 1e-7)
    assert pin == pytest.approx({"rise": 0.002, "fall": 0.002})


def test_unsettled_output_fails():
    with pytest.raises(CharacteriseError, match="not settled"):
        edge_figures(edges(level=0.011), 0.002, 10.0, 0.5, "case")
    edge_figures(edges(level=0.0099), 0.002, 10.0, 0.5, "case")


def test_negative_delay_fails():
    with pytest.raises(CharacteriseError, match="not positive"):
        edge_figures(edges(delay=-1e-12), 0.002, 10.0, 0.5, "case")


# SETTINGS AND NETLISTS
def test_grid_index_must_rise(params):
    set_value(params / "characterise.toml", "grid.tt", "slew_ns", "[0.02, 0.22, 0.07, 0.75, 2.5]")
    with pytest.raises(ParamsError, match="must rise"):
        load_grids(["tt"], params / "characterise.toml")


def test_missing_grid_fails(params):
    with pytest.raises(ParamsError, match=r"\[grid.nokit\] table is missing"):
        load_grids(["nokit"], params / "characterise.toml")


def test_lef_area():
    assert lef_area(ROOT / "lef" / "ug_inv_1.lef", "ug_inv_1") == pytest.approx(1.44 * 4.62)
    with pytest.raises(ParamsError, match="no SIZE for ug_bufclk_1"):
        lef_area(ROOT / "lef" / "ug_inv_1.lef", "ug_bufclk_1")


def test_netlist_without_the_cell_fails():
    with pytest.raises(DeckError, match="no subcircuit ug_inv_1"):
        subckt_ports("* empty\n", "ug_inv_1")


# FAILED RUNS
@pytest.fixture
def build(tmp_path):
    """A build folder with LEF and, as netlists, the committed schematics."""
    folder = tmp_path / "build"
    (folder / "lef").mkdir(parents=True)
    (folder / "extracted").mkdir()
    (folder / "lib").mkdir()
    for name in CELLS:
        shutil.copy(ROOT / "lef" / f"{name}.lef", folder / "lef")
        shutil.copy(ROOT / "cells" / f"{name}.spice", folder / "extracted")
    for name in (TAP.name, ENDCAP.name, *FILLS):
        shutil.copy(ROOT / "lef" / f"{name}.lef", folder / "lef")
    (folder / "lib" / "ugvale_tt.lib").write_text("/* an older library */\n")
    return folder


def characterise_fails(build, capsys, message):
    assert main(["--build", str(build), "characterise", "--corner", "tt"]) == 2
    assert message in capsys.readouterr().err
    assert sorted(path.name for path in (build / "lib").iterdir()) == []


def test_garbled_netlist_leaves_no_liberty(build, capsys):
    shutil.copy(CASES / "garbled_netlist.spice", build / "extracted" / "ug_inv_1.spice")
    characterise_fails(build, capsys, "ngspice failed")


def test_missing_netlist_leaves_no_liberty(build, capsys):
    (build / "extracted" / "ug_bufclk_1.spice").unlink()
    characterise_fails(build, capsys, "no extracted netlist")


def test_crashed_ngspice_leaves_no_liberty(build, capsys, tmp_path, monkeypatch):
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'segmentation fault'\nexit 139\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    characterise_fails(build, capsys, "exit 139")


def test_missing_model_file_leaves_no_liberty(build, capsys, tmp_path, monkeypatch):
    source = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice"
    kit.mkdir(parents=True)
    shutil.copy(os.path.join(source, ".spiceinit"), kit)
    shutil.copytree(os.path.join(source, "osdi"), kit / "osdi")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    characterise_fails(build, capsys, "Could not find library file cornerMOSlv.lib")


def test_glue_configuration_corners_match_the_parameters():
    cells, corners = load_glue()
    corners["tt"] = load_sizing().corners["tt"]
    found = {}
    for name in ("glue_typ", "glue"):
        with open(ROOT / "signoff" / f"{name}.toml", "rb") as handle:
            configuration = tomllib.load(handle)
        assert configuration["library"]["cells"] == cells
        for corner in configuration["corner"]:
            assert corner["name"] not in found
            found[corner["name"]] = corner
    assert set(found) == set(corners)
    for name, corner in corners.items():
        assert (found[name]["process"], found[name]["vdd"], found[name]["temp"]) == \
            (corner.process, pytest.approx(corner.vdd), pytest.approx(corner.temp))
        assert found[name]["lib"] == [f"build/lib/glue_{name}.lib"]


def test_garbled_register_netlist_leaves_no_liberty(build, capsys):
    path = build / "extracted" / "ug_dfrq_1.spice"
    path.write_text(path.read_text().replace(" l=0.13u", " l=", 1))
    characterise_fails(build, capsys, "ngspice failed")


def test_crashed_constraint_search_leaves_no_liberty(build, capsys, tmp_path, monkeypatch):
    # ngspice runs every deck but the constraint searches, which crash as a segmentation fault would
    real = shutil.which("ngspice")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\nif grep -q UNMEASURED \"$2\"; then echo 'segmentation fault'; exit 139; fi\n"
                    f"exec {real} \"$@\"\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}{os.pathsep}{os.environ['PATH']}")
    characterise_fails(build, capsys, "exit 139")


def test_missing_edge_leaves_no_liberty(build, params, capsys):
    path = params / "characterise.toml"
    path.write_text(path.read_text().replace("[edge.ugvale]", "[edge.other]"))
    assert main(["--params", str(params), "--build", str(build), "characterise", "--corner", "tt"]) == 2
    assert "[edge.ugvale] table is missing" in capsys.readouterr().err
    assert sorted(path.name for path in (build / "lib").iterdir()) == []


def test_library_header_names_the_edge():
    corner = load_sizing().corners["ss"]
    edge = load_edge("tailed", CASES / "edge_tailed.toml")
    text = library("ugvale", corner, GRID, [], "a test", edge)
    assert ("each input driven by the edge of params/characterise.toml [edge.tailed], the falling output of "
            "ug_inv_1 into 4 x ug_inv_1 A at ss, mirrored for the other direction and scaled so that its "
            "20% to 80% time is the index slew.") in text
    assert "straight ramp" not in text


def test_register_without_its_settle_time_fails(build, params, capsys):
    path = params / "characterise.toml"
    path.write_text(path.read_text().replace("register_settle_ns = 2.5\n", ""))
    assert main(["--params", str(params), "--build", str(build), "characterise", "--corner", "tt"]) == 2
    assert "registers need register_settle_ns" in capsys.readouterr().err
    assert sorted(path.name for path in (build / "lib").iterdir()) == []
