import time
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from dataclasses import dataclass, field

from ugvale.characterise import register
from ugvale.characterise.arcs import ArcError, arcs, input_states, inputs_of, worst
from ugvale.characterise.constraints import ConstraintError, parse_search, search_deck
from ugvale.characterise.decks import (POINT_FIGURES, DeckError, header, leakage_deck, leakage_pw, state_lines,
                                       subckt_ports, table_deck, window_ns)
from ugvale.params import ROOT
from ugvale.spice import SpiceError, SpiceStopped, resume, simulate, stop_all, workers

FAILED = ROOT / "build" / "characterise" / "failed"
SETTLED_SHARE = 0.02    # an output within this share of the supply of its rail has settled


class CharacteriseError(Exception):
    pass


@dataclass
class Table:
    slews: list         # ns
    loads: list         # pF
    values: list        # one row for each slew


@dataclass
class ArcResult:
    arc: object
    tables: dict        # cell_rise, rise_transition, cell_fall, fall_transition, rise_power, fall_power


@dataclass
class CellResult:
    cell: object
    area: float
    arcs: list = field(default_factory=list)
    capacitance: dict = field(default_factory=dict)     # pin: (rise pF, fall pF)
    leakage: list = field(default_factory=list)         # (state, pW)


@dataclass
class CornerRun:
    decks: int = 0
    simulations: int = 0
    seconds: float = 0.0


# PARSING
def parse_points(log_text, grid, label):
    """Figures of every grid point from the POINT lines of a table deck."""
    expected = {(row, column) for row in range(len(grid["slew_ns"])) for column in range(len(grid["load_pf"]))}
    points = {}
    for line in log_text.splitlines():
        if not line.startswith("POINT"):
            continue
        fields = line.split()
        if len(fields) != 4 + 2 * len(POINT_FIGURES) or fields[3] not in ("rise", "fall"):
            raise CharacteriseError(f"{label}: unparsed line '{line.strip()}'")
        try:
            row, column = int(fields[1]), int(fields[2])
            values = [float(value) for value in fields[4:]]
        except ValueError:
            raise CharacteriseError(f"{label}: unparsed line '{line.strip()}'") from None
        edges = [dict(zip(POINT_FIGURES, values[:len(POINT_FIGURES)])),
                 dict(zip(POINT_FIGURES, values[len(POINT_FIGURES):]))]
        points[row, column] = (fields[3] == "rise", edges)
    if set(points) != expected:
        missing = sorted(expected - set(points))
        raise CharacteriseError(f"{label}: {len(missing)} grid points have no figures, first {missing[:1]}")
    return points


def parse_states(log_text, states, vdd, label):
    """Leakage power of each input state, summed over the supply and the input sources."""
    powers = {}
    for index, currents, line in state_lines(log_text, label, CharacteriseError):
        if not 0 <= index < len(states) or len(currents) != 1 + len(states[index]):
            raise CharacteriseError(f"{label}: unparsed line '{line}'")
        state = states[index]
        powers[index] = leakage_pw([vdd, *(vdd * level for _, level in state)], currents)
        if powers[index] <= 0:
            raise CharacteriseError(f"{label}: leakage of {dict(state)} is {powers[index]:.4g} pW, not positive")
    if set(powers) != set(range(len(states))):
        raise CharacteriseError(f"{label}: {len(states) - len(powers)} input states have no supply current")
    return powers


# FIGURES OF ONE TABLE
def edge_figures(point, load_pf, window, vdd, label):
    """Delay, slew and internal energy of the output edges, keyed by rise and fall, and the pin's charge."""
    rises_first, edges = point
    figures = {}
    pin = {}
    for index, edge in enumerate(edges):
        output_rises = rises_first == (index == 0)
        rail = vdd if output_rises else 0.0
        if abs(edge["level"] - rail) > SETTLED_SHARE * vdd:
            raise CharacteriseError(
                f"{label}: output at {edge['level']:.4g} V at the end of a {window:.4g} ns window, "
                f"not settled at {rail:g} V; lengthen the corner's settle time")
        supply_j = vdd * -edge["charge"]
        leakage_j = vdd * -edge["tail"] * window * 1e-9
        load_j = load_pf * 1e-12 * vdd * vdd if output_rises else 0.0
        figures["rise" if output_rises else "fall"] = {
            "delay": edge["delay"] * 1e9,
            "slew": edge["slew"] * 1e9,
            "energy": (supply_j - leakage_j - load_j) * 1e12,
        }
        pin["rise" if index == 0 else "fall"] = abs(edge["pin_charge"]) / vdd * 1e12
    for name in ("rise", "fall"):
        if figures[name]["delay"] <= 0 or figures[name]["slew"] <= 0:
            raise CharacteriseError(f"{label}: a {name} delay or slew is not positive")
    return figures, pin


