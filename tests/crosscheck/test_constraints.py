import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from .conftest import FAILED, ROOT, single
from ugvale.characterise.edge import edge_points, load_edge
from ugvale.characterise.settings import load_grids
from ugvale.spice import simulate

NETLIST = ROOT / "build" / "extracted" / "ug_dfrq_1.spice"
STEP_NS = 0.005         # a tenth of the characteriser's step at tt
EDGE_NS = 20.0          # the clock's 50% crossing
WIDE_NS = 3.0           # margin of the reference run past both edges' tails
PUSH_OUT = 0.10         # the library's criterion, as its header states it
SHARE = 0.05            # each run lies this share of the tabled figure to either side
SETTLED_SHARE = 0.1
SLEWS = load_grids(["tt"])["tt"]["slew_ns"]
SHAPE = load_edge("ugvale")     # the library's driver edge, as the characteriser drives it


def lead(slew_ns):
    """Time from the start of an edge to its 50% crossing."""
    return SHAPE.crossing(0.5) * slew_ns


def tail(slew_ns):
    return SHAPE.span * slew_ns - lead(slew_ns)


def edge(at_ns, slew_ns, rising, vdd):
    """PWL points of one driver edge whose 50% crossing lies at at_ns."""
    low, high = (0, vdd) if rising else (vdd, 0)
    return edge_points(SHAPE, at_ns - lead(slew_ns), slew_ns, low, high)


def wide_ns(constrained_ns, related_ns):
    """Margin of the reference run, past the whole constrained edge and the clock edge's tail."""
    return WIDE_NS + SHAPE.span * constrained_ns + tail(related_ns)


def pwl(start, *edges):
    points = [(0, start)] + [point for pair in edges for point in pair]
    return "pwl(" + " ".join(f"{time:.6g}n {level:.6g}" for time, level in points) + ")"


def constraint(library, pin, timing_type, table, constrained_ns, related_ns):
    """A constraint table's entry at two points of its index, in ns."""
    cell = single(library, "cell", "ug_dfrq_1")
    timings = [group for group in single(cell, "pin", pin).get_groups("timing")
               if str(group["timing_type"]) == timing_type]
    if len(timings) != 1:
        pytest.fail(f"ug_dfrq_1 pin {pin} has {len(timings)} {timing_type} timing groups, not one", pytrace=False)
    group = single(timings[0], table)
    index_1, index_2 = list(group.get_array("index_1")[0]), list(group.get_array("index_2")[0])
    values = group.get_array("values")
    return float(values[index_1.index(constrained_ns)][index_2.index(related_ns)])


def stimulus(kind, margin_ns, vdd, constrained_ns, related_ns):
    """Sources of D, CLK and RESET_B, and Q before and after the tested clock edge."""
    released = edge(0.5, 0.02, True, vdd)
    clock = edge(EDGE_NS, related_ns, True, vdd)
    if kind == "setup":
        # Q is cleared, and D rises margin_ns before the clock
        return {"D": pwl(0, edge(EDGE_NS - margin_ns, constrained_ns, True, vdd)),
                "CLK": pwl(0, clock), "RESET_B": pwl(0, released)}, (0, 1)
    if kind == "hold":
        # A first clock stores 1, D falls, and D rises again margin_ns after the clock: Q must fall
        first = [*edge(2.0, 0.02, True, vdd), *edge(3.0, 0.02, False, vdd)]
        data = [*edge(4.0, 0.02, False, vdd), *edge(EDGE_NS + margin_ns, constrained_ns, True, vdd)]
        return {"D": pwl(vdd, data), "CLK": pwl(0, first, clock), "RESET_B": pwl(0, released)}, (1, 0)
    if kind == "recovery":
        # D is high throughout, and RESET_B rises margin_ns before the clock
        return {"D": pwl(vdd), "CLK": pwl(0, clock),
                "RESET_B": pwl(0, edge(EDGE_NS - margin_ns, constrained_ns, True, vdd))}, (0, 1)
    raise KeyError(kind)


