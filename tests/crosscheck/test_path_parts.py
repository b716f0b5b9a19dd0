import re
import time
from concurrent.futures import ProcessPoolExecutor

import pytest

from ugvale.params import load_sizing
from ugvale.spice import SpiceError, simulate

from .conftest import FAILED, ROOT

BENCH = ROOT / "benches" / "path_dff_mux2.sp"
EXTRACTED = ROOT / "build" / "extracted"
CELLS = ("ug_dfrq_1", "ug_mux2_1", "ug_bufclk_1")
FIGURES = ("path_ns", "launch_ns", "mux_ns", "setup_ns", "capture_ns")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)
EDGES = ("rise", "fall")        # the data edge, old bit 0 and old bit 1
UNITS_PER_CLK2Q = 8
STEPS_PER_UNIT = 100
RAMP_SHARE = 0.02               # clock source ramp against the unit, as in the bench
SLEW_SHARE = 0.6                # a straight ramp spends this share of its time between 20% and 80%
REFERENCE_UNITS = 0.4           # D to CLK far from setup, as D flips ahead of the launch edge in the bench
PUSH_OUT = 0.10
SETTLE = 0.10
BISECTION_STEPS = 8
TOLERANCE = 0.10


@pytest.fixture(scope="module")
def netlists():
    missing = [cell for cell in CELLS if not (EXTRACTED / f"{cell}.spice").is_file()]
    if missing:
        pytest.fail(f"build/extracted lacks {', '.join(missing)}; run make extract first", pytrace=False)
    return {f"{cell}.spice": (EXTRACTED / f"{cell}.spice").read_text() for cell in CELLS}


@pytest.fixture(scope="module")
def ss():
    return load_sizing().corners["ss"]


def header(corner, title, cells=CELLS):
    return [f"* {title}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
            f".param vdd={corner.vdd:g}", *(f".include {cell}.spice" for cell in cells)]


def values(log):
    return {name: float(value) for name, value in VALUE.findall(log)}


def run(corner, title, lines, stop, netlists, label, unit):
    """One part's deck, with the bench's step limit, and the figures that it printed."""
    step = unit / STEPS_PER_UNIT
    deck = "\n".join([*header(corner, title), "vvdd vdd 0 {vdd}", *lines,
                      f".tran {step:.6g} {stop:.6g} 0 {step:.6g}", ".end", ""])
    return values(simulate(deck, netlists, FAILED, label))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


# WHOLE BENCH
@pytest.fixture(scope="module")
def bench(ss, netlists):
    lines = BENCH.read_text().splitlines()
    deck = "\n".join([*header(ss, lines[0][2:]), *lines[1:]]) + "\n"
    start = time.perf_counter()
    log = simulate(deck, netlists, FAILED, "path_bench")
    seconds = time.perf_counter() - start
    figures = values(log)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        pytest.fail(f"the bench at {ss.name} printed no {', '.join(missing)}", pytrace=False)
    print(f"\nbench at {ss.name}, {seconds:.1f} s of ngspice: "
          + ", ".join(f"{name} {figures[name]:.4g}" for name in FIGURES))
    edges = {}
    for bit, path, launch in re.findall(r"^path_dff_mux2 old bit (\d): path (\S+) s, launch (\S+) s", log, re.MULTILINE):
        edges[EDGES[int(bit)]] = {"path": float(path), "launch": float(launch)}
        print(f"  data {EDGES[int(bit)]}: path {float(path) * 1e9:.4g} ns, launch {float(launch) * 1e9:.4g} ns")
    if sorted(edges) != sorted(EDGES):
        pytest.fail(f"the bench at {ss.name} printed the edges {sorted(edges)}", pytrace=False)
    return figures | {"edges": edges}


@pytest.fixture(scope="module")
def unit(bench):
    # Eight times the CLK to Q, as in the bench, because the clock ramp and the step limit follow it
    return UNITS_PER_CLK2Q * bench["launch_ns"] * 1e-9


def edge_measures(name, source, output, vdd, starts, source_edge=None):
    """Delay from the source to the output and the output's slew, for each output edge after its start."""
    lines = []
    for edge, start in starts.items():
        first, last = (0.2 * vdd, 0.8 * vdd) if edge == "rise" else (0.8 * vdd, 0.2 * vdd)
        after = f"td={start:.6g}"
        lines += [f".meas tran {name}_{edge} trig v({source}) val={vdd / 2:g} {source_edge or edge}=1 {after} "
                  f"targ v({output}) val={vdd / 2:g} {edge}=1 {after}",
                  f".meas tran slew_{edge} trig v({output}) val={first:g} {edge}=1 {after} "
                  f"targ v({output}) val={last:g} {edge}=1 {after}"]
    return lines