def check_slew_range(arc_result, grid, label):
    """Every output slew must lie inside the slew index, so a cell driving another stays inside its tables."""
    limit = grid["slew_ns"][-1]
    for name in ("rise_transition", "fall_transition"):
        table = arc_result.tables[name]
        for row, values in enumerate(table.values):
            for column, value in enumerate(values):
                if value > limit:
                    raise CharacteriseError(
                        f"{label}: {name} of {value:.4g} ns at slew {table.slews[row]:g} ns and load "
                        f"{table.loads[column]:g} pF lies past the largest slew index, {limit:g} ns; "
                        f"widen the corner's grid")


def slowest(candidates):
    """At one grid point, the figures of the side state with the largest delay, and its key."""
    key, _ = worst({state: figures["delay"] for state, figures in candidates.items()})
    return key, candidates[key]


# JOBS
def _run_job(job):
    deck, netlist, label = job
    return simulate(deck, {"cell.spice": netlist}, FAILED, label)


def _register_job(cell, text, ports, plan, corner, grid, nominal_load, edge):
    """Deck of one register plan."""
    if plan.what == "windows":
        return register.window_deck(cell.name, ports, plan.name, plan.windows, plan.slews, plan.loads,
                                    corner, grid, "cell.spice", edge)
    if plan.what == "leakage":
        return register.leakage_deck(cell.name, ports, text, plan.states, corner, "cell.spice")
    return search_deck(cell.name, ports, plan.kind, corner, plan.points, grid["slew_ns"][0],
                       grid["register_settle_ns"], nominal_load, "cell.spice", edge)


def _register_figures(plan, log, grid, vdd, label, edge):
    """Parsed figures of one register plan and its count of simulations."""
    if plan.what == "windows":
        return (register.parse_windows(log, plan.windows, plan.slews, plan.loads, grid, vdd, label, edge),
                len(plan.slews) * len(plan.loads))
    if plan.what == "leakage":
        powers = register.parse_leakage(log, plan.states, vdd, label)
        return {"states": list(plan.states), "powers": [powers[index] for index in range(len(plan.states))]}, 1
    found = parse_search(log, plan.points, label)
    return found, sum(runs for _, _, runs in found.values())


def _runs_expected(arc, points):
    """Rough count of the transients of a job, to start the longest first."""
    if isinstance(arc, register.Plan):
        if arc.what == "search":
            return 13 * len(arc.points)
        return len(arc.slews) * len(arc.loads)
    return points if arc is not None else 1


