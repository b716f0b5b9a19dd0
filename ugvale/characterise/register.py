from dataclasses import dataclass

from ugvale.characterise.decks import (DELAY_PCT, END_MARGIN_SHARE, LEAD_NS, SLEW_HIGH_PCT, SLEW_LOW_PCT,
                                       TAIL_SHARE, header, leakage_pw, state_lines)
from ugvale.characterise.edge import edge_points

STEP_SHARE = 1 / 50     # largest time step, as a share of the register's settle time


class RegisterError(Exception):
    pass


@dataclass(frozen=True)
class Window:
    pin: str            # pin that switches at the start of the window
    rises: bool
    tested: bool        # with the table's slew, else with the corner's fastest slew
    q: int              # Q at the end of the window
    name: str           # figures of the window are known by this name


# SEQUENCES
# Each table deck runs these windows in order at every grid point. Each pin starts opposite to its
# first edge, so RESET_B starts low and the first window releases it.
def clock_windows():
    """CLK edges that store each value of D, and CLK edges with D equal to Q, which store nothing."""
    return [
        Window("RESET_B", True, False, 0, "release"),
        Window("D", True, False, 0, "d_up"),
        Window("CLK", True, True, 1, "capture_rise"),
        Window("CLK", False, True, 1, "clock_fall_q1"),
        Window("CLK", True, True, 1, "clock_rise_q1"),
        Window("CLK", False, True, 1, "clock_fall_q1_again"),
        Window("D", False, False, 1, "d_down"),
        Window("CLK", True, True, 0, "capture_fall"),
        Window("CLK", False, True, 0, "clock_fall_q0"),
        Window("CLK", True, True, 0, "clock_rise_q0"),
    ]


def clear_windows(clock, data):
    """RESET_B edges that clear a stored 1, then RESET_B edges with Q already low, at a side state."""
    windows = [
        Window("RESET_B", True, False, 0, "release"),
        Window("D", True, False, 0, "d_up"),
        Window("CLK", True, False, 1, "store"),
    ]
    if not clock:
        windows.append(Window("CLK", False, False, 1, "clock_down"))
    if not data:
        windows.append(Window("D", False, False, 1, "d_down"))
    return windows + [
        Window("RESET_B", False, True, 0, "clear_fall"),
        Window("RESET_B", True, True, 0, "reset_rise_q0"),
        Window("RESET_B", False, True, 0, "reset_fall_q0"),
        Window("RESET_B", True, True, 0, "reset_rise_q0_again"),
    ]


def data_windows(clock):
    """D edges with CLK steady, after the register has stored 0."""
    windows = [Window("RESET_B", True, False, 0, "release")]
    if clock:
        windows.append(Window("CLK", True, False, 0, "clock_up"))
    return windows + [Window("D", True, True, 0, "data_rise"), Window("D", False, True, 0, "data_fall")]


def _start_levels(windows):
    """Each pin starts opposite to its first edge, or low when it never switches."""
    levels = {"D": 0, "CLK": 0, "RESET_B": 0}
    seen = set()
    for window in windows:
        if window.pin not in seen:
            levels[window.pin] = 0 if window.rises else 1
            seen.add(window.pin)
    return levels


def register_window_ns(slew_ns, load_pf, grid, edge):
    """Time from the start of one edge to the start of the next, long enough for a capture to settle."""
    return edge.span * slew_ns + grid["register_settle_ns"] + grid["settle_ns_per_pf"] * load_pf


def _waves(windows, window, tested_slew, fast_slew, vdd, edge):
    """PWL points of every pin, each edge starting at its window's start."""
    levels = _start_levels(windows)
    points = {pin: [(0.0, level * vdd)] for pin, level in levels.items()}
    for index, item in enumerate(windows):
        start = LEAD_NS + index * window
        slew = tested_slew if item.tested else fast_slew
        before, after = (0.0, vdd) if item.rises else (vdd, 0.0)
        points[item.pin] += edge_points(edge, start, slew, before, after)
    return points