# CLOCK TO Q
@pytest.fixture(scope="module")
def flip_flop(ss, netlists, unit):
    """CLK to Q and the Q slew of both edges, with a MUX2 A0 input as the load."""
    vdd, ramp = ss.vdd, RAMP_SHARE * unit
    lines = [
        f"vrst rst 0 {pwl([(0, 0), (0.5 * unit, 0), (0.5 * unit + ramp, vdd)])}",
        f"vd d 0 {pwl([(0, 0), (1.5 * unit, 0), (1.5 * unit + ramp, vdd), (2.6 * unit, vdd), (2.6 * unit + ramp, 0)])}",
        f"vck ck 0 {pwl([(0, 0), (2 * unit, 0), (2 * unit + ramp, vdd), (2.5 * unit, vdd), (2.5 * unit + ramp, 0), (3 * unit, 0), (3 * unit + ramp, vdd)])}",
        "xbuf ck c vdd 0 ug_bufclk_1",
        "xdut d c rst q vdd 0 ug_dfrq_1",
        "xload q 0 0 y vdd 0 ug_mux2_1",
    ]
    lines += edge_measures("clk2q", "c", "q", vdd, {"rise": 1.9 * unit, "fall": 2.9 * unit}, "rise")
    figures = run(ss, "ug_dfrq_1 CLK to Q into a MUX2 A0 input", lines, 4 * unit, netlists, "path_clk2q", unit)
    return {edge: {name: figures[f"{name}_{edge}"] for name in ("clk2q", "slew")} for edge in EDGES}


# MUX2
@pytest.fixture(scope="module")
def mux(ss, netlists, unit, flip_flop):
    """A0 to X with S low, from a ramp of the flip-flop's Q slew, into a flip-flop's D input."""
    vdd = ss.vdd
    rise, fall = (flip_flop[edge]["slew"] / SLEW_SHARE for edge in EDGES)
    lines = [
        f"va a 0 {pwl([(0, 0), (unit, 0), (unit + rise, vdd), (2 * unit, vdd), (2 * unit + fall, 0)])}",
        "xdut a 0 0 x vdd 0 ug_mux2_1",
        f"vrst rst 0 {vdd:g}",
        "xload x 0 rst q vdd 0 ug_dfrq_1",
    ]
    lines += edge_measures("delay", "a", "x", vdd, {"rise": 0.9 * unit, "fall": 1.9 * unit})
    figures = run(ss, "ug_mux2_1 A0 to X into a flip-flop's D input", lines, 3 * unit, netlists, "path_mux", unit)
    return {edge: {name: figures[f"{name}_{edge}"] for name in ("delay", "slew")} for edge in EDGES}


# SETUP
def setup_run(corner, netlists, unit, edge, ramp, separation):
    """One lone flip-flop whose D moves to the new bit separation ahead of the clock source.

    Returns whether it held the old bit, whether it captured the new one and settled, and the figures.
    """
    vdd = corner.vdd
    old, new = (0, vdd) if edge == "rise" else (vdd, 0)
    clock_ramp = RAMP_SHARE * unit
    data = 2.5 * unit       # the 50% point of D
    clock = data + separation
    half = f"val={vdd / 2:g}"
    after = f"td={2 * unit:.6g}"
    lines = [
        f"vrst rst 0 {pwl([(0, 0), (0.5 * unit, 0), (0.5 * unit + clock_ramp, vdd)])}",
        f"vd d 0 {pwl([(0, old), (data - ramp / 2, old), (data + ramp / 2, new)])}",
        f"vck ck 0 {pwl([(0, 0), (unit, 0), (unit + clock_ramp, vdd), (1.5 * unit, vdd), (1.5 * unit + clock_ramp, 0), (clock, 0), (clock + clock_ramp, vdd)])}",
        "xbuf ck c vdd 0 ug_bufclk_1",
        "xdut d c rst q vdd 0 ug_dfrq_1",
        "xload q 0 0 y vdd 0 ug_mux2_1",
        f".meas tran gap trig v(d) {half} cross=1 {after} targ v(c) {half} rise=1 {after}",
        f".meas tran clk2q trig v(c) {half} rise=1 {after} targ v(q) {half} cross=1 {after}",
        f".meas tran q_set find v(q) at={data - ramp:.6g}",
        f".meas tran q_early find v(q) at={clock + 0.6 * unit:.6g}",
        f".meas tran q_end find v(q) at={clock + 0.9 * unit:.6g}",
    ]
    figures = run(corner, f"ug_dfrq_1 setup, D {edge}", lines, clock + unit, netlists, f"path_setup_{edge}", unit)
    held = abs(figures["q_set"] - old) <= SETTLE * vdd
    captured = ("clk2q" in figures and abs(figures["q_end"] - new) <= SETTLE * vdd
                and abs(figures["q_end"] - figures["q_early"]) <= 0.01 * vdd)
    return held, captured, figures


