import math
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from ugvale.characterise.decks import DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT, DeckError, ramp_ns, subckt_ports
from ugvale.characterise.settings import load_nominal
from ugvale.params import ROOT, ParamsError, load_sizing, write_atomic
from ugvale.spice import SpiceError, simulate

BENCH = ROOT / "benches" / "sipo_array_shift.sp"
ARRAY = "ug_sipo_array"
BUFFER = "ug_bufclk_1"
LOAD = "ug_inv_1"
FANOUT = 4
BITS = 5
PORTS = ("D", "CLK", "RESET_B", *(f"Q{bit}" for bit in range(BITS)), "VDD", "VSS")
CORNER = "tt"

# TIMING
# Times are those of the ramp sources ahead of the buffers, in ns
PERIOD_NS = 10.0
RELEASE_NS = 5.0
FIRST_EDGE_NS = 20.0
IDLE_EDGES = 2          # clock edges with D low before the bit is put on it
SAMPLE_SHARE = 0.9      # a state is read this share of a period after its rising edge
LEAD_SHARE = 0.1        # each cycle's energy window opens this share of a period ahead of its rising edge
# A step limit of a fifth of the source ramp instead of a twentieth moved none of eight figures compared
# (delays, slews and the idle cycle's energy) by more than 0.3%, and took a third of the time
STEPS_PER_RAMP = 5

HIGH_SHARE = 0.9
LOW_SHARE = 0.1
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class ShiftError(Exception):
    pass


@dataclass(frozen=True)
class Timing:
    edges: tuple        # rising edges of the clock source, idle ones first
    d_rise: float
    d_fall: float
    assert_reset: float
    stop: float

    def shift_edge(self, bit):
        return self.edges[IDLE_EDGES + bit]

    def sample(self, edge):
        return edge + SAMPLE_SHARE * PERIOD_NS


def timing():
    edges = tuple(FIRST_EDGE_NS + index * PERIOD_NS for index in range(IDLE_EDGES + BITS))
    first = edges[IDLE_EDGES]
    assert_reset = edges[-1] + 1.25 * PERIOD_NS
    return Timing(edges, first - 0.25 * PERIOD_NS, first + 0.75 * PERIOD_NS, assert_reset,
                  assert_reset + PERIOD_NS)


# NAMES
def cycles():
    """Name of every clock cycle with its rising edge, the idle ones first."""
    names = [f"idle{index}" for index in range(IDLE_EDGES)] + [f"edge{bit}" for bit in range(BITS)]
    return list(zip(names, timing().edges))


def state_names():
    """Every state read from the Q outputs: after the release, after each edge, and after the reset."""
    return ["released", *(name for name, _ in cycles()), "reset"]


def measure_names():
    names = [f"q{bit}_{state}" for state in state_names() for bit in range(BITS)]
    names += [f"rise_delay{bit}" for bit in range(BITS)] + [f"rise_slew{bit}" for bit in range(BITS)]
    names += [f"fall_delay{bit}" for bit in range(1, BITS)] + [f"fall_slew{bit}" for bit in range(1, BITS)]
    names += ["clock_slew", "reset_delay", "reset_slew", "reset_low"]
    names += [f"{supply}_{name}" for name, _ in cycles() for supply in ("array", "clock")]
    return names


# DECK
def fill(text, values):
    missing = sorted({name for name in PLACEHOLDER.findall(text) if name not in values})
    if missing:
        raise ShiftError(f"no value for {', '.join(missing)} in the deck template")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def _ns(value):
    return f"{value:.6g}n"


def _pwl(points):
    return " ".join(f"{time_ns * 1e-9:.6g} {level:.6g}" for time_ns, level in points)


