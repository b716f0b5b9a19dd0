import dataclasses
import math

import pytest

from conftest import CASES, set_value
from ugvale.explore.choose import ChoiceError, fastest, pick_length, pick_supply, slowest
from ugvale.explore.gates import Pair
from ugvale.explore.inputs import load_inputs
from ugvale.explore.search import Bounds, bounds, search
from ugvale.explore.sizing import differences, render
from ugvale.params import ParamsError, load_canvas

NS = 1e-9
BUDGET = 50 * NS


def supply(paths, floor_v=0.30, path_floor_v=None):
    return pick_supply(paths, BUDGET, floor_v, 0.10, path_floor_v, 1.2, 0.05)


# SUPPLY PICKER
def test_path_just_inside_budget_is_taken():
    assert supply({0.55: 60 * NS, 0.60: 49.9 * NS, 0.65: 40 * NS}) == (0.60, "sweep")


def test_path_just_over_budget_moves_up_a_point():
    assert supply({0.55: 60 * NS, 0.60: 50.4 * NS, 0.65: 40 * NS}) == (0.65, "sweep")


def test_missing_path_figure_fails():
    with pytest.raises(ChoiceError, match="no slow-corner path figure at 0.600"):
        supply({0.60: None, 0.65: 40 * NS})


def test_point_inside_the_floor_margin_is_passed_over():
    assert supply({0.35: 40 * NS, 0.40: 40 * NS}, floor_v=0.30) == (0.40, "sweep")


def test_no_point_meets_the_budget_fails():
    with pytest.raises(ChoiceError, match="meets the 50 ns path budget"):
        supply({0.60: 51 * NS, 0.65: math.inf})


def test_path_floor_above_the_sweep_wins():
    assert supply({0.60: 49 * NS, 0.65: 40 * NS}, path_floor_v=0.65) == (0.65, "path floor")


def test_path_floor_below_the_sweep_loses():
    assert supply({0.60: 52 * NS, 0.65: 40 * NS}, path_floor_v=0.55) == (0.65, "sweep")


@pytest.mark.parametrize("floor, message", [("0.65", "must be a voltage"), (-0.65, "must be positive"),
                                            (0.63, "not a point of the 50 mV grid")])
def test_bad_path_floor_fails(floor, message):
    with pytest.raises(ChoiceError, match=message):
        supply({0.60: 49 * NS, 0.65: 40 * NS}, path_floor_v=floor)


# LENGTH AND TEMPERATURES
class Figures:
    def __init__(self, energy, delay):
        self.worst_energy, self.worst_delay = energy, delay


def rows(first, second):
    return {0.13: {"inv": Figures(1.0, 1.0), "nand2": Figures(1.0, 2.0)},
            0.18: {"inv": Figures(*first), "nand2": Figures(*second)}}


@pytest.mark.parametrize("later, chosen", [((0.8, 1.1), 0.18), ((1.1, 1.0), 0.13)])
def test_length_takes_the_smaller_energy_delay_product(later, chosen):
    length, _ = pick_length(rows(later, (1.0, 2.0)), {0.13: True, 0.18: True})
    assert length == chosen


def test_length_whose_path_misses_the_budget_is_not_taken():
    length, _ = pick_length(rows((0.5, 1.0), (0.5, 2.0)), {0.13: True, 0.18: False})
    assert length == 0.13


def test_length_without_every_circuit_fails():
    table = rows((0.5, 1.0), (0.5, 2.0))
    del table[0.18]["nand2"]
    with pytest.raises(ChoiceError, match="lacks a test circuit"):
        pick_length(table, {0.13: True, 0.18: True})


@pytest.mark.parametrize("delays", [{-40: 2.0, 125: 1.0}, {125: 1.0, -40: 2.0}])
def test_slower_and_faster_temperature_in_either_order(delays):
    assert slowest(delays) == -40
    assert fastest(delays) == 125


def test_no_temperature_fails():
    with pytest.raises(ChoiceError, match="no temperature"):
        slowest({})


# WIDTH SEARCH
LIMITS = Bounds(minimum=0.78, room={"nmos": 1.53, "pmos": 1.53}, fingers=True, cells=("ug_inv_1",))


