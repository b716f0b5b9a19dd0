from dataclasses import dataclass

from ugvale.explore.spice import corner_lines, kit_cells, parameter_line, run
from ugvale.spice import SpiceError

CELLS = ("sg13g2_dfrbp_1", "sg13g2_mux2_1", "sg13g2_buf_1")
PUSH_OUT = 0.10         # capture clock to Q may grow by 10% at the setup limit
SETTLE = 0.10
UNIT_PER_FO4 = 20       # time unit of the bench against the inverter's delay at fanout of 4
RAMP_PER_FO4 = 2
REFERENCE_UNITS = 8     # launch to capture separation of the reference run
GROWTH = 4
TRIES = 6
BRACKET_STEPS = 8
BISECTION_STEPS = 10


class NoCapture(SpiceError):
    pass


@dataclass
class PathEdge:
    data_rises: bool
    path_s: float = 0.0         # smallest launch to capture separation that meets the push-out
    launch_s: float = 0.0       # clock to Q of the launching register
    mux_s: float = 0.0
    capture_s: float = 0.0      # clock to Q of the capturing register, far from setup
    runs: int = 0
    reason: str = ""

    @property
    def setup_s(self):
        return self.path_s - self.launch_s - self.mux_s


def worst(edges):
    """Path delay of one corner and temperature, the worse data edge."""
    return max(edge.path_s for edge in edges)


def _run(condition, length, unit, ramp, separation, data_rises):
    include = corner_lines(condition.process, condition.temp) + [parameter_line({
        "vdd": condition.vdd, "u": unit, "ramp": ramp, "sep": separation,
        "d_pre": 0 if data_rises else 1,
    })]
    figures, _ = run("path.sp", include, files={"cells.sp": kit_cells(CELLS, length)},
                     label=f"path_{condition.label}")
    return figures


def _captured(figures, vdd, data_rises):
    """Both registers held the old bit before the launch, and the capture took the new one."""
    old, new = (0.0, vdd) if data_rises else (vdd, 0.0)
    for name, target in (("q1_set", old), ("q2_set", old), ("q1_end", new), ("q2_end", new)):
        if name not in figures:
            return False
        if abs(figures[name] - target) > SETTLE * vdd:
            return False
    return abs(figures["q2_end"] - figures.get("q2_early", -1.0)) <= 0.01 * vdd


def measure_edge(condition, length, fo4_s, data_rises):
    edge = PathEdge(data_rises)
    unit = UNIT_PER_FO4 * fo4_s
    ramp = RAMP_PER_FO4 * fo4_s
    for _ in range(TRIES):
        reference = _run(condition, length, unit, ramp, REFERENCE_UNITS * unit, data_rises)
        edge.runs += 1
        if _captured(reference, condition.vdd, data_rises) and "capture" in reference:
            break
        unit *= GROWTH
    else:
        raise NoCapture(f"path at {condition.label}: the registers never captured "
                         f"with {REFERENCE_UNITS} time units between launch and capture")
    for name in ("launch", "mux", "capture"):
        if name not in reference:
            raise SpiceError(f"path at {condition.label}: the reference run printed no {name}")
    edge.launch_s, edge.mux_s, edge.capture_s = (reference[name] for name in ("launch", "mux", "capture"))

    def meets(separation):
        figures = _run(condition, length, unit, ramp, separation, data_rises)
        edge.runs += 1
        return (_captured(figures, condition.vdd, data_rises) and "capture" in figures
                and figures["capture"] <= (1 + PUSH_OUT) * edge.capture_s)

    # BRACKET
    # The data arrives at launch plus MUX2 delay, so the limit lies above that
    arrival = edge.launch_s + edge.mux_s
    low, high = arrival, 2 * arrival
    for _ in range(BRACKET_STEPS):
        if not meets(low):
            break
        high, low = low, low / 2
    else:
        raise SpiceError(f"path at {condition.label}: met the push-out down to {low:.3g} s")
    for _ in range(BRACKET_STEPS):
        if meets(high):
            break
        low, high = high, 2 * high
    else:
        raise NoCapture(f"path at {condition.label}: missed the push-out up to {high:.3g} s")

    # BISECTION
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if meets(middle):
            high = middle
        else:
            low = middle
    edge.path_s = high
    return edge