def _measures(vdd):
    plan = timing()
    mid, low, high = (vdd * pct / 100 for pct in (DELAY_PCT, SLEW_LOW_PCT, SLEW_HIGH_PCT))
    lines = []

    # STATES
    reads = {"released": plan.edges[0] - 0.25 * PERIOD_NS, "reset": plan.sample(plan.assert_reset)}
    reads.update({name: plan.sample(edge) for name, edge in cycles()})
    for state in state_names():
        for bit in range(BITS):
            lines.append(f"meas tran q{bit}_{state} find v(q{bit}) at={_ns(reads[state])}")

    # CLOCK TO Q
    # Each shift edge raises Q of its own bit and, after the first, drops Q of the bit before
    after = _ns(plan.shift_edge(0) - 0.25 * PERIOD_NS)
    lines.append(f"meas tran clock_slew trig v(clk) val={low:.6g} rise=1 td={after} "
                 f"targ v(clk) val={high:.6g} rise=1 td={after}")
    for bit in range(BITS):
        after = _ns(plan.shift_edge(bit) - 0.25 * PERIOD_NS)
        lines.append(f"meas tran rise_delay{bit} trig v(clk) val={mid:.6g} rise=1 td={after} "
                     f"targ v(q{bit}) val={mid:.6g} rise=1 td={after}")
        lines.append(f"meas tran rise_slew{bit} trig v(q{bit}) val={low:.6g} rise=1 td={after} "
                     f"targ v(q{bit}) val={high:.6g} rise=1 td={after}")
        if bit:
            lines.append(f"meas tran fall_delay{bit} trig v(clk) val={mid:.6g} rise=1 td={after} "
                         f"targ v(q{bit - 1}) val={mid:.6g} fall=1 td={after}")
            lines.append(f"meas tran fall_slew{bit} trig v(q{bit - 1}) val={high:.6g} fall=1 td={after} "
                         f"targ v(q{bit - 1}) val={low:.6g} fall=1 td={after}")

    # RESET
    # The CLK spine runs beside the RESET_B spine, so the lowest RESET_B between release and reset is kept
    lines.append(f"meas tran reset_low min v(rb) from={_ns(plan.edges[0] - 0.25 * PERIOD_NS)} "
                 f"to={_ns(plan.assert_reset)}")
    after = _ns(plan.assert_reset - 0.25 * PERIOD_NS)
    last = BITS - 1
    lines.append(f"meas tran reset_delay trig v(rb) val={mid:.6g} fall=1 td={after} "
                 f"targ v(q{last}) val={mid:.6g} fall=1 td={after}")
    lines.append(f"meas tran reset_slew trig v(q{last}) val={high:.6g} fall=1 td={after} "
                 f"targ v(q{last}) val={low:.6g} fall=1 td={after}")

    # ENERGY
    lead = LEAD_SHARE * PERIOD_NS
    for name, edge in cycles():
        window = f"from={_ns(edge - lead)} to={_ns(edge + PERIOD_NS - lead)}"
        lines.append(f"meas tran array_{name} integ i(varray) {window}")
        lines.append(f"meas tran clock_{name} integ i(vclock) {window}")
    return "\n".join(lines)


def _instance(name, cell, ports, nodes):
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def netlist_ports(netlists):
    """Port list of the array, the buffer and the load cell, failing on a missing or changed netlist."""
    ports = {}
    for cell in (ARRAY, BUFFER, LOAD):
        if cell not in netlists:
            raise ShiftError(f"no extracted netlist of {cell}")
        try:
            ports[cell] = subckt_ports(netlists[cell], cell)
        except DeckError as error:
            raise ShiftError(f"{cell}: {error}") from None
    if tuple(ports[ARRAY]) != PORTS:
        raise ShiftError(f"{ARRAY}: ports {' '.join(ports[ARRAY])}, the run needs {' '.join(PORTS)}")
    for cell, expected in ((BUFFER, {"A", "X", "VDD", "VSS"}), (LOAD, {"A", "Y", "VDD", "VSS"})):
        if set(ports[cell]) != expected:
            raise ShiftError(f"{cell}: ports {' '.join(ports[cell])}, the run needs {' '.join(sorted(expected))}")
    return ports


