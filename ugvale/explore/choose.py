import math

GRID_TOLERANCE_V = 1e-6


class ChoiceError(Exception):
    pass


def _voltage(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ChoiceError(f"{name} must be a voltage, not {value!r}")
    if value <= 0:
        raise ChoiceError(f"{name} must be positive, not {value}")
    return float(value)


def on_grid(value, top_v, step_v):
    steps = (top_v - value) / step_v
    return abs(steps - round(steps)) < GRID_TOLERANCE_V / step_v


def pick_supply(paths, budget_s, functional_floor_v, margin_v, path_floor_v, top_v, step_v):
    """Lowest grid point whose slow-corner path meets the budget with the margin above the
    functional floor, raised to the path floor where that is higher.

    paths maps each measured grid point to its slow-corner path delay in seconds, the worse
    of both temperatures; None marks a point whose path figure is missing.
    """
    functional_floor_v = _voltage(functional_floor_v, "the functional floor")
    if path_floor_v is not None:
        path_floor_v = _voltage(path_floor_v, "path_floor_v")
        if not on_grid(path_floor_v, top_v, step_v):
            raise ChoiceError(f"path_floor_v {path_floor_v} V is not a point of the {step_v * 1000:.0f} mV grid")
    lowest = functional_floor_v + margin_v - GRID_TOLERANCE_V
    chosen = None
    for vdd in sorted(paths):
        if vdd < lowest:
            continue
        delay = paths[vdd]
        if delay is None:
            raise ChoiceError(f"no slow-corner path figure at {vdd:.3f} V")
        if delay <= budget_s:
            chosen = vdd
            break
    if chosen is None:
        raise ChoiceError(f"no measured supply from {lowest:.3f} V up meets the {budget_s * 1e9:g} ns path budget")
    if path_floor_v is not None and path_floor_v > chosen + GRID_TOLERANCE_V:
        return round(path_floor_v, 6), "path floor"
    return round(chosen, 6), "sweep"


def energy_delay(result):
    return result.worst_energy * result.worst_delay


def pick_length(rows, path_met):
    """Length with the smallest energy-delay product, relative to the shortest length and averaged
    over the test circuits, among lengths whose slow-corner path meets the budget.

    rows maps each length to {circuit: GateResult}; path_met maps each length to True or False.
    """
    if not rows:
        raise ChoiceError("no gate length was measured")
    reference = min(rows)
    circuits = sorted(rows[reference])
    scores = {}
    for length, results in rows.items():
        if sorted(results) != circuits:
            raise ChoiceError(f"length {length} um lacks a test circuit")
        if length not in path_met:
            raise ChoiceError(f"length {length} um has no path figure")
        scores[length] = sum(energy_delay(results[name]) / energy_delay(rows[reference][name])
                             for name in circuits) / len(circuits)
    allowed = [length for length in sorted(rows) if path_met[length]]
    if not allowed:
        raise ChoiceError("no gate length keeps the slow-corner path within the budget")
    return min(allowed, key=lambda length: scores[length]), scores


def slowest(delays):
    """Temperature of the greatest delay; the first listed wins a tie."""
    if not delays:
        raise ChoiceError("no temperature was measured")
    return max(delays, key=lambda temp: delays[temp])


def fastest(delays):
    if not delays:
        raise ChoiceError("no temperature was measured")
    return min(delays, key=lambda temp: delays[temp])
