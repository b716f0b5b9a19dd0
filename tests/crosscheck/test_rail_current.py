import dataclasses
import re
import time

import pytest

from ugvale.canvas.rail import (EDGES, FLIP_FLOPS, corner_values, fill, rail_current, rail_eight, read_bench,
                                single_figures)
from ugvale.canvas.study import load_study, rail_check
from ugvale.characterise.settings import lef_area
from ugvale.params import load_canvas, load_sizing

from ugvale.spice import simulate

from .conftest import FAILED, ROOT

NETLIST = ROOT / "build" / "extracted" / "ug_dfrq_1.spice"
LEF = ROOT / "lef" / "ug_dfrq_1.lef"
LIBERTY = ROOT / "lib" / "ugvale_ff.lib"
PEAK_TOLERANCE = 0.15
DROP_TOLERANCE = 0.30
CHARGE_TOLERANCE = 0.10
SLEW_SHARE = 0.6        # a straight ramp spends this share of its time between 20% and 80%


@pytest.fixture(scope="module")
def flip_flop():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} missing; run make extract first", pytrace=False)
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def ff():
    return load_sizing().corners["ff"]


def report(title, figures, seconds):
    print(f"\n{title}, {seconds:.1f} s of ngspice")
    for edge in EDGES:
        peaks = ", ".join(f"{rail.upper()} {figures[f'ipeak_{rail}_{edge}'] * 1e6:.2f}" for rail in ("vdd", "vss"))
        charges = ", ".join(f"{rail.upper()} {figures[f'qint_{rail}_{edge}'] * 1e15:.2f}" for rail in ("vdd", "vss"))
        line = f"  {edge}: peak uA {peaks}; charge fC {charges}"
        if f"drop_vdd_{edge}" in figures:
            drops = ", ".join(f"{rail.upper()} {figures[f'drop_{rail}_{edge}'] * 1e3:.3f}" for rail in ("vdd", "vss"))
            line += f"; far-end drop mV {drops}"
        print(line)


@pytest.fixture(scope="module")
def single(flip_flop, ff):
    start = time.perf_counter()
    figures = rail_current(flip_flop, ff, FAILED)
    report(f"one ug_dfrq_1 at {ff.name}", figures, time.perf_counter() - start)
    return figures


@pytest.fixture(scope="module")
def eight(flip_flop, ff):
    canvas = load_canvas()
    rail_width = canvas.rail_width
    segment = lef_area(LEF, "ug_dfrq_1") / canvas.row_height
    start = time.perf_counter()
    figures = rail_eight(flip_flop, ff, rail_width, segment, load_study(ROOT / "params" / "canvas_study.toml"),
                         FAILED)
    report(f"{FLIP_FLOPS} ug_dfrq_1 at {ff.name} on {rail_width:g} um Metal1 rails "
           f"of {figures['r_total']:.2f} ohm", figures, time.perf_counter() - start)
    return figures


def test_eight_flip_flops_draw_eight_times_the_peak(single, eight):
    expected = FLIP_FLOPS * single["ipeak_worst"]
    print(f"peak supply current uA: {FLIP_FLOPS} flip-flops {eight['ipeak_worst'] * 1e6:.1f}, "
          f"{FLIP_FLOPS} times one {expected * 1e6:.1f}")
    assert abs(eight["ipeak_worst"] - expected) <= PEAK_TOLERANCE * expected


def test_rail_drop_matches_the_hand_figure(eight, ff):
    # The canvas study's own hand figure, at the peak that the eight flip-flops drew
    canvas = load_canvas()
    inputs = load_study(ROOT / "params" / "canvas_study.toml")
    length = FLIP_FLOPS * lef_area(LEF, "ug_dfrq_1") / canvas.row_height
    check = rail_check(canvas.rail_width, ff, length,
                       dataclasses.replace(inputs, peak_a=eight["ipeak_worst"] / FLIP_FLOPS))
    hand = check["drop_mv"] * 1e-3
    print(f"worst far-end drop mV: simulated {eight['drop_worst'] * 1e3:.3f}, hand I * R / 2 {hand * 1e3:.3f}")
    assert abs(eight["drop_worst"] - hand) <= DROP_TOLERANCE * hand


# CHARGES
@pytest.fixture(scope="module")
def bench_load():
    """The bench's clock ramp in ns and its Q load in pF."""
    match = re.search(r"^\.param ramp=(\S+)n cload=(\S+)f ", read_bench("rail_current_dff.sp"), re.MULTILINE)
    if not match:
        pytest.fail("benches/rail_current_dff.sp has no '.param ramp=...n cload=...f' line", pytrace=False)
    return float(match.group(1)), float(match.group(2)) * 1e-3