def setup_time(corner, netlists, unit, edge, ramp):
    """Smallest D to CLK pin separation at which CLK to Q grows by no more than the push-out."""
    reference = REFERENCE_UNITS * unit
    held, captured, figures = setup_run(corner, netlists, unit, edge, ramp, reference)
    if not (held and captured):
        raise SpiceError(f"setup, D {edge}: no capture with D {reference:.3g} s ahead of the clock")
    limit = (1 + PUSH_OUT) * figures["clk2q"]
    found = figures["gap"]

    def meets(separation):
        held, captured, figures = setup_run(corner, netlists, unit, edge, ramp, separation)
        if not held:
            raise SpiceError(f"setup, D {edge}: the flip-flop lost the old bit before the clock edge")
        return captured and figures["clk2q"] <= limit, figures

    # BRACKET
    low, high = 0.0, reference
    if meets(low)[0]:
        raise SpiceError(f"setup, D {edge}: met the push-out with D at the clock source's edge")

    # BISECTION
    # The separation moves the clock source, and the setup is read at the CLK pin, past the buffer
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        passed, figures = meets(middle)
        if passed:
            high, found = middle, figures["gap"]
        else:
            low = middle
    return found


@pytest.fixture(scope="module")
def setup(ss, netlists, unit, mux):
    # The two edges are bisected side by side
    with ProcessPoolExecutor(max_workers=len(EDGES)) as pool:
        jobs = {edge: pool.submit(setup_time, ss, netlists, unit, edge, mux[edge]["slew"] / SLEW_SHARE)
                for edge in EDGES}
        return {edge: job.result() for edge, job in jobs.items()}


# SUM OF THE PARTS
def test_parts_add_up_to_the_bench(bench, flip_flop, mux, setup):
    sums = {}
    for edge in EDGES:
        parts = (flip_flop[edge]["clk2q"], mux[edge]["delay"], setup[edge])
        sums[edge] = sum(parts) * 1e9
        print(f"data {edge}: CLK to Q {parts[0] * 1e9:.4g} ns, MUX2 {parts[1] * 1e9:.4g} ns, "
              f"setup {parts[2] * 1e9:.4g} ns, sum {sums[edge]:.4g} ns")
    worse = max(sums.values())
    print(f"worse sum of parts {worse:.4g} ns against the bench's path_ns {bench['path_ns']:.4g} ns")
    assert abs(worse - bench["path_ns"]) <= TOLERANCE * bench["path_ns"]

    # The two data edges differ by only 2% in the sum, so each edge is held on its own too
    for edge in EDGES:
        assert abs(sums[edge] * 1e-9 - bench["edges"][edge]["path"]) <= TOLERANCE * bench["edges"][edge]["path"]


def test_launch_edge_matches_its_own_clock_to_q(bench, flip_flop):
    # Rising and falling Q differ by about a quarter at ss, so a swapped edge fails here
    for edge in EDGES:
        separate = flip_flop[edge]["clk2q"]
        print(f"data {edge}: CLK to Q {separate * 1e9:.4g} ns alone, "
              f"{bench['edges'][edge]['launch'] * 1e9:.4g} ns in the bench")
        assert bench["edges"][edge]["launch"] == pytest.approx(separate, rel=0.05)


# BROKEN INPUTS
def test_bench_without_the_mux2_netlist_fails(ss, netlists, tmp_path):
    lines = BENCH.read_text().splitlines()
    deck = "\n".join([*header(ss, lines[0][2:], ("ug_dfrq_1", "ug_bufclk_1")), *lines[1:]]) + "\n"
    with pytest.raises(SpiceError, match="unknown subckt"):
        simulate(deck, netlists, tmp_path, "path_bench_without_mux2")
