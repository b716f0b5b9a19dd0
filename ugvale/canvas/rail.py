import re
import sys

from ugvale.canvas.study import StudyError
from ugvale.params import ROOT, load_sizing
from ugvale.spice import SpiceError, simulate

BENCHES = ROOT / "benches"
FAILED = ROOT / "build" / "rail" / "failed"
CELL = "ug_dfrq_1"
PORTS = ("D", "CLK", "RESET_B", "Q", "VDD", "VSS")
FLIP_FLOPS = 8
EDGES = ("qrise", "qfall")      # the clock edges that store 1 and 0
RAILS = ("vdd", "vss")
SETTLED_SHARE = 0.10

# PLACEHOLDER LINES
# The start of every line of that kind in a bench, and the one form it may take
LINES = {
    "process": (r"\.lib\b", ".lib cornerMOSlv.lib mos_@PROCESS@"),
    "temp": (r"\.temp\b", ".temp @TEMP@"),
    "vdd": (r"\.param\s+vdd\s*=", ".param vdd=@VDD@"),
    "rsegment": (r"\.param\s+rsegment\s*=", ".param rsegment=@RSEGMENT@"),
}
PLACEHOLDER = re.compile(r"@\w+@")

# FIGURES
SINGLE_KINDS = {"ipeak_vdd": "A", "ipeak_vss": "A", "qint_vdd": "C", "qint_vss": "C", "qint_clk": "C",
                "ileak_before": "A", "ileak_after": "A", "qedge_vdd": "C", "q_final": "V"}
EIGHT_KINDS = {"ipeak_vdd": "A", "ipeak_vss": "A", "qint_vdd": "C", "qint_vss": "C", "drop_vdd": "V",
               "drop_vss": "V"}
SINGLE = {f"{kind}_{edge}": unit for edge in EDGES for kind, unit in SINGLE_KINDS.items()} | {"window": "s"}
EIGHT = ({f"{kind}_{edge}": unit for edge in EDGES for kind, unit in EIGHT_KINDS.items()}
         | {f"q_final_{edge}_{index}": "V" for edge in EDGES for index in range(1, FLIP_FLOPS + 1)})

RAIL_LINE = re.compile(r"^\s*rail(\s|$)")
FIGURE = re.compile(r"^\s*rail\s+(\w+)\s+(\S+)\s+(\S+)\s*$")
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(nan|inf|infinity)", re.IGNORECASE)


class RailError(Exception):
    pass


# BENCH
def fill(bench_text, values):
    """The bench with each named placeholder line filled in."""
    lines = bench_text.splitlines()
    for key, value in values.items():
        start, template = LINES[key]
        found = [index for index, line in enumerate(lines) if re.match(start, line.strip(), re.IGNORECASE)]
        if not found:
            raise RailError(f"the bench has no '{template}' line")
        if len(found) > 1:
            raise RailError(f"the bench has {len(found)} lines of the kind '{template}', not one")
        line = lines[found[0]].strip()
        if line != template:
            raise RailError(f"the bench has '{line}' where the runner fills in '{template}'")
        lines[found[0]] = PLACEHOLDER.sub(value, template)

    # A placeholder left anywhere means the bench and the runner disagree
    leftover = PLACEHOLDER.search("\n".join(lines))
    if leftover:
        raise RailError(f"the bench has a placeholder {leftover.group()} that the runner does not fill")
    return "\n".join(lines) + "\n"


def corner_values(corner):
    return {"process": corner.process, "temp": f"{corner.temp:g}", "vdd": f"{corner.vdd:g}"}


def check_ports(netlist_text):
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*)$", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise RailError(f"the netlist has no subcircuit {CELL}")
    ports = tuple(match.group(1).upper().split())
    if ports != PORTS:
        raise RailError(f"{CELL} has ports {' '.join(ports)}, the benches place it by {' '.join(PORTS)}")


def segment_resistance(temp, rail_width_um, segment_um, metal1):
    """Metal1 resistance of one flip-flop's length of rail, in ohms, from the study's Metal1 figures."""
    try:
        return metal1.resistance(temp, segment_um, rail_width_um)
    except StudyError as error:
        raise RailError(str(error)) from None


def read_bench(name):
    path = BENCHES / name
    if not path.is_file():
        raise RailError(f"no bench at {path}")
    return path.read_text()


