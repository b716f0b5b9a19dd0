import math
from concurrent.futures import ProcessPoolExecutor

from ugvale.explore import gates, path
from ugvale.explore.choose import ChoiceError, fastest, pick_length, pick_supply, slowest
from ugvale.explore.gates import Condition
from ugvale.explore.search import bounds, search
from ugvale.spice import SpiceError, workers
from ugvale.params import CIRCUITS

PHASE_PER_DELAY = 20
SLOWDOWN_PER_STEP = 3   # first guess of how much slower the next lower grid point is
FIRST_PHASE_S = 1e-9
REFERENCE_TEMP = 25.0


class ExploreError(Exception):
    pass


# WORKER TASKS
def _chain(circuit, process, factor, temp, grid, length, pair):
    """One test circuit down the grid at one corner, until it stops working."""
    results = []
    phase = FIRST_PHASE_S
    for vdd in grid:
        condition = Condition(process, round(vdd * factor, 6), temp)
        result = gates.measure(circuit, condition, length, pair, phase)
        results.append((vdd, result))
        if not result.functional:
            break
        phase = PHASE_PER_DELAY * result.worst_delay * SLOWDOWN_PER_STEP
    return results


def _gate(circuit, condition, length, pair, phase):
    return gates.measure(circuit, condition, length, pair, phase)


def _path_edge(condition, length, fo4_s, data_rises):
    try:
        return path.measure_edge(condition, length, fo4_s, data_rises)
    except path.NoCapture as error:
        edge = path.PathEdge(data_rises, path_s=math.inf)
        edge.reason = str(error)
        return edge


def search_circuit(circuit, condition, length, limits, inputs, phase):
    state = {"phase": phase, "runs": 0}

    def measure(pair):
        result = gates.measure(circuit, condition, length, pair, state["phase"])
        state["runs"] += result.runs
        if not result.functional:
            raise SpiceError(f"{circuit} at {condition.label} with {pair}: {result.reason}")
        state["phase"] = PHASE_PER_DELAY * result.worst_delay
        return result.worst_rise, result.worst_fall

    found = search(circuit, measure, limits, inputs.width_step, inputs.nmos_factor,
                   inputs.balance, inputs.iterations)
    return found, state["runs"]


# STAGES
class Explorer:
    def __init__(self, inputs, canvas, pool):
        self.inputs = inputs
        self.canvas = canvas
        self.pool = pool
        self.runs = 0
        # The rooms are read before any run, so a canvas without them fails at once
        self.limits = {circuit: bounds(circuit, canvas) for circuit in CIRCUITS}

    def slow(self):
        return [("ss", self.inputs.slow_factor, temp) for temp in self.inputs.temperatures]

    def chains(self, grid, length):
        """tt and ss chains of every test circuit, and the lowest point at which all ss ones work."""
        corners = [("tt", 1.0, REFERENCE_TEMP)] + self.slow()
        futures = {(process, temp, circuit): self.pool.submit(
                       _chain, circuit, process, factor, temp, grid, length, self.inputs.sweep[circuit])
                   for process, factor, temp in corners for circuit in CIRCUITS}
        chains = {key: future.result() for key, future in futures.items()}
        for chain in chains.values():
            self.runs += sum(result.runs for _, result in chain)

        working = {}
        for (process, temp, circuit), chain in chains.items():
            if process != "ss":
                continue
            for vdd, result in chain:
                working.setdefault(vdd, []).append(result.functional)
        needed = len(self.slow()) * len(CIRCUITS)
        floor = None
        for vdd in grid:
            if len(working.get(vdd, [])) == needed and all(working[vdd]):
                floor = vdd
            else:
                break
        if floor is None:
            raise ExploreError(f"the test circuits fail at the slow corner already at {grid[0]} V")
        return {"chains": chains, "floor": floor, "floor_is_bound": floor == grid[-1]}

    def sweep(self, grid, length):
        """Chains down to the functional floor, then the path at ss on every working point."""
        sweep = self.chains(grid, length)
        estimates = {vdd: self._fo4(sweep["chains"], vdd) for vdd in grid if vdd >= sweep["floor"]}
        sweep["paths"] = self.collect_paths(self.submit_paths(estimates, length))
        return sweep

    @staticmethod
    def _fo4(chains, vdd):
        return {temp: dict(chain)[vdd].worst_delay
                for (process, temp, circuit), chain in chains.items()
                if process == "ss" and circuit == "inv"}

    def submit_paths(self, estimates, length, process="ss", factor=None):
        """Path delay of each point and temperature, both data edges."""
        factor = self.inputs.slow_factor if factor is None else factor
        futures = {}
        for vdd, by_temp in estimates.items():
            for temp, fo4 in by_temp.items():
                condition = Condition(process, round(vdd * factor, 6), temp)
                for rises in (True, False):
                    futures[(vdd, temp, rises)] = self.pool.submit(_path_edge, condition, length, fo4, rises)
        return futures

    def collect_paths(self, futures):
        edges = {key: future.result() for key, future in futures.items()}
        self.runs += sum(edge.runs for edge in edges.values())
        table = {}
        for (vdd, temp, rises), edge in edges.items():
            table.setdefault(vdd, {}).setdefault(temp, []).append(edge)
        return table

    def paths(self, estimates, length, process="ss", factor=None):
        return self.collect_paths(self.submit_paths(estimates, length, process, factor))

    def lengths(self, vdd, sweep):
        tt_phase = {circuit: PHASE_PER_DELAY * dict(sweep["chains"][("tt", REFERENCE_TEMP, circuit)])[vdd].worst_delay
                    for circuit in CIRCUITS}
        condition = Condition("tt", vdd, REFERENCE_TEMP)
        futures = {(length, circuit): self.pool.submit(
                       _gate, circuit, condition, length, self.inputs.sweep[circuit], tt_phase[circuit])
                   for length in self.inputs.lengths for circuit in CIRCUITS}
        rows = {}
        for (length, circuit), future in futures.items():
            result = future.result()
            self.runs += result.runs
            if not result.functional:
                raise ExploreError(f"{circuit} at {vdd} V and L {length} um: {result.reason}")
            rows.setdefault(length, {})[circuit] = result
        fo4 = self._fo4(sweep["chains"], vdd)
        futures = {length: self.submit_paths({vdd: fo4}, length) for length in self.inputs.lengths}
        return rows, {length: self.collect_paths(each)[vdd] for length, each in futures.items()}

    def submit_widths(self, vdd, length, phases):
        condition = Condition("tt", vdd, REFERENCE_TEMP)
        return {circuit: self.pool.submit(search_circuit, circuit, condition, length,
                                          self.limits[circuit], self.inputs, phases[circuit])
                for circuit in CIRCUITS}

    def collect_widths(self, futures):
        found = {}
        for circuit, future in futures.items():
            result, runs = future.result()
            self.runs += runs
            found[circuit] = result
        return found

    def widths(self, vdd, length, phases):
        return self.collect_widths(self.submit_widths(vdd, length, phases))


