import tomllib

import pytest

from conftest import CASES, set_value
from ugvale.__main__ import main
from ugvale.explore import main as explore_main
from ugvale.explore.inputs import floor_differences, load_inputs
from ugvale.explore.run import ExploreError
from ugvale.params import ParamsError, load_canvas, load_sizing

SAME = CASES / "path_floor_same_cells.toml"
OTHER = CASES / "path_floor_other_canvas.toml"


def with_floor(params, case):
    explore = params / "explore.toml"
    explore.write_text(explore.read_text() + "\n" + case.read_text())
    return load_inputs(explore)


def match(params, case=SAME):
    """Set the copy's canvas and widths to those of the record, so the tests do not follow params/."""
    record = tomllib.loads(case.read_text())["path_floor"]
    for key in ("row_height_um", "rail_width_um"):
        set_value(params / "canvas.toml", None, key, record[key])
    for circuit in ("inv", "nand2", "nor2"):
        for key in ("wn_um", "wp_um"):
            set_value(params / "sizing.toml", circuit, key, record[circuit][key])
    return record


def found(params, inputs):
    return floor_differences(inputs.path_floor_on, load_canvas(params / "canvas.toml"),
                             load_sizing(params / "sizing.toml"), "canvas", "sizing")


def run(params, tmp_path, *extra):
    return main(["--params", str(params), "--build", str(tmp_path / "build"), "explore", *extra])


@pytest.fixture
def no_sweep(monkeypatch):
    """A run that passes the comparison meets this stand-in instead of ngspice."""
    def stand_in(*arguments):
        raise ExploreError("sweep reached")
    monkeypatch.setattr(explore_main, "check", stand_in)
    monkeypatch.setattr(explore_main, "explore", stand_in)


# COMPARISON
def test_floor_on_the_same_cells_passes(params):
    match(params)
    inputs = with_floor(params, SAME)
    assert inputs.path_floor_v == 0.70
    assert found(params, inputs) == []


@pytest.mark.parametrize("offset, stops", [(0.0026, True), (-0.0026, True), (0.0024, False), (-0.0024, False)])
@pytest.mark.parametrize("circuit, key, kind", [("nand2", "wn_um", "NMOS"), ("nor2", "wp_um", "PMOS")])
def test_width_past_half_a_grid_step_stops(params, circuit, key, kind, offset, stops):
    record = match(params)
    set_value(params / "sizing.toml", circuit, key, round(record[circuit][key] + offset, 6))
    lines = found(params, with_floor(params, SAME))
    assert lines == ([f"{circuit} {kind} {record[circuit][key]:g} um (sizing has "
                      f"{round(record[circuit][key] + offset, 6):g} um)"] if stops else [])


@pytest.mark.parametrize("offset, stops", [(0.0026, True), (-0.0026, True), (0.0024, False), (-0.0024, False)])
@pytest.mark.parametrize("key, word", [("row_height_um", "row"), ("rail_width_um", "rails")])
def test_row_or_rail_past_half_a_grid_step_stops(params, key, word, offset, stops):
    record = match(params)
    set_value(params / "canvas.toml", None, key, round(record[key] + offset, 6))
    lines = found(params, with_floor(params, SAME))
    assert len(lines) == (1 if stops else 0)
    assert all(f"{record[key]:g} um {word}" in line for line in lines)


def test_floor_on_another_canvas_names_row_and_rails(params):
    match(params, SAME)
    lines = found(params, with_floor(params, OTHER))
    assert lines == ["a 4.62 um row (canvas has 5.46 um)", "0.52 um rails (canvas has 1.12 um)"]


# RECORD
@pytest.mark.parametrize("case, message", [
    ("path_floor_unrecorded.toml", "'row_height_um' is missing"),
    ("path_floor_garbled.toml", "'row_height_um' must be a number"),
    ("path_floor_without_nor2.toml", "nor2 widths that the floor was measured on are missing"),
])
def test_missing_or_garbled_record_fails(params, case, message):
    with pytest.raises(ParamsError, match=message):
        with_floor(params, CASES / case)


def test_bare_path_floor_v_fails(params):
    explore = params / "explore.toml"
    explore.write_text("path_floor_v = 0.70\n" + explore.read_text())
    with pytest.raises(ParamsError, match=r"'path_floor_v' must be 'vdd_v' in \[path_floor\]"):
        load_inputs(explore)


def test_no_floor_has_no_record(params):
    inputs = load_inputs(params / "explore.toml")
    assert inputs.path_floor_v is None and inputs.path_floor_on is None


# EXPLORE AND ITS CHECK
@pytest.mark.parametrize("extra", [("--check",), ()])
def test_floor_on_another_canvas_stops_before_any_run(params, tmp_path, capsys, no_sweep, extra):
    match(params, SAME)
    with_floor(params, OTHER)
    assert run(params, tmp_path, *extra) == 2
    error = capsys.readouterr().err
    assert error.startswith("ugvale: explore: the path floor of 0.7 V was measured on a 4.62 um row")
    assert "0.52 um rails" in error and "one grid step below" in error
    assert "sweep reached" not in error


def test_floor_on_the_same_cells_reaches_the_sweep(params, tmp_path, capsys, no_sweep):
    match(params)
    with_floor(params, SAME)
    assert run(params, tmp_path, "--check") == 2
    assert capsys.readouterr().err == "ugvale: explore: sweep reached\n"


def test_changed_width_stops_the_check(params, tmp_path, capsys, no_sweep):
    match(params)
    with_floor(params, SAME)
    set_value(params / "sizing.toml", "inv", "wp_um", 0.93)
    assert run(params, tmp_path, "--check") == 2
    assert "inv PMOS 0.88 um" in capsys.readouterr().err


def test_unrecorded_floor_stops_the_check(params, tmp_path, capsys, no_sweep):
    (params / "explore.toml").write_text((params / "explore.toml").read_text() + "\n"
                                         + (CASES / "path_floor_unrecorded.toml").read_text())
    assert run(params, tmp_path, "--check") == 2
    assert "'row_height_um' is missing" in capsys.readouterr().err