@pytest.fixture(scope="module")
def hand_charges(ff, bench_load):
    """Charges of each edge from the committed ff Liberty of ug_dfrq_1, in coulombs.

    The committed view stands for the built one, which the sign-off holds to it. The Liberty's energies
    leave out leakage and, on a rising Q, the load, so the load's C V is added on that edge. The window
    holds only the rising clock edge, so both edges take CLK's rise_power and its rise_capacitance.
    """
    from liberty.parser import LibertyParserError, parse_liberty

    if not LIBERTY.is_file():
        pytest.fail(f"{LIBERTY.relative_to(ROOT)} missing", pytrace=False)
    try:
        library = parse_liberty(LIBERTY.read_text())
    except LibertyParserError as error:
        pytest.fail(f"{LIBERTY}: cannot be read as Liberty ({error})", pytrace=False)
    cells = library.get_groups("cell", "ug_dfrq_1")
    if len(cells) != 1:
        pytest.fail(f"{LIBERTY}: {len(cells)} cells ug_dfrq_1", pytrace=False)
    clock = cells[0].get_groups("pin", "CLK")[0]
    arcs = [group for group in cells[0].get_groups("pin", "Q")[0].get_groups("internal_power")
            if str(group["related_pin"]).strip('"') == "CLK"]
    assert len(arcs) == 1

    # The bench's 20% to 80% slew falls between index entries, and the entry nearest it is taken. The
    # entries either side differ by less than 1% in the Q arc and 3% in CLK's own energy at ff.
    ramp_ns, load_pf = bench_load
    slews = [float(value) for value in clock.get_groups("internal_power")[0].get_groups("rise_power")[0]
             .get_array("index_1")[0]]
    slew = min(slews, key=lambda value: abs(value - SLEW_SHARE * ramp_ns))

    def entry(group, table, load=None):
        found = group.get_groups(table)[0]
        values = found.get_array("values")
        column = list(found.get_array("index_1")[0]).index(slew)
        if load is None:
            return float(values[0][column]) * 1e-12
        return float(values[column][list(found.get_array("index_2")[0]).index(load)]) * 1e-12

    clock_j = entry(clock.get_groups("internal_power")[0], "rise_power")
    vdd = ff.vdd
    return {
        "clk": float(clock["rise_capacitance"]) * 1e-12 * vdd,
        "vdd_qrise": (entry(arcs[0], "rise_power", load_pf) + clock_j) / vdd + load_pf * 1e-12 * vdd,
        "vdd_qfall": (entry(arcs[0], "fall_power", load_pf) + clock_j) / vdd,
    }


def charge_misses(figures, hand):
    """Every bench charge more than the tolerance from its hand figure, with the two figures."""
    pairs = {f"qedge_vdd_{edge}": hand[f"vdd_{edge}"] for edge in EDGES}
    pairs |= {f"qint_clk_{edge}": hand["clk"] for edge in EDGES}
    return {name: (figures[name], expected) for name, expected in pairs.items()
            if not abs(figures[name] - expected) <= CHARGE_TOLERANCE * expected}


def test_charges_match_the_liberty(single, hand_charges):
    for edge in EDGES:
        print(f"  {edge}: charge from VDD {single[f'qedge_vdd_{edge}'] * 1e15:.3f} fC, Liberty "
              f"{hand_charges[f'vdd_{edge}'] * 1e15:.3f} fC; from CLK {single[f'qint_clk_{edge}'] * 1e15:.3f} fC, "
              f"Liberty C V {hand_charges['clk'] * 1e15:.3f} fC")
    assert charge_misses(single, hand_charges) == {}


def test_bench_that_averages_the_charges_fails(flip_flop, ff, hand_charges):
    # The two mutants of issue 30 in one copy, each on a figure of its own
    bench = read_bench("rail_current_dff.sp")
    for old in ("meas tran qint_vdd_qrise integ", "meas tran qint_clk_qfall integ"):
        assert bench.count(old) == 1
        bench = bench.replace(old, old.replace("integ", "avg"))
    log = simulate(fill(bench, corner_values(ff)), {"dut.spice": flip_flop}, FAILED, "rail_current_averaged")
    misses = charge_misses(single_figures(log, ff.vdd), hand_charges)
    print(f"  averaged copy misses {', '.join(sorted(misses))}")
    assert sorted(misses) == ["qedge_vdd_qrise", "qint_clk_qfall"]