def run_search(ratio, limits=LIMITS, iterations=60):
    """ratio(pair) gives rise over fall; the fall delay is held at 1."""
    return search("test", lambda pair: (ratio(pair), 1.0), limits, 0.05, 1.10, 0.10, iterations)


@pytest.mark.parametrize("ratio, balanced", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_balance_limit_in_both_orders(ratio, balanced):
    found = run_search(lambda pair: ratio, iterations=1)
    assert found.balanced == balanced
    assert len(found.steps) == 1


def test_pmos_widens_until_balanced():
    found = run_search(lambda pair: 1.5 * 0.78 / pair.pmos)
    assert found.balanced
    assert found.chosen.pair == Pair(0.78, 1.08, 1)
    assert [step.pair.pmos for step in found.steps][:3] == [0.78, 0.83, 0.88]


def test_pmos_at_its_bound_raises_the_nmos():
    found = run_search(lambda pair: 2.4 * pair.nmos / pair.pmos if pair.nmos < 0.85 else 1.0)
    assert found.balanced
    assert found.steps[-1].pair.nmos == pytest.approx(0.86)
    assert "PMOS at its bound" in found.steps[-2].note
    assert found.steps[-2].pair.pmos == pytest.approx(1.53)


def test_rise_faster_than_fall_raises_the_nmos_at_once():
    found = run_search(lambda pair: 0.7 if pair.nmos < 1.0 else 1.0)
    assert found.balanced
    assert [step.pair for step in found.steps[:2]] == [Pair(0.78, 0.78, 1), Pair(0.86, 0.78, 1)]


def test_nmos_steps_over_the_gap_between_one_and_two_fingers():
    limits = Bounds(0.78, {"nmos": 1.0, "pmos": 1.0}, True, ("ug_inv_1",))
    found = run_search(lambda pair: 0.5 if pair.nmos < 1.5 else 1.0, limits)
    nmos = [step.pair.nmos for step in found.steps]
    assert nmos == [0.78, 0.86, 0.945, 1.56]
    assert found.chosen.pair == Pair(1.56, 1.56, 2)


def test_nor2_with_too_little_room_stops_at_the_top_of_the_set():
    limits = Bounds(0.78, {"nmos": 1.0, "pmos": 1.0}, True, ("ug_inv_1",))
    found = run_search(lambda pair: 3.0 * pair.nmos / pair.pmos, limits)
    assert found.end == "bound"
    assert not found.balanced
    assert "left the drawable set" in found.reason
    assert max(step.pair.nmos for step in found.steps) <= 2.0
    best = min(found.steps, key=lambda step: abs(step.ratio - 1))
    assert found.chosen is best


def test_without_fingers_the_search_stops_at_one_room():
    limits = Bounds(0.78, {"nmos": 1.14, "pmos": 1.14}, False, ("ug_bufclk_1",))
    found = run_search(lambda pair: 3.0, limits)
    assert found.end == "bound"
    assert all(step.pair.fingers == 1 for step in found.steps)


def test_iteration_limit_stops_the_search():
    found = run_search(lambda pair: 3.0, iterations=7)
    assert found.end == "count"
    assert len(found.steps) == 7


@pytest.mark.parametrize("ratios, best", [((1.3, 0.85), 0.85), ((0.7, 1.2), 1.2)])
def test_best_balanced_pair_in_either_order(ratios, best):
    values = iter(ratios)
    found = run_search(lambda pair: next(values), iterations=2)
    assert found.chosen.ratio == pytest.approx(best)


def test_bounds_take_the_tightest_room_of_the_users():
    canvas = load_canvas()
    limits = bounds("inv", canvas)
    assert limits.room == {"nmos": 1.08, "pmos": 1.08}
    assert limits.cells == ("ug_bufclk_1", "ug_dfrq_1", "ug_inv_1", "ug_mux2_1", "ug_xor2_1")
    assert not limits.fingers
    assert bounds("nor2", canvas).cells == ("ug_dfrq_1", "ug_mux2_1", "ug_xor2_1")


@pytest.mark.parametrize("tight", ["ug_dfrq_1", "ug_xor2_1"])
def test_bounds_follow_whichever_room_is_tightest(tight):
    canvas = load_canvas()
    rooms = {**canvas.room, tight: {"nmos": 0.85, "pmos": 0.80}}
    limits = bounds("nand2", dataclasses.replace(canvas, room=rooms))
    assert limits.room == {"nmos": 0.85, "pmos": 0.80}


# INPUTS
@pytest.mark.parametrize("value, message", [('"high"', "must be a number"), ("-0.65", "must be positive"),
                                            ("0.63", "not a point of the grid")])
def test_bad_path_floor_in_inputs_fails(params, value, message):
    explore = params / "explore.toml"
    explore.write_text(explore.read_text() + "\n" + (CASES / "path_floor_same_cells.toml").read_text())
    set_value(explore, "path_floor", "vdd_v", value)
    with pytest.raises(ParamsError, match=message):
        load_inputs(params / "explore.toml")


def test_missing_iteration_count_fails(params):
    text = (params / "explore.toml").read_text().replace("iterations = 60", "")
    (params / "explore.toml").write_text(text)
    with pytest.raises(ParamsError, match="'iterations' must be a whole number"):
        load_inputs(params / "explore.toml")


def test_garbled_inputs_fail():
    with pytest.raises(ParamsError, match="not valid TOML"):
        load_inputs(CASES / "sizing_garbled.toml")


def test_grid_runs_from_the_top_by_count(params):
    set_value(params / "explore.toml", None, "lowest_v", "1.0")
    assert load_inputs(params / "explore.toml").grid() == [1.2, 1.15, 1.1, 1.05, 1.0]


# SIZING FILE
def choice(ratio=1.05, fingers=1):
    entry = {"wn_um": 0.78, "wp_um": 0.88, "fingers": fingers, "rise_over_fall": ratio,
             "search": "balanced", "iterations": 3}
    return {
        "vdd": 0.65, "l_um": 0.13,
        "widths": {circuit: dict(entry) for circuit in ("inv", "nand2", "nor2")},
        "corners": {"tt": ("tt", 0.65, 25.0), "ss": ("ss", 0.585, -40.0), "ff": ("ff", 0.715, 125.0)},
        "supply": {"rule": "sweep", "functional_floor_v": 0.2, "path_ns": {"ss_m40C": 32.0}},
        "length_scores": {"0.13": 1.0},
    }


def committed(tmp_path, made):
    import tomllib
    path = tmp_path / "sizing.toml"
    path.write_text(render(made))
    return path, tomllib.loads(path.read_text())


def test_rendered_sizing_loads(tmp_path):
    from ugvale.params import load_sizing
    path, _ = committed(tmp_path, choice(fingers=2))
    sizing = load_sizing(path)
    assert sizing.vdd == 0.65 and sizing.fingers["inv"] == 2
    assert sizing.corners["ss"].temp == -40
    assert path.read_text().startswith("# Written by ugvale explore")


def test_same_choice_has_no_difference(tmp_path):
    _, table = committed(tmp_path, choice())
    assert differences(table, choice()) == []


@pytest.mark.parametrize("ratio, found", [(1.05 * 1.009, 0), (1.05 * 1.011, 3), (1.05 / 1.011, 3)])
def test_ratio_may_move_within_one_percent(tmp_path, ratio, found):
    _, table = committed(tmp_path, choice())
    assert len(differences(table, choice(ratio=ratio))) == found


def test_changed_supply_width_or_corner_is_found(tmp_path):
    _, table = committed(tmp_path, choice())
    made = choice()
    made["vdd"] = 0.70
    made["widths"]["nand2"]["wn_um"] = 1.04
    made["corners"]["ff"] = ("ff", 0.715, -40.0)
    found = differences(table, made)
    assert len(found) == 3
    assert any(line.startswith("[nand2] wn_um") for line in found)


def test_explore_with_garbled_inputs_exits_2(params, tmp_path, capsys):
    from ugvale.__main__ import main
    (params / "explore.toml").write_text((CASES / "sizing_garbled.toml").read_text())
    assert main(["--params", str(params), "--build", str(tmp_path), "explore", "--check"]) == 2
    assert "ugvale:" in capsys.readouterr().err


def test_committed_sizing_without_its_floor_fails(tmp_path):
    from ugvale.explore.sizing import read_committed
    path, _ = committed(tmp_path, choice())
    path.write_text(path.read_text().replace("functional_floor_v = 0.2\n", ""))
    with pytest.raises(ParamsError, match="functional_floor_v is missing"):
        read_committed(path)
