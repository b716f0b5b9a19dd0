from dataclasses import dataclass, field

from ugvale.cells.table import CENTRAL_CELLS, GRID, finger_capable
from ugvale.explore.gates import Pair


class SearchError(Exception):
    pass


@dataclass(frozen=True)
class Bounds:
    minimum: float
    room: dict          # nmos, pmos: largest single device, um
    fingers: bool       # every cell that uses the pair can draw it as two fingers
    cells: tuple        # the cells whose rooms these are


@dataclass
class Step:
    pair: Pair
    rise: float
    fall: float
    note: str = ""

    @property
    def ratio(self):
        return self.rise / self.fall


@dataclass
class Search:
    circuit: str
    bounds: Bounds
    end: str = ""               # balanced, bound or count
    reason: str = ""
    steps: list = field(default_factory=list)

    @property
    def balanced(self):
        return self.end == "balanced"

    @property
    def chosen(self):
        """The balanced pair, or else the best-balanced pair that was drawable."""
        if not self.steps:
            raise SearchError(f"{self.circuit}: the width search measured nothing")
        if self.balanced:
            return self.steps[-1]
        return min(self.steps, key=lambda step: abs(step.ratio - 1))


def _on_grid(width, fingers):
    unit = GRID * fingers
    return round(round(width / unit) * unit, 4)


def bounds(circuit, canvas):
    users = sorted({cell.name for cell in CENTRAL_CELLS.values()
                    for device in cell.devices if device.circuit == circuit})
    if not users:
        raise SearchError(f"{circuit}: no central cell sizes a device from this pair")
    missing = [name for name in users if name not in canvas.room]
    if missing:
        raise SearchError(f"{circuit}: params/canvas.toml states no room for {', '.join(missing)}")
    room = {kind: min(canvas.room[name][kind] for name in users) for kind in ("nmos", "pmos")}
    return Bounds(canvas.min_width, room, finger_capable(circuit), tuple(users))


def drawable(width, kind, count, limits):
    if count > 1 and not limits.fingers:
        return False
    tolerance = GRID / 2
    return limits.minimum * count - tolerance <= width <= limits.room[kind] * count + tolerance


def fingers_for(width, kind, limits):
    """The fewest fingers that draw this total, or None where it falls outside the drawable set."""
    return next((count for count in (1, 2) if drawable(width, kind, count, limits)), None)


def balanced(rise, fall, margin):
    ratio = rise / fall
    return 1 - margin <= ratio <= 1 + margin


def search(circuit, measure, limits, step_um, nmos_factor, margin, iterations):
    """Widen the PMOS until rise and fall agree, raising the NMOS where that is not possible.

    measure(pair) returns the worst rise and fall delays. Both devices of a pair take
    the same finger count, because flexcell's drive fingers every device of a column.
    """
    result = Search(circuit, limits)
    nmos = _on_grid(limits.minimum, 1)
    while True:
        count = fingers_for(nmos, "nmos", limits)
        if count is None and limits.fingers and nmos < 2 * limits.minimum:
            nmos = _on_grid(2 * limits.minimum, 2)
            count = fingers_for(nmos, "nmos", limits)
        if count is None:
            result.end = "bound"
            result.reason = f"the NMOS left the drawable set at {nmos:.3f} um"
            return result
        nmos = _on_grid(nmos, count)

        pmos = _on_grid(count * limits.minimum, count)
        if not drawable(pmos, "pmos", count, limits):
            result.end = "bound"
            result.reason = f"no PMOS can be drawn beside a {count}-finger NMOS"
            return result
        while drawable(pmos, "pmos", count, limits):
            if len(result.steps) >= iterations:
                result.end = "count"
                result.reason = f"the iteration limit of {iterations} was reached"
                return result
            rise, fall = measure(Pair(nmos, pmos, count))
            result.steps.append(Step(Pair(nmos, pmos, count), rise, fall))
            if balanced(rise, fall, margin):
                result.end = "balanced"
                return result
            # A wider PMOS only speeds the rise further
            if rise < (1 - margin) * fall:
                result.steps[-1].note = "rise faster than fall, so the NMOS steps up"
                break
            pmos = _on_grid(pmos + step_um, count)
        else:
            result.steps[-1].note = "PMOS at its bound, so the NMOS steps up"
        nmos = _on_grid(nmos * nmos_factor, count)
