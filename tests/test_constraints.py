import pytest

from conftest import CASES, ROOT, band_time
from ugvale.characterise.constraints import (BISECTION_STEPS, EXPANSIONS, RESOLUTION_SHARE, ConstraintError,
                                             kind, parse_search, search_deck, stimulus)
from ugvale.characterise.decks import subckt_ports
from ugvale.characterise.edge import RAMP, load_edge
from ugvale.characterise.measure import Table
from ugvale.characterise.register import (RegisterError, clock_windows, parse_leakage, parse_windows,
                                          register_states, window_deck, worst_table)
from ugvale.characterise.settings import load_grids
from ugvale.cells.table import CELLS
from ugvale.params import load_sizing
from ugvale.spice import simulate

# The searches run at ff, the fastest corner, on the committed schematic: the tests run before any extraction
CORNER = load_sizing().corners["ff"]
GRID = load_grids(["ff"])["ff"]
POINT = [(0, 0, GRID["slew_ns"][0], GRID["slew_ns"][0])]
FLOP = (ROOT / "cells" / "ug_dfrq_1.spice").read_text()
EDGE = load_edge("ugvale")


def search(netlist, name, tmp_path, label, edge=EDGE, **options):
    deck = search_deck("ug_dfrq_1", subckt_ports(netlist, "ug_dfrq_1"), kind(name), CORNER, POINT,
                       GRID["slew_ns"][0], GRID["register_settle_ns"], 0.006, "cell.spice", edge, **options)
    return parse_search(simulate(deck, {"cell.spice": netlist}, tmp_path / "failed", label), POINT, label)


# SEARCH
def test_bracket_without_a_crossing_fails(tmp_path):
    follower = (CASES / "clock_follower.spice").read_text()
    with pytest.raises(ConstraintError, match=r"point \(0, 0\): the bracket holds no crossing: it works down to"):
        search(follower, "setup_rise", tmp_path, "follower")


def test_far_seed_converges_within_the_count(tmp_path):
    near_ns, reference_ns, near_runs = search(FLOP, "setup_rise", tmp_path, "near")[0, 0]
    # The seed lies at the bottom of the search's reach, about 2.7 reference delays below the answer
    reach_ns = GRID["register_settle_ns"] + EDGE.span * GRID["slew_ns"][0]
    far_ns, _, far_runs = search(FLOP, "setup_rise", tmp_path, "far", first_seed_ns=-reach_ns)[0, 0]
    print(f"setup {near_ns:.5f} ns in {near_runs} runs from 0, {far_ns:.5f} ns in {far_runs} runs "
          f"from {-reach_ns:.3f} ns, reference {reference_ns:.4f} ns")
    assert (near_ns + reach_ns) / reference_ns > 2.5
    assert abs(far_ns - near_ns) <= 2 * RESOLUTION_SHARE * reference_ns
    assert far_runs <= 1 + 2 + 2 * EXPANSIONS + BISECTION_STEPS


def test_reference_that_does_not_work_fails(tmp_path):
    # A register whose Q never leaves VSS cannot capture at the widest margin
    stuck = FLOP.replace(".ends", "rstuck Q VSS 1\n.ends")
    with pytest.raises(ConstraintError, match="the reference run at a margin of .* does not work"):
        search(stuck, "setup_rise", tmp_path, "stuck")


# DRIVER EDGE
TAILED = load_edge("tailed", CASES / "edge_tailed.toml")


def test_register_windows_take_the_edge_at_the_tested_and_the_fast_slew():
    slew, fast = GRID["slew_ns"][2], GRID["slew_ns"][0]
    deck = window_deck("ug_dfrq_1", ["D", "CLK", "RESET_B", "Q", "VDD", "VSS"], "clock", clock_windows(), [slew],
                       [0.006], CORNER, GRID, "cell.spice", TAILED)
    waves = {}
    for line in deck.splitlines():
        if line.startswith("alter @v") and "[pwl]" in line:
            numbers = [float(value) for value in line.split("[ ")[1].split(" ]")[0].split()]
            waves[line.split("@v")[1].split("[")[0]] = list(zip(numbers[::2], numbers[1::2]))
    count = len(TAILED.points)
    vdd = CORNER.vdd
    # RESET_B and D switch with the fast slew, CLK with the tested one
    for pin, expected in (("RESET_B", fast), ("D", fast), ("CLK", slew)):
        edges = waves[pin][1:]
        assert len(edges) % count == 0
        for start in range(0, len(edges), count):
            part = [(time * 1e9, level) for time, level in edges[start:start + count]]
            low, high = part[0][1], part[-1][1]
            assert {low, high} == {0.0, vdd}
            assert band_time(part, low, high) == pytest.approx(expected, rel=1e-4)


def test_constraint_edges_cross_half_at_their_time():
    values = {"te": 40.0, "m": 0.3, "sc": 0.5, "sr": 2.0, "sf": 0.01, "p": 2.5, "v": 0.65}
    waves, _ = stimulus(kind("setup_rise"), TAILED)
    data = [(eval(time, {}, values), eval(level, {}, values)) for time, level in waves["D"][1:]]
    clock = [(eval(time, {}, values), eval(level, {}, values)) for time, level in waves["CLK"][1:]]
    assert band_time(data, 0, 0.65) == pytest.approx(0.5) and band_time(clock, 0, 0.65) == pytest.approx(2.0)
    assert band_time(data, 0, 0.65) != pytest.approx(band_time(clock, 0, 0.65))
    for wave, half in ((data, 40.0 - 0.3), (clock, 40.0)):
        below = max(index for index, (_, level) in enumerate(wave) if level <= 0.325)
        (time, level), (later, next_level) = wave[below], wave[below + 1]
        assert time + (later - time) * (0.325 - level) / (next_level - level) == pytest.approx(half)