def worst_path(by_temp):
    return max(path.worst(edges) for edges in by_temp.values())


def path_table(paths):
    """Slow-corner path of each point, the worse of both temperatures."""
    return {vdd: worst_path(by_temp) for vdd, by_temp in paths.items()}


def pool():
    return ProcessPoolExecutor(max_workers=workers())


# CHOICES
def temperature_key(process, temp):
    return f"{process}_{'m' if temp < 0 else ''}{abs(temp):g}C"


def corners(vdd, inputs, slow_paths, fast_paths):
    """ss at the slower and ff at the faster temperature, by the register path."""
    return {
        "tt": ("tt", round(vdd, 6), REFERENCE_TEMP),
        "ss": ("ss", round(vdd * inputs.slow_factor, 6),
               slowest({temp: path.worst(edges) for temp, edges in slow_paths.items()})),
        "ff": ("ff", round(vdd * inputs.fast_factor, 6),
               fastest({temp: path.worst(edges) for temp, edges in fast_paths.items()})),
    }


def width_entry(found):
    chosen = found.chosen
    entry = {"wn_um": chosen.pair.nmos, "wp_um": chosen.pair.pmos, "fingers": chosen.pair.fingers,
             "rise_over_fall": round(chosen.ratio, 4), "search": found.end,
             "iterations": len(found.steps)}
    if found.reason:
        entry["reason"] = found.reason
    return entry


def path_figures(slow_paths, fast_paths):
    figures = {}
    for process, table in (("ss", slow_paths), ("ff", fast_paths)):
        for temp, edges in table.items():
            figures[temperature_key(process, temp)] = round(path.worst(edges) * 1e9, 3)
    return figures


def choose(inputs, sweep, lengths, widths, fast_paths, vdd, rule):
    length, scores = lengths["choice"], lengths["scores"]
    slow_paths = lengths["paths"][length]
    return {
        "vdd": vdd,
        "l_um": length,
        "widths": {circuit: width_entry(found) for circuit, found in widths.items()},
        "corners": corners(vdd, inputs, slow_paths, fast_paths),
        "supply": {"rule": rule, "functional_floor_v": sweep["floor"],
                   "path_ns": path_figures(slow_paths, fast_paths)},
        "length_scores": {f"{key:.2f}": round(value, 4) for key, value in scores.items()},
    }