def _pwl(points):
    # Nine digits, so the points of a fast edge late in a long run stay apart
    return " ".join(f"{time * 1e-9:.9g} {level:.9g}" for time, level in points)


FIGURES = ("charge", "tail", "level", "pin_charge")
EDGE_FIGURES = ("delay", "slew")


def _measures(index, item, start, end, vdd, output):
    low, mid, high = (vdd * pct / 100 for pct in (SLEW_LOW_PCT, DELAY_PCT, SLEW_HIGH_PCT))
    tail = end - TAIL_SHARE * (end - start)
    lines = [
        f"meas tran charge{index} integ i(vvdd) from={start:.6g}n to={end:.6g}n",
        f"meas tran tail{index} avg i(vvdd) from={tail:.6g}n to={end:.6g}n",
        f"meas tran level{index} find v(Q) at={end:.6g}n",
        f"meas tran pin_charge{index} integ i(v{item.pin}) from={start:.6g}n to={end:.6g}n",
    ]
    if output:
        out = "rise" if output == "rise" else "fall"
        pin_edge = "rise" if item.rises else "fall"
        first, last = (low, high) if out == "rise" else (high, low)
        td = f"td={start:.6g}n"
        lines += [
            f"meas tran delay{index} trig v({item.pin}) val={mid:.6g} {td} {pin_edge}=1 "
            f"targ v(Q) val={mid:.6g} {td} {out}=1",
            f"meas tran slew{index} trig v(Q) val={first:.6g} {td} {out}=1 targ v(Q) val={last:.6g} {td} {out}=1",
        ]
    return lines


def _outputs(windows):
    """Q's edge in each window, rise, fall or None."""
    outputs = []
    q = 0
    for item in windows:
        outputs.append(None if item.q == q else ("rise" if item.q else "fall"))
        q = item.q
    return outputs


