import re
from concurrent.futures import ProcessPoolExecutor

import pytest

from conftest import CASES, ROOT
from ugvale.cells.schematic import write_schematic
from ugvale.cells.table import lookup
from ugvale.params import load_sizing
from ugvale.spice import SpiceError, simulate

BENCH = ROOT / "benches" / "path_dff_mux2.sp"
CELLS = ("ug_dfrq_1", "ug_mux2_1", "ug_bufclk_1")
FIGURES = ("path_ns", "launch_ns", "mux_ns", "setup_ns", "capture_ns")
STEADY = "abs(q2_end - q2_early) lt settled"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def bench_deck(corner, cells, extra=(), bench=None):
    """The bench, or a changed copy, at one corner on the given cell netlists, with extra lines ahead of its .end."""
    lines = (bench or BENCH.read_text()).splitlines()
    header = [lines[0], f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", *(f".include {cell}.spice" for cell in cells)]
    return "\n".join([*header, *lines[1:lines.index(".end")], *extra, ".end", ""])


def printed(log):
    """Every value printed under one of the bench's figure names."""
    found = {}
    for name, value in FIGURE.findall(log):
        if name in FIGURES:
            found.setdefault(name, []).append(float(value))
    return found


def drifting(schematics, case):
    """The flip-flop under a wrapper from tests/cases whose Q drifts through the end of the capture window."""
    core = re.sub(r"^\.subckt ug_dfrq_1 ", ".subckt ug_dfrq_1_core ", schematics["ug_dfrq_1.spice"], flags=re.MULTILINE)
    assert core != schematics["ug_dfrq_1.spice"]
    return schematics | {"ug_dfrq_1.spice": core + (CASES / case).read_text()}


def default(name):
    return float(re.search(rf"^\.param {name}=(\S+)$", BENCH.read_text(), re.MULTILINE).group(1))


@pytest.fixture(scope="module")
def ff():
    return load_sizing().corners["ff"]


@pytest.fixture(scope="module")
def schematics():
    sizing = load_sizing()
    return {f"{cell}.spice": write_schematic(lookup(cell), sizing) for cell in CELLS}


def run(corner, netlists, folder, label, extra=()):
    return simulate(bench_deck(corner, CELLS, extra), netlists, folder, label)


@pytest.fixture(scope="module")
def runs(ff, schematics, tmp_path_factory):
    """The three whole runs of the bench, each in a process of its own, started together."""
    folder = tmp_path_factory.mktemp("path_bench")
    swapped = re.sub(r"^\.subckt ug_mux2_1 A0 A1 ", ".subckt ug_mux2_1 A1 A0 ", schematics["ug_mux2_1.spice"],
                     flags=re.MULTILINE)
    assert swapped != schematics["ug_mux2_1.spice"]
    # One bisection step is enough to show the figures, and the cross-check runs the full count
    cases = {
        "normal": (schematics, [".param bisection_steps=1"]),
        "short_bracket": (schematics, [".param high_multiple=1.05"]),
        "swapped_mux": (schematics | {"ug_mux2_1.spice": swapped}, []),
    }
    with ProcessPoolExecutor(max_workers=len(cases)) as pool:
        jobs = {label: pool.submit(simulate, bench_deck(ff, CELLS, extra), netlists, folder, label)
                for label, (netlists, extra) in cases.items()}
        return {label: job.result() for label, job in jobs.items()}


@pytest.fixture(scope="module")
def drifts(ff, schematics, tmp_path_factory):
    """Captures still moving at the end of the window, on the bench and on a copy without the abs()."""
    folder = tmp_path_factory.mktemp("path_bench_drift")
    bench = BENCH.read_text()
    without_abs = bench.replace(STEADY, STEADY.replace("abs", ""))
    cases = {
        "still_falling": (bench, "capture_still_falling.spice"),
        "still_rising": (bench, "capture_still_rising.spice"),
        "still_falling_without_abs": (without_abs, "capture_still_falling.spice"),
    }
    with ProcessPoolExecutor(max_workers=2) as pool:
        jobs = {label: pool.submit(simulate, bench_deck(ff, CELLS, [".param bisection_steps=1"], text),
                                   drifting(schematics, case), folder, label)
                for label, (text, case) in cases.items()}
        return {label: job.result() for label, job in jobs.items()}


# NORMAL RUN
def test_normal_run_prints_each_figure_once(ff, runs):
    log = runs["normal"]
    figures = printed(log)
    print(f"\nbench at {ff.name} on the schematics: "
          + ", ".join(f"{name} {values[0]:.4g}" for name, values in figures.items()))

    assert sorted(figures) == sorted(FIGURES)
    assert all(len(values) == 1 for values in figures.values())
    path, launch, mux, setup, capture = (figures[name][0] for name in FIGURES)
    arrival = launch + mux
    assert arrival < path < default("high_multiple") * arrival
    assert setup == pytest.approx(path - arrival, rel=1e-4)
    # Both registers drive the same load from the same clock buffer
    assert capture == pytest.approx(launch, rel=0.02)
    assert "unmeasured" not in log


# BRACKET
def test_bracket_that_does_not_hold_leaves_the_path_unprinted(runs):
    log = runs["short_bracket"]
    assert "missed the push-out at the high end of the bracket" in log
    assert printed(log) == {}
    assert "path_ns" not in log


# CAPTURE STILL MOVING
# Storing 0 over a 1, Q falls 3.6% of the supply between the early and the end reads and ends 4.8% below
# 0 V, inside the 10% band, so only the 1% steadiness test can refuse the capture
def test_capture_still_falling_is_not_captured(drifts):
    log = drifts["still_falling"]
    assert "path_dff_mux2 old bit 0: path" in log
    assert "old bit 1 not captured at the reference separation" in log
    assert printed(log) == {}


def test_capture_still_rising_is_not_captured(drifts):
    log = drifts["still_rising"]
    assert "unmeasured: no capture with units up to" in log
    assert printed(log) == {}


def test_bench_without_the_abs_takes_a_capture_still_falling(drifts):
    # The mutant of issue 30, on which the falling case above fails
    assert BENCH.read_text().count(STEADY) == 1
    log = drifts["still_falling_without_abs"]
    assert "not captured" not in log
    assert sorted(printed(log)) == sorted(FIGURES)


# BROKEN INPUTS
def test_mux_with_swapped_data_inputs_leaves_the_path_unprinted(runs):
    log = runs["swapped_mux"]
    assert "unmeasured: no capture" in log
    assert printed(log) == {}


def test_garbled_mux_netlist_fails(ff, schematics, tmp_path):
    garbled = schematics | {"ug_mux2_1.spice": (CASES / "garbled_mux2.spice").read_text()}
    with pytest.raises(SpiceError, match="ngspice failed"):
        run(ff, garbled, tmp_path, "garbled_mux")


def test_missing_mux_netlist_fails(ff, schematics, tmp_path):
    deck = bench_deck(ff, ("ug_dfrq_1", "ug_bufclk_1"))
    with pytest.raises(SpiceError, match="unknown subckt"):
        simulate(deck, schematics, tmp_path, "missing_mux")