# WHOLE EXPLORATION
def explore(inputs, canvas, records):
    with pool() as executor:
        explorer = Explorer(inputs, canvas, executor)
        grid = inputs.grid()
        sweep = explorer.sweep(grid, inputs.lengths[0])
        vdd, rule = pick_supply(path_table(sweep["paths"]), inputs.budget_s, sweep["floor"],
                                inputs.margin_v, inputs.path_floor_v, inputs.top_v, inputs.step_v)
        if vdd not in sweep["paths"]:
            sweep["paths"].update(explorer.paths(
                {vdd: Explorer._fo4(sweep["chains"], vdd)}, inputs.lengths[0]))

        rows, length_paths = explorer.lengths(vdd, sweep)
        met = {length: worst_path(by_temp) <= inputs.budget_s for length, by_temp in length_paths.items()}
        length, scores = pick_length(rows, met)

        phases = {circuit: PHASE_PER_DELAY * rows[length][circuit].worst_delay for circuit in CIRCUITS}
        widths = explorer.widths(vdd, length, phases)
        fo4 = rows[length]["inv"].worst_delay
        fast_paths = explorer.paths({vdd: {temp: fo4 / 2 for temp in inputs.temperatures}}, length,
                                    process="ff", factor=inputs.fast_factor)[vdd]
        choice = choose(inputs, sweep, {"choice": length, "scores": scores, "paths": length_paths},
                        widths, fast_paths, vdd, rule)
        records.update({"sweep": sweep, "lengths": rows, "length_paths": length_paths,
                        "widths": widths, "fast_paths": fast_paths, "runs": explorer.runs,
                        "budget_ns": inputs.budget_s * 1e9})
        return choice


# CI CHECK
def check(inputs, canvas, committed, records):
    """Sweep V_C and its grid neighbours, search the widths at V_C, and compare."""
    vdd = committed["vdd"]
    floor = committed["supply"]["functional_floor_v"]
    grid = [round(vdd + inputs.step_v, 6), vdd, round(vdd - inputs.step_v, 6)]
    grid = [point for point in grid if point >= inputs.lowest_v - 1e-9]
    length = committed["l_um"]
    with pool() as executor:
        explorer = Explorer(inputs, canvas, executor)
        sweep = explorer.chains(grid, length)
        tt = {circuit: dict(sweep["chains"][("tt", REFERENCE_TEMP, circuit)]) for circuit in CIRCUITS}
        for circuit in CIRCUITS:
            if not tt[circuit].get(vdd) or not tt[circuit][vdd].functional:
                raise ExploreError(f"{circuit} does not work at tt and the committed V_C {vdd} V")

        # The widths and the fast corner start with the slow paths on the committed V_C, because the
        # search is the longest task. A V_C that moves fails the comparison all the same.
        estimates = {point: Explorer._fo4(sweep["chains"], point) for point in grid if point >= sweep["floor"]}
        slow_futures = explorer.submit_paths(estimates, length)
        phases = {circuit: PHASE_PER_DELAY * tt[circuit][vdd].worst_delay for circuit in CIRCUITS}
        width_futures = explorer.submit_widths(vdd, length, phases)
        fo4 = tt["inv"][vdd].worst_delay
        fast_futures = explorer.submit_paths({vdd: {temp: fo4 / 2 for temp in inputs.temperatures}}, length,
                                             process="ff", factor=inputs.fast_factor)
        sweep["paths"] = explorer.collect_paths(slow_futures)
        widths = explorer.collect_widths(width_futures)
        fast_paths = explorer.collect_paths(fast_futures)[vdd]

        paths = path_table(sweep["paths"])
        chosen, rule = pick_supply(paths, inputs.budget_s, floor, inputs.margin_v,
                                   inputs.path_floor_v, inputs.top_v, inputs.step_v)
        # Floor case: a path floor one point above V_C must win over the sweep
        above = round(chosen + inputs.step_v, 6)
        floor_case, floor_rule = pick_supply(paths, inputs.budget_s, floor, inputs.margin_v,
                                             above, inputs.top_v, inputs.step_v)
        if floor_case != above or floor_rule != "path floor":
            raise ChoiceError(f"a path floor of {above} V picked {floor_case} V by the {floor_rule}")
        scores = {float(key): value for key, value in committed["length_scores"].items()}
        lengths = {"choice": length, "scores": scores, "paths": {length: sweep["paths"][vdd]}}
        sweep["floor"] = floor
        choice = choose(inputs, sweep, lengths, widths, fast_paths, chosen, rule)
        records.update({"sweep": sweep, "widths": widths, "fast_paths": fast_paths,
                        "runs": explorer.runs, "floor_case": {"path_floor_v": above, "picked": floor_case}})
        return choice