def window_deck(cell, ports, title, windows, slews, loads, corner, grid, netlist, edge):
    """One deck that runs the windows at every pair of tested slew and load."""
    vdd = corner.vdd
    fast = grid["slew_ns"][0]
    outputs = _outputs(windows)
    lines = [f"* {cell} {title}, {corner.name}"]
    lines += header(cell, ports, corner, netlist)
    for pin in ("D", "CLK", "RESET_B"):
        lines.append(f"v{pin} {pin} 0 pwl(0 0 1 0)")
    lines.append("cload Q 0 1f")
    lines += [".control", "set noaskquit"]
    step = grid["register_settle_ns"] * STEP_SHARE
    for row, slew in enumerate(slews):
        for column, load in enumerate(loads):
            window = register_window_ns(slew, load, grid, edge)
            waves = _waves(windows, window, slew, fast, vdd, edge)
            stop = LEAD_NS + len(windows) * window + END_MARGIN_SHARE * window
            lines += [f"alter @v{pin}[pwl] = [ {_pwl(points)} ]" for pin, points in waves.items()]
            lines += [f"alter cload {load * 1e-12:.6g}", f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n"]
            names = []
            for index, item in enumerate(windows):
                start = LEAD_NS + index * window
                lines += _measures(index, item, start, start + window, vdd, outputs[index])
                names += [f"$&{name}{index}" for name in FIGURES + (EDGE_FIGURES if outputs[index] else ())]
            lines += [f"echo POINT {row} {column} {' '.join(names)}", "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_windows(log_text, windows, slews, loads, grid, vdd, label, edge):
    """Figures of every window at every point: energy in pJ, pin charge over the supply in pF,
    and delay and slew in ns where Q switched."""
    outputs = _outputs(windows)
    counts = [len(FIGURES) + (len(EDGE_FIGURES) if output else 0) for output in outputs]
    expected = {(row, column) for row in range(len(slews)) for column in range(len(loads))}
    points = {}
    for line in log_text.splitlines():
        if not line.startswith("POINT"):
            continue
        fields = line.split()
        try:
            row, column = int(fields[1]), int(fields[2])
            values = [float(value) for value in fields[3:]]
        except (IndexError, ValueError):
            raise RegisterError(f"{label}: unparsed line '{line.strip()}'") from None
        if len(values) != sum(counts) or (row, column) not in expected:
            raise RegisterError(f"{label}: unparsed line '{line.strip()}'")
        slew, load = slews[row], loads[column]
        window = register_window_ns(slew, load, grid, edge)
        figures = {}
        at = 0
        for item, output, count in zip(windows, outputs, counts):
            raw = dict(zip(FIGURES + EDGE_FIGURES, values[at:at + count]))
            at += count
            rail = vdd * item.q
            if abs(raw["level"] - rail) > 0.02 * vdd:
                raise RegisterError(
                    f"{label}: Q at {raw['level']:.4g} V at the end of window {item.name} "
                    f"({window:.4g} ns), not settled at {rail:g} V; lengthen the register settle time")
            supply_j = vdd * -raw["charge"]
            leakage_j = vdd * -raw["tail"] * window * 1e-9
            load_j = load * 1e-12 * vdd * vdd if output == "rise" else 0.0
            entry = {"energy": (supply_j - leakage_j - load_j) * 1e12,
                     "capacitance": abs(raw["pin_charge"]) / vdd * 1e12}
            if output:
                entry["delay"] = raw["delay"] * 1e9
                entry["slew"] = raw["slew"] * 1e9
                if entry["delay"] <= 0 or entry["slew"] <= 0:
                    raise RegisterError(f"{label}: the delay or slew of window {item.name} is not positive")
            figures[item.name] = entry
        points[row, column] = figures
    if set(points) != expected:
        missing = sorted(expected - set(points))
        raise RegisterError(f"{label}: {len(missing)} grid points have no figures, first {missing[0]}")
    return points


# LEAKAGE
def register_states(register):
    """Every legal state of D, CLK, RESET_B and the stored bit, as tuples of (pin, level).

    A low RESET_B holds the bit at 0, so four of the sixteen states cannot be reached."""
    states = []
    for data in (0, 1):
        for clock in (0, 1):
            for clear in (0, 1):
                for stored in (0, 1):
                    if clear == 0 and stored == 1:
                        continue
                    states.append(((register.data, data), (register.clock, clock),
                                   (register.clear, clear), (register.output, stored)))
    return states


def _internal_levels(state):
    """Levels of the latch nodes in a state: the master follows D while CLK is low, else holds Q."""
    levels = dict(state)
    data, clock, clear, stored = levels["D"], levels["CLK"], levels["RESET_B"], levels["Q"]
    master = stored if clock else data
    if not clear and clock:
        master = 0
    return {"m": master, "m_n": 0 if (master and clear) else 1, "s": 1 - stored, "Q": stored,
            "d_n": 1 - data, "clk_n": 1 - clock, "clk_p": clock}


def leakage_deck(cell, ports, netlist_text, states, corner, netlist):
    """Operating point of one copy of the cell for each state, all in one deck.

    Each copy has its own supply and inputs, and a nodeset on its latch nodes leads it to its stored bit.
    """
    nets = {word.lower() for word in netlist_text.split()}
    missing = [name for name in ("m", "m_n", "s", "d_n", "clk_n", "clk_p") if name not in nets]
    if missing:
        raise RegisterError(f"{cell}: the extracted netlist lacks the latch nets {', '.join(missing)}")
    vdd = corner.vdd
    lines = [f"* {cell} leakage of every state, {corner.name}"]
    lines += header(cell, ports, corner, netlist)[:3]
    nodesets = []
    for index, state in enumerate(states):
        levels = dict(state)
        lines.append(f"vvdd{index} VDD{index} 0 {vdd:g}")
        for pin in ("D", "CLK", "RESET_B"):
            lines.append(f"v{pin}{index} {pin}{index} 0 {vdd * levels[pin]:g}")
        connections = {"VSS": "0", "VDD": f"VDD{index}", "D": f"D{index}", "CLK": f"CLK{index}",
                       "RESET_B": f"RESET_B{index}", "Q": f"Q{index}"}
        lines.append(f"x{index} {' '.join(connections[port] for port in ports)} {cell}")
        for net, level in _internal_levels(state).items():
            node = f"Q{index}" if net == "Q" else f"x{index}.{net}"
            nodesets.append(f"v({node})={vdd * level:g}")
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "set noaskquit", "op"]
    for index in range(len(states)):
        sources = [f"vvdd{index}", *(f"v{pin}{index}" for pin in ("D", "CLK", "RESET_B"))]
        lines += [f"let i_{source} = {source}#branch" for source in sources]
        lines.append(f"let q_{index} = v(Q{index})")
        lines.append(f"echo STATE {index} $&q_{index} " + " ".join(f"$&i_{source}" for source in sources))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def parse_leakage(log_text, states, vdd, label):
    """Leakage power of each state in pW, summed over the supply and the inputs, with Q checked."""
    powers = {}
    for index, numbers, line in state_lines(log_text, label, RegisterError):
        if not 0 <= index < len(states) or len(numbers) != 5:
            raise RegisterError(f"{label}: unparsed line '{line}'")
        q_level, currents = numbers[0], numbers[1:]
        state = dict(states[index])
        if abs(q_level - vdd * state["Q"]) > 0.02 * vdd:
            raise RegisterError(f"{label}: state {index} settled with Q at {q_level:.4g} V, not at its stored bit")
        powers[index] = leakage_pw([vdd, *(vdd * state[pin] for pin in ("D", "CLK", "RESET_B"))], currents)
        if powers[index] <= 0:
            raise RegisterError(f"{label}: leakage of state {index} is {powers[index]:.4g} pW, not positive")
    if set(powers) != set(range(len(states))):
        raise RegisterError(f"{label}: {len(states) - len(powers)} states have no supply current")
    return powers


# JOBS
CONSTRAINT_POINTS = (0, 2, 4)   # first, middle and last of the corner's slew index


@dataclass(frozen=True)
class Plan:
    what: str           # windows, leakage or search
    name: str           # clock, clear_CLK0_D1, data_CLK1, leakage, or the search kind
    windows: tuple = ()
    slews: tuple = ()
    loads: tuple = ()
    states: tuple = ()
    kind: object = None
    points: tuple = ()


def plans(cell, grid, nominal_load):
    """Every deck of one register at one corner."""
    from ugvale.characterise.constraints import KINDS

    slews, loads = tuple(grid["slew_ns"]), tuple(grid["load_pf"])
    result = [Plan("windows", "clock", tuple(clock_windows()), slews, loads)]
    for clock in (0, 1):
        for data in (0, 1):
            result.append(Plan("windows", f"clear_CLK{clock}_D{data}", tuple(clear_windows(clock, data)),
                               slews, loads))
    for clock in (0, 1):
        result.append(Plan("windows", f"data_CLK{clock}", tuple(data_windows(clock)), slews, (nominal_load,)))
    result.append(Plan("leakage", "leakage", states=tuple(register_states(cell.register))))
    picked = [slews[index] for index in CONSTRAINT_POINTS]
    for item in KINDS:
        if item.pin == item.related:
            points = tuple((row, 0, slew, slew) for row, slew in enumerate(picked))
        else:
            points = tuple((row, column, constrained, related) for row, constrained in enumerate(picked)
                           for column, related in enumerate(picked))
        result.append(Plan("search", item.name, kind=item, points=points))
    return result


# RESULTS
@dataclass
class Group:
    kind: str           # timing or internal_power
    attributes: list    # (key, value) pairs, written in order
    tables: list        # (Liberty table name, template, Table)


@dataclass
class RegisterResult:
    cell: object
    area: float
    leakage: list       # (state, pW)
    capacitance: dict   # pin: (rise pF, fall pF)
    groups: dict        # pin: list of Group


def _table(cls, slews, loads, values):
    return cls(list(slews), list(loads) if loads is not None else None, values)


def _mean(values):
    values = list(values)
    return sum(values) / len(values)


def worst_table(found, index, two_dimensional, table_class):
    """One constraint table from the searches of one kind in one or more side states.

    found holds each state's {(row, column): (ns, reference ns, runs)}; each entry is the largest
    of the states', the margin that every state needs."""
    from ugvale.characterise.arcs import worst

    keys = set(found[0])
    if any(set(item) != keys for item in found):
        raise RegisterError("the side states of a constraint were searched on different grids")
    rows = sorted({row for row, _ in keys})
    columns = sorted({column for _, column in keys})
    values = [[worst({state: item[row, column][0] for state, item in enumerate(found)})[1] for column in columns]
              for row in rows]
    if two_dimensional:
        return _table(table_class, index, index, values)
    return _table(table_class, index, None, [[row[0] for row in values]])


def assemble_register(cell, area, parsed, grid, table_class):
    """Liberty groups of a register from the parsed figures of all its plans at one corner.

    parsed maps each plan's name to its figures. Where a figure was found in several side states,
    a delay and a constraint take the worst and an energy the mean.
    """
    from ugvale.characterise.arcs import worst
    from ugvale.characterise.constraints import kind as constraint_kind

    slews, loads = grid["slew_ns"], grid["load_pf"]
    rows, columns = range(len(slews)), range(len(loads))
    centre = len(slews) // 2, len(loads) // 2
    register = cell.register
    clock, clear, data, output = register.clock, register.clear, register.data, register.output
    groups = {pin.name: [] for pin in cell.pins if pin.use == "signal"}

    # CLOCK TO Q
    points = parsed["clock"]

    def clock_only(row, column):
        point = points[row, column]
        return _mean(point[name]["energy"] for name in ("clock_rise_q1", "clock_rise_q0"))

    tables = {
        "cell_rise": [[points[r, c]["capture_rise"]["delay"] for c in columns] for r in rows],
        "rise_transition": [[points[r, c]["capture_rise"]["slew"] for c in columns] for r in rows],
        "cell_fall": [[points[r, c]["capture_fall"]["delay"] for c in columns] for r in rows],
        "fall_transition": [[points[r, c]["capture_fall"]["slew"] for c in columns] for r in rows],
        "rise_power": [[points[r, c]["capture_rise"]["energy"] - clock_only(r, c) for c in columns] for r in rows],
        "fall_power": [[points[r, c]["capture_fall"]["energy"] - clock_only(r, c) for c in columns] for r in rows],
    }
    groups[output].append(Group("timing", [("related_pin", f'"{clock}"'), ("timing_sense", "non_unate"),
                                           ("timing_type", "rising_edge")],
                                [(name, "delay", _table(table_class, slews, loads, tables[name]))
                                 for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")]))
    groups[output].append(Group("internal_power", [("related_pin", f'"{clock}"')],
                                [(name, "energy", _table(table_class, slews, loads, tables[name]))
                                 for name in ("rise_power", "fall_power")]))
    rises = ("capture_rise", "clock_rise_q1", "capture_fall", "clock_rise_q0")
    falls = ("clock_fall_q1", "clock_fall_q1_again", "clock_fall_q0")
    capacitance = {clock: (max(points[centre][name]["capacitance"] for name in rises),
                           max(points[centre][name]["capacitance"] for name in falls))}
    clock_power = {
        "rise_power": [[_mean(points[r, 0][name]["energy"] for name in ("clock_rise_q1", "clock_rise_q0"))
                        for r in rows]],
        "fall_power": [[_mean(points[r, 0][name]["energy"] for name in falls) for r in rows]],
    }

    # RESET_B TO Q
    by_state = {name: figures for name, figures in parsed.items() if name.startswith("clear_")}
    cell_fall, fall_transition, fall_power = [], [], []
    for r in rows:
        delays, slews_out, energies = [], [], []
        for c in columns:
            candidates = {name: figures[r, c]["clear_fall"] for name, figures in by_state.items()}
            key, _ = worst({name: entry["delay"] for name, entry in candidates.items()})
            delays.append(candidates[key]["delay"])
            slews_out.append(candidates[key]["slew"])
            energies.append(_mean(figures[r, c]["clear_fall"]["energy"] - figures[r, c]["reset_fall_q0"]["energy"]
                                  for figures in by_state.values()))
        cell_fall.append(delays)
        fall_transition.append(slews_out)
        fall_power.append(energies)
    groups[output].append(Group("timing", [("related_pin", f'"{clear}"'), ("timing_sense", "positive_unate"),
                                           ("timing_type", "clear")],
                                [("cell_fall", "delay", _table(table_class, slews, loads, cell_fall)),
                                 ("fall_transition", "delay", _table(table_class, slews, loads, fall_transition))]))
    groups[output].append(Group("internal_power", [("related_pin", f'"{clear}"')],
                                [("fall_power", "energy", _table(table_class, slews, loads, fall_power))]))
    reset_rises = ("reset_rise_q0", "reset_rise_q0_again")
    capacitance[clear] = (
        max(figures[centre][name]["capacitance"] for figures in by_state.values() for name in reset_rises),
        max(figures[centre][name]["capacitance"] for figures in by_state.values()
            for name in ("clear_fall", "reset_fall_q0")))
    clear_power = {
        "rise_power": [[_mean(figures[r, 0][name]["energy"] for figures in by_state.values() for name in reset_rises)
                        for r in rows]],
        "fall_power": [[_mean(figures[r, 0]["reset_fall_q0"]["energy"] for figures in by_state.values())
                        for r in rows]],
    }

    # DATA
    data_power = {}
    for level in (0, 1):
        figures = parsed[f"data_CLK{level}"]
        data_power[level] = {"rise_power": [[figures[r, 0]["data_rise"]["energy"] for r in rows]],
                             "fall_power": [[figures[r, 0]["data_fall"]["energy"] for r in rows]]}
    capacitance[data] = (max(parsed[f"data_CLK{level}"][centre[0], 0]["data_rise"]["capacitance"] for level in (0, 1)),
                         max(parsed[f"data_CLK{level}"][centre[0], 0]["data_fall"]["capacitance"] for level in (0, 1)))

    # CONSTRAINTS
    searches = {name: figures for name, figures in parsed.items() if name.startswith(("setup_", "hold_", "recovery",
                                                                                        "removal", "width_"))}

    picked = [slews[index] for index in CONSTRAINT_POINTS]

    def timing(pin, related, timing_type, parts, template):
        two = template == "constraint"
        tables = [(f"{edge}_constraint", template,
                   worst_table([searches[name] for name in names], picked, two, table_class))
                  for edge, names in parts]
        groups[pin].append(Group("timing", [("related_pin", f'"{related}"'), ("timing_type", timing_type)], tables))

    timing(data, clock, "setup_rising", [("rise", ["setup_rise"]), ("fall", ["setup_fall"])], "constraint")
    timing(data, clock, "hold_rising", [("rise", ["hold_rise"]), ("fall", ["hold_fall"])], "constraint")
    timing(clear, clock, "recovery_rising", [("rise", ["recovery"])], "constraint")
    timing(clear, clock, "removal_rising", [("rise", ["removal"])], "constraint")
    timing(clock, clock, "min_pulse_width", [("rise", ["width_clk_high"]), ("fall", ["width_clk_low"])], "width")
    resets = [item.name for item in map(constraint_kind, searches) if item.pin == clear and item.related == clear]
    timing(clear, clear, "min_pulse_width", [("fall", sorted(resets))], "width")

    # PIN ENERGY
    def power(pin, figures, when=None):
        attributes = [("when", f'"{when}"')] if when else []
        groups[pin].append(Group("internal_power", attributes,
                                 [(name, "energy_1d", _table(table_class, slews, None, figures[name]))
                                  for name in ("rise_power", "fall_power")]))

    power(clock, clock_power)
    power(clear, clear_power)
    power(data, data_power[0], f"!{clock}")
    power(data, data_power[1], clock)

    leakage = list(zip(parsed["leakage"]["states"], parsed["leakage"]["powers"]))
    return RegisterResult(cell, area, leakage, capacitance, groups)
