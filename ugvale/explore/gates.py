from dataclasses import dataclass, field

from ugvale.explore.spice import corner_lines, parameter_line, run
from ugvale.spice import SpiceError

EDGES = {                # input and output edge of every measured phase of each bench
    "inv": ("a_fall", "a_rise"),
    "nand2": ("a_fall", "a_rise", "b_fall", "b_rise"),
    "nor2": ("a_fall", "a_rise", "b_fall", "b_rise"),
}
SETTLE = 0.10           # every output within 10% of its rail
STEADY = 0.01           # and moving less than 1% of the supply over the last fifth of a phase
GROWTH = 8              # phase length grows by this much while an output has not settled
TRIES = 6
RAMP_DIVISOR = 200      # input ramp against the phase, fast beside the driver copy's own edge
LONGEST_PHASE = 40      # phases per worst delay past which the time step grows too coarse
SHORT_PHASE = 20


@dataclass(frozen=True)
class Condition:
    process: str
    vdd: float
    temp: float

    @property
    def label(self):
        return f"{self.process}_{self.vdd:.3f}V_{self.temp:g}C"


@dataclass(frozen=True)
class Pair:
    nmos: float
    pmos: float
    fingers: int = 1


@dataclass
class GateResult:
    circuit: str
    condition: Condition
    length: float
    pair: Pair
    functional: bool
    reason: str = ""
    phase_s: float = 0.0
    delays: dict = field(default_factory=dict)      # edge: seconds
    energies: dict = field(default_factory=dict)    # edge: joules
    runs: int = 0

    def worst(self, figures, direction=None):
        chosen = {edge: value for edge, value in figures.items()
                  if direction is None or edge.endswith(direction)}
        if not chosen:
            raise SpiceError(f"{self.circuit}: no {direction or ''} edge measured")
        return max(chosen.values())

    @property
    def worst_delay(self):
        return self.worst(self.delays)

    @property
    def worst_rise(self):
        return self.worst(self.delays, "rise")

    @property
    def worst_fall(self):
        return self.worst(self.delays, "fall")

    @property
    def worst_energy(self):
        return self.worst(self.energies)

    @property
    def ratio(self):
        return self.worst_rise / self.worst_fall


def edges(circuit):
    if circuit not in EDGES:
        raise SpiceError(f"no test circuit '{circuit}'; the benches are {', '.join(EDGES)}")
    return EDGES[circuit]


def _levels(circuit, figures, vdd):
    """Settled and correct, steady but wrong, or still moving."""
    for edge in edges(circuit):
        if f"d_{edge}" not in figures:
            return "moving", f"{edge}: output never crossed mid-supply in its phase"
        output_high = edge.endswith("rise")
        needed = [f"y_{edge}", f"y_{edge}_early", f"in_{edge}"]
        missing = [name for name in needed if name not in figures]
        if missing:
            raise SpiceError(f"{circuit}: the bench printed no {', '.join(missing)}")
        final, early, driven = (figures[name] for name in needed)
        if abs(final - early) > STEADY * vdd:
            return "moving", f"{edge}: output still moving at the end of its phase"
        target = vdd if output_high else 0.0
        if abs(final - target) > SETTLE * vdd:
            return "wrong", f"{edge}: output settled at {final:.3f} V, more than 10% from its rail"
        if abs(driven - (vdd - target)) > SETTLE * vdd:
            return "wrong", f"{edge}: driver output settled at {driven:.3f} V, more than 10% from its rail"
    return "settled", ""


def _run(circuit, condition, length, pair, phase, ramp, deck=None):
    include = corner_lines(condition.process, condition.temp) + [parameter_line({
        "vdd": condition.vdd, "wn": pair.nmos * 1e-6, "wp": pair.pmos * 1e-6,
        "l": length * 1e-6, "fingers": pair.fingers, "p": phase, "ramp": ramp,
    })]
    figures, _ = run(deck or f"{circuit}.sp", include, label=f"{circuit}_{condition.label}")
    return figures


def measure(circuit, condition, length, pair, first_phase, deck=None):
    """Worst delays and energies of one test circuit, or the reason it does not work."""
    result = GateResult(circuit, condition, length, pair, functional=False)
    phase = first_phase
    for _ in range(TRIES):
        figures = _run(circuit, condition, length, pair, phase, phase / RAMP_DIVISOR, deck)
        result.runs += 1
        state, reason = _levels(circuit, figures, condition.vdd)
        if state != "moving":
            break
        phase *= GROWTH
    if state != "settled":
        result.reason = reason if state == "wrong" else f"{reason} after {TRIES} phase lengths"
        return result

    # A phase far longer than the edges coarsens the time step and slows the input ramp
    worst = max(figures[f"d_{edge}"] for edge in edges(circuit))
    if phase > LONGEST_PHASE * worst:
        shorter = SHORT_PHASE * worst
        retry = _run(circuit, condition, length, pair, shorter, shorter / RAMP_DIVISOR, deck)
        result.runs += 1
        if _levels(circuit, retry, condition.vdd)[0] == "settled":
            figures, phase = retry, shorter

    result.functional = True
    result.phase_s = phase
    for edge in edges(circuit):
        result.delays[edge] = figures[f"d_{edge}"]
        charge = figures.get(f"q_{edge}")
        current = figures.get(f"i_{edge}")
        if charge is None or current is None:
            raise SpiceError(f"{circuit} at {condition.label}: no energy figures for edge {edge}")
        # Settled current times the phase is the leakage, which is taken out
        result.energies[edge] = -condition.vdd * (charge - current * phase)
    return result