def deck(corner, slew_ns, netlists):
    """Deck text of the shift run and the netlist files it includes."""
    ports = netlist_ports(netlists)
    vdd = corner.vdd
    plan = timing()
    ramp = ramp_ns(slew_ns)

    def edge(start, rises):
        return [(start, 0.0 if rises else vdd), (start + ramp, vdd if rises else 0.0)]

    clock = [(0, 0.0)]
    for rising in plan.edges:
        clock += edge(rising, True) + edge(rising + PERIOD_NS / 2, False)
    data = [(0, 0.0)] + edge(plan.d_rise, True) + edge(plan.d_fall, False)
    reset = [(0, 0.0)] + edge(RELEASE_NS, True) + edge(plan.assert_reset, False)

    buffers = [_instance(f"xbuffer_{node}", BUFFER, ports[BUFFER],
                         {"A": f"src_{node}", "X": node, "VDD": supply, "VSS": "0"})
               for node, supply in (("clk", "vdd_clock"), ("d", "vdd"), ("rb", "vdd"))]
    array = _instance("xarray", ARRAY, ports[ARRAY],
                      {"D": "d", "CLK": "clk", "RESET_B": "rb", "VDD": "vdd_array", "VSS": "0",
                       **{f"Q{bit}": f"q{bit}" for bit in range(BITS)}})
    loads = [_instance(f"xload{bit}_{index}", LOAD, ports[LOAD],
                       {"A": f"q{bit}", "Y": f"load{bit}_{index}", "VDD": "vdd", "VSS": "0"})
             for bit in range(BITS) for index in range(1, FANOUT + 1)]

    if not BENCH.is_file():
        raise ShiftError(f"{BENCH}: no such deck template")
    text = fill(BENCH.read_text(), {
        "corner": corner.name, "process": corner.process, "vdd": f"{vdd:g}", "temp": f"{corner.temp:g}",
        "includes": "\n".join(f".include {cell}.spice" for cell in (ARRAY, BUFFER, LOAD)),
        "clk_wave": _pwl(clock), "d_wave": _pwl(data), "rb_wave": _pwl(reset),
        "buffers": "\n".join(buffers), "array": array, "loads": "\n".join(loads),
        "step": f"{ramp / STEPS_PER_RAMP:.6g}", "stop": f"{plan.stop:.6g}", "measures": _measures(vdd),
    })
    return text, {f"{cell}.spice": netlists[cell] for cell in (ARRAY, BUFFER, LOAD)}


# LOG
def parse(log_text, label="shift run"):
    """Value of every measure of the run, failing on a missing, repeated or garbled one."""
    wanted = set(measure_names())
    found = {}
    for line in log_text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        name = match.group(1).lower()
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value) or name in found:
            raise ShiftError(f"{label}: unparsed line '{line.strip()}'")
        found[name] = value
    missing = [name for name in measure_names() if name not in found]
    if missing:
        shown = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise ShiftError(f"{label}: the log has no value of {shown}")
    return found


# JUDGE
def expected_bit(state):
    """The bit that must carry the 1 in a state, or None where every Q must be low."""
    return int(state[4:]) if state.startswith("edge") else None


def misplaced(values, vdd):
    """Every Q level in the wrong place, as text, empty when the bit walked right."""
    wrong = []
    for state in state_names():
        high = expected_bit(state)
        for bit in range(BITS):
            level = values[f"q{bit}_{state}"]
            if bit == high and level <= HIGH_SHARE * vdd:
                wrong.append(f"Q{bit} at {level:.4g} V after {state}, not above {HIGH_SHARE * vdd:.4g} V")
            elif bit != high and level >= LOW_SHARE * vdd:
                wrong.append(f"Q{bit} at {level:.4g} V after {state}, not below {LOW_SHARE * vdd:.4g} V")
    return wrong


def figures(values, vdd):
    """Delays and slews in ps and cycle energies in fJ, once the bit is judged to have walked right."""
    wrong = misplaced(values, vdd)
    if wrong:
        raise ShiftError("the bit did not walk from D to Q4 one edge a bit: " + "; ".join(wrong))
    timed = {name: value for name, value in values.items() if "delay" in name or "slew" in name}
    bad = [name for name, value in timed.items() if value <= 0]
    if bad:
        raise ShiftError(f"not positive: {', '.join(sorted(bad))}")
    result = {name: value * 1e12 for name, value in timed.items()}
    result["reset_low"] = values["reset_low"]
    for name, _ in cycles():
        array = -values[f"array_{name}"] * vdd * 1e15
        clock = -values[f"clock_{name}"] * vdd * 1e15
        result.update({f"array_{name}": array, f"clock_{name}": clock, f"energy_{name}": array + clock})
    return result