# WORST OF SIDE STATES
def found(values):
    return {(row, column): (value, 1.0, 13) for (row, column), value in values.items()}


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_of_two_setups_in_either_order(order):
    setups = [found({(0, 0): 0.30, (0, 1): 0.52}), found({(0, 0): 0.41, (0, 1): 0.47})]
    table = worst_table([setups[index] for index in order], [0.1, 0.2], True, Table)
    assert table.values == [[0.41, 0.52]]


def test_worst_of_one_negative_and_one_positive_hold():
    table = worst_table([found({(0, 0): -0.2}), found({(0, 0): 0.05})], [0.1], False, Table)
    assert table.values == [[0.05]] and table.loads is None


def test_side_states_on_different_grids_fail():
    with pytest.raises(RegisterError, match="different grids"):
        worst_table([found({(0, 0): 0.3}), found({(0, 1): 0.3})], [0.1, 0.2], True, Table)


# PARSING
def test_search_lines_are_read():
    log = "noise\nCONSTRAINT 0 0 2.5E-10 5.0E-10 13\n"
    assert parse_search(log, POINT, "ok") == {(0, 0): (pytest.approx(0.25), pytest.approx(0.5), 13)}


@pytest.mark.parametrize("log, message", [
    ("", "1 points have no constraint"),
    ("CONSTRAINT 0 0 2.5E-10 garbled 13\n", "unparsed line"),
    ("CONSTRAINT 0 0 2.5E-10 5.0E-10 13 9\n", "unparsed line"),
    ("CONSTRAINT 1 0 2.5E-10 5.0E-10 13\n", "not on the grid"),
    ("UNMEASURED 0 0 the bisection did not close in 16 steps\n", "did not close"),
])
def test_missing_or_garbled_search_lines_fail(log, message):
    with pytest.raises(ConstraintError, match=message):
        parse_search(log, POINT, "bad")


def window_line(q_levels, vdd, delay="1e-9", extra=""):
    """A POINT line of the clock deck with settled windows, Q at the given level in each."""
    values = []
    for level, window in zip(q_levels, clock_windows()):
        values += ["-1e-15", "-1e-12", f"{level * vdd:g}", "2e-18"]
        if window.name.startswith("capture"):
            values += [delay, "2e-10"]
    return f"POINT 0 0 {' '.join(values)}{extra}\n"


def test_clock_windows_are_read_and_unsettled_q_fails():
    vdd = CORNER.vdd
    settled = [window.q for window in clock_windows()]
    points = parse_windows(window_line(settled, vdd), clock_windows(), [0.02], [0.006], GRID, vdd, "clock", RAMP)
    assert points[0, 0]["capture_rise"]["delay"] == pytest.approx(1.0)
    # Q within 2% of the supply of its rail has settled, and just past it has not
    inside = list(settled)
    inside[2] = 1 - 0.019
    parse_windows(window_line(inside, vdd), clock_windows(), [0.02], [0.006], GRID, vdd, "clock", RAMP)
    unsettled = list(settled)
    unsettled[2] = 1 - 0.021
    with pytest.raises(RegisterError, match="not settled"):
        parse_windows(window_line(unsettled, vdd), clock_windows(), [0.02], [0.006], GRID, vdd, "clock", RAMP)
    with pytest.raises(RegisterError, match="unparsed line"):
        parse_windows(window_line(settled, vdd, extra=" 1"), clock_windows(), [0.02], [0.006], GRID, vdd, "clock", RAMP)
    with pytest.raises(RegisterError, match="1 grid points have no figures"):
        parse_windows("", clock_windows(), [0.02], [0.006], GRID, vdd, "clock", RAMP)


def test_leakage_of_a_state_that_lost_its_bit_fails():
    states = register_states(CELLS["ug_dfrq_1"].register)
    assert len(states) == 12
    vdd = CORNER.vdd
    lines = [f"STATE {index} {dict(state)['Q'] * vdd:g} -1e-9 0 0 0" for index, state in enumerate(states)]
    powers = parse_leakage("\n".join(lines), states, vdd, "leakage")
    assert powers[0] == pytest.approx(vdd * 1e-9 * 1e12)
    stored = next(index for index, state in enumerate(states) if dict(state)["Q"] == 1)
    # Q within 2% of the supply of its stored level holds the bit, and just past it does not
    lines[stored] = f"STATE {stored} {vdd * (1 - 0.019):g} -1e-9 0 0 0"
    parse_leakage("\n".join(lines), states, vdd, "leakage")
    lines[stored] = f"STATE {stored} {vdd * (1 - 0.021):g} -1e-9 0 0 0"
    with pytest.raises(RegisterError, match="not at its stored bit"):
        parse_leakage("\n".join(lines), states, vdd, "leakage")
    with pytest.raises(RegisterError, match="11 states have no supply current"):
        parse_leakage(lines[0], states, vdd, "leakage")
