import inspect

import pytest

from conftest import CASES, ROOT
from ugvale.characterise import edge as edge_module
from ugvale.characterise.constraints import _pulse, _pwl, meeting, meeting_params, meeting_table
from ugvale.characterise.edge import RAMP, check_points, edge_points, load_edge
from ugvale.params import ParamsError
from ugvale.spice import simulate

FAULTS = CASES / "edge_faults.toml"
TAILED = load_edge("tailed", CASES / "edge_tailed.toml")


# READER
def test_good_edge_is_read():
    edge = load_edge("good", FAULTS)
    assert (edge.cell, edge.corner, edge.direction, edge.load_pf) == ("ug_inv_1", "tt", "rise", 0.0118)
    assert edge.residual_pct == {"tt": 0.0, "ss": 2.5, "ff": -1.5}
    assert edge.crossing(0.8) - edge.crossing(0.2) == pytest.approx(1.0, abs=1e-6)
    assert edge.span == 2.0


@pytest.mark.parametrize("name, message", [
    ("absent", r"\[edge.absent\] table is missing"),
    ("no_points", r"\[edge.no_points\]: 'points' is missing"),
    ("garbled_points", r"\[edge.garbled_points\]: 'points': point 1 must be a pair of numbers"),
    ("garbled_load", r"\[edge.garbled_load\]: 'load_pf' must be a number"),
    ("garbled_direction", r"\[edge.garbled_direction\]: 'direction' must be rise or fall"),
    ("times_not_rising", r"\[edge.times_not_rising\]: 'points': times must rise strictly, but point 2"),
    ("shares_falling", r"\[edge.shares_falling\]: 'points': shares must never fall, but point 3"),
    ("not_from_zero", r"\[edge.not_from_zero\]: 'points': shares must run from exactly 0.0 .* not 0.01"),
    ("not_to_one", r"\[edge.not_to_one\]: 'points': shares must run from .* to exactly 1.0, .* to 0.99"),
    ("span_not_one", r"\[edge.span_not_one\]: 'points': the 20% to 80% time must be 1.0 unit .* not 1.125"),
    ("own_corner_missing", r"\[edge.own_corner_missing\]: 'residual_pct' has no entry for .* 'ss'"),
])
def test_faulty_edge_fails_naming_the_key(name, message):
    with pytest.raises(ParamsError, match=message):
        load_edge(name, FAULTS)
    with pytest.raises(ParamsError, match="edge_faults.toml"):
        load_edge(name, FAULTS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="no such parameter file"):
        load_edge("ugvale", tmp_path / "characterise.toml")


def _stretched(middle):
    """Four points whose 20% to 80% time is 0.75 of the middle segment's length."""
    return [[0.0, 0.0], [0.25, 0.1], [0.25 + middle, 0.9], [0.5 + middle, 1.0]]


@pytest.mark.parametrize("span, passes", [(1.0009, True), (0.9991, True), (1.0011, False), (0.9989, False)])
def test_span_just_inside_and_just_past_its_tolerance(span, passes):
    points = _stretched(span / 0.75)
    if passes:
        check_points(points, "case")
    else:
        with pytest.raises(ParamsError, match="20% to 80% time must be 1.0 unit"):
            check_points(points, "case")


def test_most_points_pass_and_one_more_fails():
    ramp = [[index / 39 * 5 / 3, index / 39] for index in range(40)]
    assert len(check_points(ramp, "case")) == 40
    longer = [[index / 40 * 5 / 3, index / 40] for index in range(41)]
    with pytest.raises(ParamsError, match="2 to 40 pairs"):
        check_points(longer, "case")


@pytest.mark.parametrize("points, message", [
    ([[0.0, 0.0], [float("nan"), 1.0]], "point 1 must be a pair of numbers"),
    ([[0.0, 0.0], [5 / 3, True]], "point 1 must be a pair of numbers"),
    ([[0.0, 0.0], [5 / 3]], "point 1 must be a pair of numbers"),
    ([[0.1, 0.0], [1.7666667, 1.0]], "the first time must be 0.0"),
    ("fast", "must be a list"),
])
def test_garbled_points_fail(points, message):
    with pytest.raises(ParamsError, match=message):
        check_points(points, "case")


