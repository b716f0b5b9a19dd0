import dataclasses
import time

import pytest

from ugvale.canvas.rail import EDGES, FLIP_FLOPS, rail_current, rail_eight
from ugvale.canvas.study import load_study, rail_check
from ugvale.characterise.settings import lef_area
from ugvale.params import load_canvas, load_sizing

from .conftest import FAILED, ROOT

NETLIST = ROOT / "build" / "extracted" / "ug_dfrq_1.spice"
LEF = ROOT / "lef" / "ug_dfrq_1.lef"
PEAK_TOLERANCE = 0.15
DROP_TOLERANCE = 0.30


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