def capture(corner, kind, margin_ns, constrained_ns, related_ns, netlist, label):
    """Delay from the clock's 50% to Q's 50% in ns, or None when Q does not end at the new value."""
    vdd = corner.vdd
    sources, (before, after) = stimulus(kind, margin_ns, vdd, constrained_ns, related_ns)
    end_ns = EDGE_NS + wide_ns(constrained_ns, related_ns) + tail(related_ns) + 6.0
    q_edge = "rise" if after > before else "fall"
    deck = "\n".join([
        f"* ug_dfrq_1 {kind} at a margin of {margin_ns:.6g} ns",
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        ".include cell.spice",
        f"vsupply VDD 0 {vdd:g}",
        *(f"v{pin} {pin} 0 {wave}" for pin, wave in sources.items()),
        "xflop D CLK RESET_B Q VDD 0 ug_dfrq_1",
        "cload Q 0 6f",
        f".tran {STEP_NS}n {end_ns:.6g}n 0 {STEP_NS}n",
        f".meas tran q_end find v(Q) at={end_ns - 0.1:.6g}n",
        f".meas tran q_delay trig v(CLK) val={vdd / 2:g} rise=1 td={EDGE_NS - lead(related_ns):.6g}n "
        f"targ v(Q) val={vdd / 2:g} {q_edge}=1 td={EDGE_NS - lead(related_ns):.6g}n",
        ".end", "",
    ])
    log = simulate(deck, {"cell.spice": netlist}, FAILED, label)
    level = float(re.search(r"^\s*q_end\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE).group(1))
    if abs(level - after * vdd) > SETTLED_SHARE * vdd:
        return None
    found = re.search(r"^\s*q_delay\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
    return float(found.group(1)) * 1e9 if found else None


@pytest.fixture(scope="module")
def flop(built):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} missing; run make extract first", pytrace=False)
    return NETLIST.read_text()


# Each at a grid point whose figure is far from zero, so that 5% of it is many bisection steps wide
@pytest.mark.parametrize("kind, pin, timing_type, constrained_ns, related_ns", [
    ("setup", "D", "setup_rising", SLEWS[0], SLEWS[0]),
    ("hold", "D", "hold_rising", SLEWS[0], SLEWS[-1]),
    ("recovery", "RESET_B", "recovery_rising", SLEWS[-1], SLEWS[0]),
])
def test_constraint_holds_on_one_side_and_fails_on_the_other(library, corner, flop, kind, pin, timing_type,
                                                             constrained_ns, related_ns):
    tabled = constraint(library, pin, timing_type, "rise_constraint", constrained_ns, related_ns)
    assert tabled > 0, f"the chosen point's {kind} of {tabled} ns is not positive"
    # The three runs share nothing, so they run side by side, each waiting on its own ngspice process
    wide = wide_ns(constrained_ns, related_ns)
    margins = {"reference": wide, "wider": (1 + SHARE) * tabled, "narrower": (1 - SHARE) * tabled}
    with ThreadPoolExecutor(max_workers=len(margins)) as pool:
        futures = {name: pool.submit(capture, corner, kind, margin, constrained_ns, related_ns, flop, f"{kind}_{name}")
                   for name, margin in margins.items()}
    reference, wider, narrower = (futures[name].result() for name in margins)
    assert reference is not None, f"the {kind} reference run at {wide:.4g} ns does not work"
    limit = (1 + PUSH_OUT) * reference
    print(f"{kind} at {pin} {constrained_ns} ns, CLK {related_ns} ns: table {tabled:.4f} ns, reference "
          f"CLK to Q {reference:.4f} ns, limit {limit:.4f} ns; at {(1 + SHARE) * tabled:.4f} ns "
          f"{'no capture' if wider is None else f'{wider:.4f} ns'}, at {(1 - SHARE) * tabled:.4f} ns "
          f"{'no capture' if narrower is None else f'{narrower:.4f} ns'}")
    assert wider is not None and wider <= limit
    assert narrower is None or narrower > limit