# LOG
def read_figures(log_text, expected):
    """Every 'rail <name> <value> <unit>' line of a log, each expected name exactly once."""
    figures = {}
    for line in log_text.splitlines():
        if not RAIL_LINE.match(line):
            continue
        match = FIGURE.match(line)
        if not match:
            raise RailError(f"unparsed rail line '{line.strip()}'")
        name, text, unit = match.groups()
        if name not in expected:
            raise RailError(f"unexpected rail figure {name}")
        if name in figures:
            raise RailError(f"rail figure {name} appears more than once")
        if unit != expected[name]:
            raise RailError(f"rail figure {name} is in {unit}, not {expected[name]}")
        if NOT_FINITE.fullmatch(text):
            raise RailError(f"rail figure {name} is {text}, not a finite number")
        if not NUMBER.fullmatch(text):
            raise RailError(f"rail figure {name} has no readable number ('{text}')")
        figures[name] = float(text)

    missing = [name for name in expected if name not in figures]
    if missing:
        raise RailError(f"the log has no rail figure {', '.join(missing)}")
    return figures


def check_settled(figures, vdd):
    for name, value in figures.items():
        if not name.startswith("q_final_"):
            continue
        target = vdd if "_qrise" in name else 0.0
        if abs(value - target) > SETTLED_SHARE * vdd:
            raise RailError(f"{name} is {value:.4g} V, more than {SETTLED_SHARE:.0%} of {vdd:g} V "
                            f"from {target:g} V, so Q did not settle")


def check_positive(figures, kinds):
    # ngspice reads 0 for a maximum over a window outside the run instead of failing the measure
    for name, value in figures.items():
        if name.startswith(kinds) and value <= 0:
            raise RailError(f"{name} is {value:g}, so its window missed the clock edge")


def worst(figures, kind):
    return max(figures[f"{kind}_{rail}_{edge}"] for rail in RAILS for edge in EDGES)


def single_figures(log_text, vdd):
    figures = read_figures(log_text, SINGLE)
    check_settled(figures, vdd)
    check_positive(figures, ("ipeak_",))
    figures["ipeak_worst"] = worst(figures, "ipeak")
    return figures


def eight_figures(log_text, vdd):
    figures = read_figures(log_text, EIGHT)
    check_settled(figures, vdd)
    check_positive(figures, ("ipeak_", "drop_"))
    figures["ipeak_worst"] = worst(figures, "ipeak")
    figures["drop_worst"] = worst(figures, "drop")
    return figures


# RUNNERS
def rail_current(netlist_text, corner, failed=FAILED):
    """Supply current and charge of one ug_dfrq_1 on the edges that store 1 and 0, in SI units."""
    check_ports(netlist_text)
    deck = fill(read_bench("rail_current_dff.sp"), corner_values(corner))
    log = simulate(deck, {"dut.spice": netlist_text}, failed, f"rail_current_{corner.name}")
    return single_figures(log, corner.vdd)


def rail_eight(netlist_text, corner, rail_width_um, segment_um, metal1, failed=FAILED):
    """Feed current and far-end drop of eight ug_dfrq_1 on one pair of Metal1 rails, in SI units.

    Each flip-flop taps the far end of its own segment, one flip-flop wide.
    """
    check_ports(netlist_text)
    if metal1.flip_flops != FLIP_FLOPS:
        raise RailError(f"the bench holds {FLIP_FLOPS} flip-flops, the study asks for {metal1.flip_flops}")
    segment_text = f"{segment_resistance(corner.temp, rail_width_um, segment_um, metal1):.6g}"
    segment = float(segment_text)
    values = {**corner_values(corner), "rsegment": segment_text}
    deck = fill(read_bench("rail_eight_dff.sp"), values)
    log = simulate(deck, {"dut.spice": netlist_text}, failed, f"rail_eight_{corner.name}")
    figures = eight_figures(log, corner.vdd)
    figures["r_segment"] = segment
    figures["r_total"] = FLIP_FLOPS * segment
    return figures


def rail_command(params, build):
    netlist = build / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        print(f"ugvale: no extracted netlist {netlist}; run make extract first", file=sys.stderr)
        return 2
    corner = load_sizing(params / "sizing.toml").corners["ff"]
    try:
        figures = rail_current(netlist.read_text(), corner)
    except (RailError, SpiceError) as error:
        print(f"ugvale: rail-current: {error}", file=sys.stderr)
        return 2
    for edge, stored in (("qrise", 1), ("qfall", 0)):
        print(f"rail-current: edge storing {stored} at {corner.name}: peak VDD "
              f"{figures[f'ipeak_vdd_{edge}'] * 1e6:.2f} uA, VSS {figures[f'ipeak_vss_{edge}'] * 1e6:.2f} uA, "
              f"charge from VDD {figures[f'qedge_vdd_{edge}'] * 1e15:.2f} fC")
    print(f"rail-current: worst peak {figures['ipeak_worst'] * 1e6:.2f} uA")
    return 0