def test_ramp_and_the_project_edges_pass():
    assert check_points([list(point) for point in RAMP.points], "ramp") == RAMP.points
    assert RAMP.crossing(0.8) - RAMP.crossing(0.2) == pytest.approx(1.0)
    for name in ("ugvale", "glue_typ", "glue"):
        assert load_edge(name, ROOT / "params" / "characterise.toml").name == name


# SCALING
def slew_of(points, low, high):
    """20% to 80% time of a PWL edge between levels low and high, either way."""
    def crossing(share):
        level = low + share * (high - low)
        for (time, value), (later, next_value) in zip(points, points[1:]):
            if min(value, next_value) <= level <= max(value, next_value) and value != next_value:
                return time + (later - time) * (level - value) / (next_value - value)
        raise AssertionError(f"the edge never reaches {level}")
    return crossing(0.8) - crossing(0.2)


def check_scaling(scale):
    for edge in (RAMP, TAILED):
        for slew in (0.008, 0.75, 20.0):
            for low, high in ((0.0, 0.65), (0.65, 0.0), (0.0, 1.2)):
                points = scale(edge, 3.0, slew, low, high)
                assert points[0] == (3.0, low) and points[-1][1] == high
                assert slew_of(points, low, high) == pytest.approx(slew, rel=1e-6)


def test_edge_points_give_the_slew_in_both_directions():
    check_scaling(edge_points)


def test_an_edge_scaled_to_twice_the_slew_is_caught():
    source = inspect.getsource(edge_points).replace("* slew_ns", "* 2 * slew_ns")
    assert source != inspect.getsource(edge_points)
    copy = {}
    exec(source, vars(edge_module).copy(), copy)
    with pytest.raises(AssertionError):
        check_scaling(copy["edge_points"])


# PULSES
def test_meeting_table_follows_the_meeting_point():
    for edge in (RAMP, TAILED):
        table = meeting_table(edge)
        for step in range(1, 400):
            apart = edge.span * step / 400
            (low, *start), (high, *end) = next(pair for pair in zip(table, table[1:])
                                               if pair[0][0] <= apart <= pair[1][0])
            share = (apart - low) / (high - low)
            time, level = meeting(edge, apart)
            assert start[0] + share * (end[0] - start[0]) == pytest.approx(time, abs=1e-9)
            assert start[1] + share * (end[1] - start[1]) == pytest.approx(level, abs=1e-9)


def pulse_deck(edge, slew_ns, width_ns, high):
    vdd = 0.65
    lines = ["* cut pulse", f".param m={width_ns}n sr={slew_ns}n te=5n v={vdd}", *meeting_params(edge, "sr"),
             f"vp p 0 {_pwl([('0', '0' if high else 'v'), *_pulse('te', 'sr', high, edge)])}", "rp p 0 1k",
             ".control", "set noaskquit", "tran 1n 20n 0 1n",
             f"meas tran first when v(p)={vdd / 2} {'rise' if high else 'fall'}=1",
             f"meas tran second when v(p)={vdd / 2} {'fall' if high else 'rise'}=1",
             f"meas tran peak {'max' if high else 'min'} v(p)",
             "echo PULSE $&first $&second $&peak", ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("high", [True, False])
@pytest.mark.parametrize("share_of_span", [0.3, 1.4])
def test_pulse_crossings_lie_m_apart(tmp_path, high, share_of_span):
    slew = 0.5
    width = share_of_span * TAILED.span * slew
    log = simulate(pulse_deck(TAILED, slew, width, high), {}, tmp_path / "failed", "pulse")
    line = next(line for line in log.splitlines() if line.startswith("PULSE"))
    first, second, peak = (float(value) for value in line.split()[1:])
    assert first == pytest.approx(5e-9, abs=1e-14)
    assert second - first == pytest.approx(width * 1e-9, abs=1e-14)
    # Below the span the edges are cut where they meet, short of the far rail
    _, share = meeting(TAILED, width / slew)
    reached = peak / 0.65 if high else 1 - peak / 0.65
    assert reached == pytest.approx(share if share_of_span < 1 else 1.0, abs=1e-6)
    assert (reached < 0.99) == (share_of_span < 1)
