import tomllib

import pytest

from conftest import CASES, ROOT
from ugvale.characterise.edge import edge_points
from ugvale.characterise.edge_gen import (
    MOST_POINTS, POINT_ERROR_SHARE, SECTION, TAIL_SHARE, Candidate, EdgeError, choose, normalise,
    parse_measures, parse_waveform, replace_section, residual_pct, residual_table, section_text, waveform_text)

VDD = 0.65


def _crossing(points, share):
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if s0 < share <= s1:
            return t0 + (share - s0) * (t1 - t0) / (s1 - s0)
    raise AssertionError(f"no crossing of {share}")


def _waveform(name):
    return parse_waveform((CASES / name).read_text(), name)


def _candidate(corner, direction, points=((0.0, 0.0), (1 / 3, 0.2), (4 / 3, 0.8), (5 / 3, 1.0))):
    return Candidate("ugvale", corner, direction, points, 0.0147, 0.001)


# NORMALISING
def test_a_straight_edge_spans_one_unit_from_20_to_80_percent():
    points, error = normalise(_waveform("edge_gen_linear.txt"), 0.0, VDD, "linear")
    assert points[0] == (0.0, 0.0) and points[-1][1] == 1.0
    assert _crossing(points, 0.8) - _crossing(points, 0.2) == pytest.approx(1.0, abs=1e-9)

    # Cut at the tail shares and stretched, a straight edge keeps its slope: 1/0.6 units from end to end
    assert points[-1][0] == pytest.approx(1 / 0.6, abs=1e-5)
    assert len(points) == 4
    assert error <= TAIL_SHARE + 1e-9


def test_a_falling_edge_with_overshoot_and_tail_is_stored_rising():
    points, error = normalise(_waveform("edge_gen_tails.txt"), VDD, 0.0, "tails")
    times = [time for time, _ in points]
    shares = [share for _, share in points]
    assert points[0] == (0.0, 0.0) and shares[-1] == 1.0
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    assert all(later >= earlier for earlier, later in zip(shares, shares[1:]))
    assert _crossing(points, 0.8) - _crossing(points, 0.2) == pytest.approx(1.0, abs=1e-9)
    assert len(points) <= MOST_POINTS
    assert error <= TAIL_SHARE + POINT_ERROR_SHARE

    # Hand figures from the samples: 20% of the fall at 1.35 ns, 50% at 1.4923 ns, 80% at 1.6932 ns
    low_ns = 1.35
    mid_ns = 1.45 + (0.38 - 0.325) / (0.38 - 0.315) * 0.05
    high_ns = 1.65 + (0.162 - 0.13) / (0.162 - 0.125) * 0.05
    stored = (_crossing(points, 0.5) - _crossing(points, 0.2))
    assert stored == pytest.approx((mid_ns - low_ns) / (high_ns - low_ns), abs=0.02)


def test_a_waveform_that_never_reaches_80_percent_fails():
    with pytest.raises(EdgeError, match="never reaches 80%"):
        normalise(_waveform("edge_gen_short.txt"), 0.0, VDD, "short")


def test_an_edge_in_the_wrong_direction_fails():
    with pytest.raises(EdgeError, match="never reaches 80%"):
        normalise(_waveform("edge_gen_linear.txt"), VDD, 0.0, "upside down")


# NGSPICE OUTPUT
def test_a_garbled_waveform_fails():
    with pytest.raises(EdgeError, match="unparsed waveform line '1.40000000e-09  2.600000e-'"):
        _waveform("edge_gen_garbled.txt")


def test_a_waveform_without_its_header_fails():
    text = "\n".join((CASES / "edge_gen_linear.txt").read_text().splitlines()[1:])
    with pytest.raises(EdgeError, match="no 'time' and value header"):
        parse_waveform(text, "headless")


def test_a_garbled_ngspice_log_fails():
    with pytest.raises(EdgeError, match="POINT 2 9.05112e-10 slew0"):
        parse_measures((CASES / "edge_gen_garbled_log.txt").read_text(), "POINT", 6, "garbled")


def test_a_log_missing_a_point_fails():
    lines = [line for line in (CASES / "edge_gen_garbled_log.txt").read_text().splitlines()
             if not line.startswith("POINT 2") and not line.startswith("POINT 0")]
    with pytest.raises(EdgeError, match="no complete set of POINT lines"):
        parse_measures("\n".join(lines), "POINT", 6, "gap")


# SCALING
def test_an_edge_scaled_to_a_slew_crosses_20_and_80_percent_that_slew_apart():
    candidate = _candidate("tt", "rise")
    rising = edge_points(candidate, 2.0, 0.3, 0.0, VDD)
    assert rising[0] == (2.0, 0.0)
    shares = [(time, level / VDD) for time, level in rising]
    assert _crossing(shares, 0.8) - _crossing(shares, 0.2) == pytest.approx(0.3)

    falling = edge_points(candidate, 2.0, 0.3, VDD, 0.0)
    mirrored = [(time, 1 - level / VDD) for time, level in falling]
    assert _crossing(mirrored, 0.8) - _crossing(mirrored, 0.2) == pytest.approx(0.3)