def characterise(cells, corners, grids, netlists, areas, edges, progress=print, nominal_load=None):
    """Liberty figures of every cell at every corner, each input driven by that corner's edge, with the
    run counts of each corner.

    Nothing is returned unless every run of every corner succeeded.
    """
    results = {}
    runs = {}
    resume()
    # Threads, each waiting on one ngspice process, so that the first failure can end the others
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        # Every netlist is read once at the first corner before the long decks start, so that a netlist
        # ngspice cannot read fails at once rather than behind them
        checks = []
        for cell in cells:
            try:
                ports = subckt_ports(netlists[cell.name], cell.name)
            except DeckError as error:
                raise CharacteriseError(f"{cell.name}: {error}") from None
            deck = "\n".join([f"* {cell.name} netlist read", *header(cell.name, ports, corners[0], "cell.spice"),
                              *(f"v{name} {name} 0 0" for name in inputs_of(cell)), ".op", ".end", ""])
            checks.append((deck, netlists[cell.name], f"{corners[0].name}/{cell.name}/netlist"))
        try:
            list(pool.map(_run_job, checks))
        except SpiceError as error:
            raise CharacteriseError(str(error)) from None
        for corner in corners:
            grid = grids[corner.name]
            edge = edges[corner.name]
            points = len(grid["slew_ns"]) * len(grid["load_pf"])
            started = time.monotonic()
            jobs = []
            plans = []          # cell, arc and side state of each job, or cell, None and every input state
            simulations = 0
            for cell in cells:
                text = netlists[cell.name]
                if not cell.combinational:
                    if "register_settle_ns" not in grid or nominal_load is None:
                        raise CharacteriseError(f"{corner.name}: registers need register_settle_ns in the "
                                                f"grid and a nominal load")
                    try:
                        ports = subckt_ports(text, cell.name)
                        for plan in register.plans(cell, grid, nominal_load):
                            deck = _register_job(cell, text, ports, plan, corner, grid, nominal_load, edge)
                            jobs.append((deck, text, f"{corner.name}/{cell.name}/{plan.name}"))
                            plans.append((cell, plan, None))
                    except (DeckError, register.RegisterError) as error:
                        raise CharacteriseError(f"{cell.name}: {error}") from None
                    continue
                try:
                    ports = subckt_ports(text, cell.name)
                    states = input_states(cell)
                    for arc in arcs(cell):
                        for state in arc.states:
                            label = f"{corner.name}/{cell.name}/{arc.pin}_{arc.output}_{_state_name(state)}"
                            deck = table_deck(cell.name, ports, cell.function[arc.output], arc, state,
                                              corner, grid, "cell.spice", edge)
                            jobs.append((deck, text, label))
                            plans.append((cell, arc, state))
                            simulations += points
                    deck = leakage_deck(cell.name, ports, inputs_of(cell), states, corner, "cell.spice")
                    jobs.append((deck, text, f"{corner.name}/{cell.name}/leakage"))
                    plans.append((cell, None, states))
                    simulations += len(states)
                except (DeckError, ArcError) as error:
                    raise CharacteriseError(f"{cell.name}: {error}") from None
            # The searches run first, so that no long deck is left to run alone at the end
            order = sorted(range(len(jobs)), key=lambda index: -_runs_expected(plans[index][1], points))
            futures = {pool.submit(_run_job, jobs[index]): index for index in order}
            wait(futures, return_when=FIRST_EXCEPTION)
            failed = [future for future in futures if future.done() and future.exception()]
            if failed:
                stop_all()
                for future in futures:
                    future.cancel()
                wait(futures)
                resume()
                # A run that failed of its own, not one that the stop ended
                first = min(failed, key=lambda future: isinstance(future.exception(), SpiceStopped))
                raise CharacteriseError(str(first.exception())) from None
            logs = [None] * len(jobs)
            for future, index in futures.items():
                logs[index] = future.result()

            tables = {}
            parsed = {}
            for (_, _, label), (cell, arc, state), log in zip(jobs, plans, logs):
                if isinstance(arc, register.Plan):
                    try:
                        figures, count = _register_figures(arc, log, grid, corner.vdd, label, edge)
                    except (register.RegisterError, ConstraintError) as error:
                        raise CharacteriseError(str(error)) from None
                    parsed.setdefault(cell.name, {})[arc.name] = figures
                    simulations += count
                    continue
                result = results.setdefault((corner.name, cell.name), CellResult(cell, areas[cell.name]))
                if arc is None:
                    powers = parse_states(log, state, corner.vdd, label)
                    result.leakage = [(state[index], powers[index]) for index in range(len(state))]
                    continue
                tables.setdefault((cell.name, arc), {})[state] = _state_points(
                    parse_points(log, grid, label), grid, corner.vdd, label, edge)
            for (name, arc), by_state in tables.items():
                result = results[corner.name, name]
                arc_result, capacitance = assemble(arc, by_state, grid)
                check_slew_range(arc_result, grid, f"{corner.name}/{name}/{arc.pin}_{arc.output}")
                result.arcs.append(arc_result)
                previous = result.capacitance.get(arc.pin, (0.0, 0.0))
                result.capacitance[arc.pin] = tuple(max(a, b) for a, b in zip(previous, capacitance))
            for cell in cells:
                if cell.name in parsed:
                    try:
                        results[corner.name, cell.name] = register.assemble_register(
                            cell, areas[cell.name], parsed[cell.name], grid, Table)
                    except (KeyError, register.RegisterError, ArcError) as error:
                        raise CharacteriseError(f"{corner.name}/{cell.name}: figures missing ({error})") from None
            # The first corner also counts the operating points that read each netlist
            if corner is corners[0]:
                jobs += checks
                simulations += len(checks)
            runs[corner.name] = CornerRun(len(jobs), simulations, time.monotonic() - started)
            progress(f"{corner.name}: {len(jobs)} decks, {simulations} simulations, "
                     f"{runs[corner.name].seconds:.0f} s")
    return results, runs


def _state_name(state):
    return "_".join(f"{name}{level}" for name, level in state) or "alone"


def _state_points(points, grid, vdd, label, edge):
    figures = {}
    for (row, column), point in points.items():
        slew, load = grid["slew_ns"][row], grid["load_pf"][column]
        figures[row, column] = edge_figures(point, load, window_ns(slew, load, grid, edge), vdd, label)
    return figures


def assemble(arc, by_state, grid):
    """Tables of one arc from the figures of each side state, and its pin's capacitance at the centre."""
    rows, columns = len(grid["slew_ns"]), len(grid["load_pf"])
    names = {"rise": ("cell_rise", "rise_transition", "rise_power"),
             "fall": ("cell_fall", "fall_transition", "fall_power")}
    tables = {name: [[0.0] * columns for _ in range(rows)] for pair in names.values() for name in pair}
    for row in range(rows):
        for column in range(columns):
            for edge, (delay, slew, energy) in names.items():
                candidates = {state: points[row, column][0][edge] for state, points in by_state.items()}
                _, figures = slowest(candidates)
                tables[delay][row][column] = figures["delay"]
                tables[slew][row][column] = figures["slew"]
                tables[energy][row][column] = sum(
                    item["energy"] for item in candidates.values()) / len(candidates)
    centre = rows // 2, columns // 2
    pins = [points[centre][1] for points in by_state.values()]
    capacitance = (max(pin["rise"] for pin in pins), max(pin["fall"] for pin in pins))
    return ArcResult(arc, {name: Table(grid["slew_ns"], grid["load_pf"], values)
                           for name, values in tables.items()}), capacitance