def states_text(values, vdd):
    rows = []
    for state in state_names():
        levels = " ".join("1" if values[f"q{bit}_{state}"] > HIGH_SHARE * vdd else
                          "0" if values[f"q{bit}_{state}"] < LOW_SHARE * vdd else "x" for bit in range(BITS))
        rows.append(f"  {state:<9} {levels}")
    return rows


# REPORT
def commit_of(root=ROOT):
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                              check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise ShiftError("cannot read the commit of the working tree") from None
    return head + (" with uncommitted changes" if dirty else "")


def report(values, result, corner, slew_ns, commit, seconds):
    vdd = corner.vdd
    lines = [
        f"ug_sipo_array shift run at {corner.name}, {vdd:g} V, {corner.temp:g} C "
        f"(python -m ugvale shift, commit {commit}, {seconds:.1f} s of ngspice)",
        f"D, CLK and RESET_B through {BUFFER} from ramps of {slew_ns:g} ns (20% to 80%), "
        f"every Q loaded by {FANOUT} extracted {LOAD}, clock period {PERIOD_NS:g} ns",
        "",
        "Q0 to Q4 after each step (1 above 90%, 0 below 10% of the supply)",
        *states_text(values, vdd),
        "",
        "bit  CLK to Q rise (ps)  Q rise slew (ps)  CLK to Q fall (ps)  Q fall slew (ps)",
    ]
    for bit in range(BITS):
        falls = (f"{result[f'fall_delay{bit + 1}']:18.1f}  {result[f'fall_slew{bit + 1}']:16.1f}"
                 if bit + 1 < BITS else f"{'at reset':>18}  {'':>16}")
        lines.append(f"Q{bit}   {result[f'rise_delay{bit}']:18.1f}  {result[f'rise_slew{bit}']:16.1f}  {falls}")
    lines += [
        "(the rise is at the bit's own edge, the fall at the next edge)",
        "",
        f"CLK rise slew at the array: {result['clock_slew']:.1f} ps",
        f"RESET_B to Q4 fall: {result['reset_delay']:.1f} ps, slew {result['reset_slew']:.1f} ps",
        f"RESET_B lowest while released: {result['reset_low']:.4f} V",
        "",
        "cycle    array (fJ)  clock buffer (fJ)  both (fJ)",
    ]
    for name, _ in cycles():
        lines.append(f"{name:<8} {result[f'array_{name}']:10.2f}  {result[f'clock_{name}']:17.2f}  "
                     f"{result[f'energy_{name}']:9.2f}")
    lines.append("(each cycle holds one rising and one falling clock edge, its window opens "
                 f"{LEAD_SHARE * PERIOD_NS:g} ns ahead of the rising edge)")
    return "\n".join(lines) + "\n"


# RUN
def load_netlists(build):
    extracted = Path(build) / "extracted"
    netlists = {}
    for cell in (ARRAY, BUFFER, LOAD):
        path = extracted / f"{cell}.spice"
        if not path.is_file():
            raise ShiftError(f"{path} is missing; make sipo-shift extracts it "
                             f"(signoff extract signoff/ugvale.toml {cell})")
        netlists[cell] = path.read_text()
    return netlists


def run(params, build):
    """Values and figures of one shift run, and its seconds of ngspice."""
    try:
        corner = load_sizing(Path(params) / "sizing.toml").corners[CORNER]
        slew = load_nominal(Path(params) / "characterise.toml").slew
    except ParamsError as error:
        raise ShiftError(str(error)) from None
    text, files = deck(corner, slew, load_netlists(build))
    start = time.perf_counter()
    try:
        log = simulate(text, files, Path(build) / "shift" / "failed", "sipo_array_shift")
    except SpiceError as error:
        raise ShiftError(str(error)) from None
    seconds = time.perf_counter() - start
    values = parse(log)
    return corner, slew, values, figures(values, corner.vdd), seconds


def shift_command(params, build):
    # A failed run must not leave the last good report in place
    path = Path(build) / "shift" / "report.txt"
    path.unlink(missing_ok=True)
    corner, slew, values, result, seconds = run(params, build)
    text = report(values, result, corner, slew, commit_of(), seconds)
    write_atomic(path, text)
    sys.stdout.write(text)
    return 0