# RESIDUALS AND CHOICE
def test_the_residual_is_the_largest_difference_whichever_run_has_it():
    base = [{"rise": (1.0, 2.0), "fall": (1.0, 2.0)}]
    slower = [{"rise": (1.0, 2.0), "fall": (1.1, 2.0)}]
    wider = [{"rise": (1.0, 2.3), "fall": (1.0, 2.0)}]
    assert residual_pct(slower, base) == pytest.approx(10.0)
    assert residual_pct(wider, base) == pytest.approx(15.0)
    assert residual_pct(base, wider) == pytest.approx(0.3 / 2.3 * 100)


def test_the_reference_at_a_corner_is_its_own_edge_of_each_input_direction():
    own_rise, own_fall, other = (_candidate("tt", "rise"), _candidate("tt", "fall"), _candidate("ss", "fall"))
    figures = {
        (own_rise.key, "tt"): [{"rise": (1.0, 1.0), "fall": (5.0, 5.0)}],
        (own_fall.key, "tt"): [{"rise": (9.0, 9.0), "fall": (2.0, 2.0)}],
        (other.key, "tt"): [{"rise": (1.1, 1.0), "fall": (2.0, 2.1)}],
    }
    table = residual_table([own_rise, own_fall, other], figures, ["tt"])
    assert table[other.key]["tt"] == pytest.approx(10.0)
    assert table[own_rise.key]["tt"] == pytest.approx(150.0)
    assert table[own_fall.key]["tt"] == pytest.approx(800.0)


@pytest.mark.parametrize("order", [1, -1])
def test_the_smallest_worst_residual_is_chosen_in_either_order(order):
    rows = [(("tt", "rise"), {"tt": 0.0, "ss": 7.5, "ff": 2.0}),
            (("ss", "fall"), {"tt": 4.0, "ss": 1.0, "ff": 3.0})]
    assert choose(dict(rows[::order]), ["tt", "ss", "ff"]) == ("ss", "fall")

    swapped = [(("tt", "rise"), {"tt": 0.0, "ss": 3.5, "ff": 2.0}),
               (("ss", "fall"), {"tt": 4.0, "ss": 1.0, "ff": 3.0})]
    assert choose(dict(swapped[::order]), ["tt", "ss", "ff"]) == ("tt", "rise")


def test_a_residual_table_missing_a_corner_fails():
    table = {("tt", "rise"): {"tt": 0.0, "ss": 3.5, "ff": 2.0}, ("ss", "fall"): {"tt": 4.0, "ss": 1.0}}
    with pytest.raises(EdgeError, match="no ff for candidate ss fall"):
        choose(table, ["tt", "ss", "ff"])


def test_an_empty_residual_table_fails():
    with pytest.raises(EdgeError, match="empty"):
        choose({}, ["tt"])


# WRITING
def _chosen():
    candidate = Candidate("ugvale", "ss", "fall", ((0.0, 0.0), (0.25, 0.2), (1.25, 0.8), (2.5, 1.0)), 0.0147, 0.002)
    glue = Candidate("glue", "tt", "rise", ((0.0, 0.0), (1 / 3, 0.2), (4 / 3, 0.8), (5 / 3, 1.0)), 0.0146, 0.001)
    return [(candidate, {"tt": 3.2, "ss": 0.5, "ff": 4.1}), (glue, {"tt": 0.8})]


def test_writing_the_section_keeps_the_rest_of_the_file():
    text = (ROOT / "params" / "characterise.toml").read_text()
    kept = text[:text.index(SECTION)] if SECTION in text else text
    written = replace_section(text, section_text(_chosen()))
    assert written.startswith(kept.rstrip("\n"))
    assert written[len(kept.rstrip("\n")):].lstrip("\n").startswith(SECTION)

    # A second writing replaces the section and nothing else
    again = replace_section(written, section_text(_chosen()[1:]))
    assert again.startswith(kept.rstrip("\n"))
    table = tomllib.loads(again)
    assert set(table["edge"]) == {"glue"}
    assert {key for key in tomllib.loads(text) if key != "edge"} == {key for key in table if key != "edge"}


def test_the_written_edge_keeps_its_fields_and_points():
    table = tomllib.loads(section_text(_chosen()))["edge"]["ugvale"]
    assert table["cell"] == "ug_inv_1" and table["load"] == "4 x ug_inv_1 A"
    assert table["corner"] == "ss" and table["direction"] == "fall"
    assert table["residual_pct"] == {"tt": 3.2, "ss": 0.5, "ff": 4.1}
    assert table["points"] == [[0.0, 0.0], [0.25, 0.2], [1.25, 0.8], [2.5, 1.0]]


@pytest.mark.parametrize("points, message", [
    (((0.0, 0.0), (0.25, 0.2), (1.27, 0.8), (2.5, 1.0)), "20% to 80% time must be 1.0"),
    (((0.0, 0.0), (0.25, 0.2), (1.25, 0.8), (1.25, 0.9), (2.5, 1.0)), "times must rise strictly"),
])
def test_an_edge_the_reader_refuses_is_not_written(points, message):
    candidate = Candidate("ugvale", "ss", "fall", points, 0.0147, 0.002)
    with pytest.raises(EdgeError, match=message):
        section_text([(candidate, {"tt": 3.2, "ss": 0.5, "ff": 4.1})])


def test_the_signoff_waveform_holds_the_same_points():
    candidate, _ = _chosen()[0]
    text = waveform_text(candidate)
    assert text.startswith("# Written by python -m ugvale edge")
    assert tomllib.loads(text) == {"models": {"waveform": [[0.0, 0.0], [0.25, 0.2], [1.25, 0.8], [2.5, 1.0]]}}
