import csv
import io
import itertools
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ugvale.characterise.arcs import ArcError, evaluate, worst
from ugvale.characterise.edge import RAMP, edge_points, load_edge
from ugvale.characterise.decks import (DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT, DeckError, leakage_deck,
                                       leakage_pw, ramp_ns, state_lines, subckt_ports)
from ugvale.characterise.settings import lef_area, load_grids
from ugvale.params import ROOT, ParamsError, check_kit, load_sizing, write_atomic
from ugvale.spice import SpiceError, simulate

BENCHES = ROOT / "benches" / "kit_compare"
FAILED = ROOT / "build" / "kit_compare" / "failed"
CORNERS = ("tt", "ss")
WORKERS = 3             # the machine is shared with other flows
FANOUT = 4
LEAD_NS = 0.05
SETTLED_SHARE = 0.02
STEPS_PER_RAMP = 20
STEPS_PER_WINDOW = 400
# Slew of the straight ramp into each driver, the nominal point at tt and the same share of the ss grid
DRIVER_SLEW_NS = {"tt": 0.18, "ss": 1.2}
FANOUT_LOAD_PF = 0.03   # allowance for four inputs in the settling window
PUSH_OUT = 1.10         # the characteriser's criterion: clock-to-Q within 10% of its wide-margin value
RESOLUTION_SHARE = 0.002
MOST_RUNS = 30
SEARCH_BAND_SHARE = 0.10
NODESET_SHARE = 0.10
SEARCH_KINDS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
KIT_LEF = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
PLACEHOLDER = re.compile(r"\{\{(\w+)\}\}")


class KitCompareError(Exception):
    pass


@dataclass(frozen=True)
class Part:
    name: str
    library: str        # ours or kit
    inputs: tuple
    output: str
    function: str       # Liberty function of the output, empty for the register
    buffer: str         # the same library's buffer, which drives pins a copy of the cell cannot pass

    @property
    def register(self):
        return not self.function


# CELLS
# Pins and functions of both sides, the kit's written here apart from its Liberty
PAIRS = (
    (Part("ug_inv_1", "ours", ("A",), "Y", "!A", "ug_bufclk_1"),
     Part("sg13g2_inv_1", "kit", ("A",), "Y", "!A", "sg13g2_buf_1")),
    (Part("ug_bufclk_1", "ours", ("A",), "X", "A", "ug_bufclk_1"),
     Part("sg13g2_buf_1", "kit", ("A",), "X", "A", "sg13g2_buf_1")),
    (Part("ug_xor2_1", "ours", ("A", "B"), "X", "A^B", "ug_bufclk_1"),
     Part("sg13g2_xor2_1", "kit", ("A", "B"), "X", "A^B", "sg13g2_buf_1")),
    (Part("ug_mux2_1", "ours", ("A0", "A1", "S"), "X", "(A0&!S)|(A1&S)", "ug_bufclk_1"),
     Part("sg13g2_mux2_1", "kit", ("A0", "A1", "S"), "X", "(A0&!S)|(A1&S)", "sg13g2_buf_1")),
    (Part("ug_dfrq_1", "ours", ("D", "CLK", "RESET_B"), "Q", "", "ug_bufclk_1"),
     Part("sg13g2_dfrbp_1", "kit", ("D", "CLK", "RESET_B"), "Q", "", "sg13g2_buf_1")),
)
PARTS = {part.name: part for pair in PAIRS for part in pair}

GATE_FIGURES = ("delay", "slew", "charge", "level", "pin")


# TEMPLATES
def template(name):
    path = BENCHES / name
    if not path.is_file():
        raise KitCompareError(f"{path}: no such deck template")
    return path.read_text()


def block(text, name):
    """The lines between '* BEGIN NAME' and '* END NAME' of a template."""
    match = re.search(rf"^\* BEGIN {name}\n(.*?)^\* END {name}\n", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitCompareError(f"the template has no {name} block")
    return match.group(1)


def without_blocks(text):
    return re.sub(r"^\* BEGIN (\w+)\n.*?^\* END \1\n\n?", "", text, flags=re.MULTILINE | re.DOTALL)


def fill(text, values):
    """Template text with every {{name}} replaced, failing on a name without a value."""
    missing = sorted({name for name in PLACEHOLDER.findall(text) if name not in values})
    if missing:
        raise KitCompareError(f"no value for {', '.join(missing)} in the deck template")
    return PLACEHOLDER.sub(lambda match: str(values[match.group(1)]), text)


def _ns(value):
    return f"{value:.6g}"


def _pwl(points):
    return " ".join(f"{time_ns * 1e-9:.6g} {level:.6g}" for time_ns, level in points)


def instance(name, cell, ports, nodes):
    """Instance line of a subcircuit, each port on its node, failing on a port without one."""
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise KitCompareError(f"{cell}: no node for port {', '.join(missing)}")
    return f"{name} {' '.join(nodes[port] for port in ports)} {cell}"


def _ports(netlists, cell):
    if cell not in netlists:
        raise KitCompareError(f"{cell}: no extracted netlist")
    try:
        return subckt_ports(netlists[cell], cell)
    except DeckError as error:
        raise KitCompareError(f"{cell}: {error}") from None


def _includes(cells):
    return "\n".join(f".include {cell}.spice" for cell in dict.fromkeys(cells))


def _files(netlists, cells):
    return {f"{cell}.spice": netlists[cell] for cell in dict.fromkeys(cells)}


def _supplies(nodes, supply):
    return {"VDD": supply, "VSS": "0", **nodes}


def pass_pin(part):
    """Input through which a copy of a gate passes a ramp with its other inputs low, or None."""
    if part.register:
        return None
    for pin in part.inputs:
        others = {name: 0 for name in part.inputs if name != pin}
        if evaluate(part.function, {**others, pin: 0}) != evaluate(part.function, {**others, pin: 1}):
            return pin
    return None


def driver_of(part):
    """Cell that drives the switched input: a copy of the gate, or the library's buffer."""
    return part if pass_pin(part) else PARTS[part.buffer]


# GATE DECK
def states_of(names):
    """Every combination of levels of the named inputs, the first as the most significant bit."""
    return [tuple(zip(names, levels)) for levels in itertools.product((0, 1), repeat=len(names))]


def gate_arcs(part):
    """Each input with the side states in which it switches the output."""
    arcs = []
    for pin in part.inputs:
        others = [name for name in part.inputs if name != pin]
        states = []
        for state in states_of(others):
            levels = dict(state)
            if evaluate(part.function, {**levels, pin: 0}) != evaluate(part.function, {**levels, pin: 1}):
                states.append(state)
        if states:
            arcs.append((pin, tuple(states)))
    if not arcs:
        raise KitCompareError(f"{part.name}: no input switches the output")
    return arcs


def gate_window_ns(corner, grid, load_pf):
    slew = DRIVER_SLEW_NS[corner.name]
    return slew, ramp_ns(slew) + 2 * grid["settle_ns"] + grid["settle_ns_per_pf"] * load_pf


def gate_deck(part, pin, states, corner, grid, netlists, drive="cell", load="fanout", extra_pf=0.0,
              slew_ns=None):
    """Deck of one switched input over its side states, and the netlist files it reads.

    drive is "cell" for a driver cell's own edge, "ramp" for a straight ramp on the pin or "edge" for the
    library's driver edge on the pin, and load is "fanout" for four copies of the cell at the pin, or a
    capacitance in pF.
    """
    vdd = corner.vdd
    driver = driver_of(part)
    cells = [part.name] + ([driver.name] if drive == "cell" else [])
    ports = {cell: _ports(netlists, cell) for cell in cells}
    middle, window = gate_window_ns(corner, grid, FANOUT_LOAD_PF if load == "fanout" else load + extra_pf)
    slew = slew_ns or middle
    shape = load_edge("ugvale") if drive == "edge" else RAMP
    ramp = shape.span * slew
    # The window grows with the edge, so a slow pin edge ends inside it
    window += ramp - ramp_ns(middle)
    start1 = LEAD_NS
    start2 = start1 + window
    end = start2 + window
    wave = [(0, 0), *edge_points(shape, start1, slew, 0, vdd), *edge_points(shape, start2, slew, vdd, 0)]

    # edges
    if drive == "cell":
        through = pass_pin(driver) if driver is part else driver.inputs[0]
        driver_levels = {name: 0 for name in driver.inputs if name != through}
        high = evaluate(driver.function, {**driver_levels, through: 1})
        low = evaluate(driver.function, {**driver_levels, through: 0})
        pin_rises_first = bool(high) and not low
        driver_line = instance("xdriver", driver.name, ports[driver.name],
                               _supplies({through: "ramp", driver.output: "drive",
                                          **{name: "0" for name in driver_levels}}, "vdd"))
        ramp_node = "ramp"
    elif drive in ("ramp", "edge"):
        pin_rises_first = True
        driver_line = ""
        ramp_node = "drive"
    else:
        raise KitCompareError(f"unknown drive '{drive}'")

    dut_nodes = {pin: "in", part.output: "out", **{name: f"side_{name}" for name in part.inputs if name != pin}}
    dut = instance("xdut", part.name, ports[part.name], _supplies(dut_nodes, "vdd_dut"))
    sides = "\n".join(f"vside_{name} side_{name} 0 0" for name in part.inputs if name != pin)
    if load == "fanout":
        loads = [instance(f"xload{index}", part.name, ports[part.name],
                          _supplies({pin: "out", part.output: f"load{index}_out",
                                     **{name: "0" for name in part.inputs if name != pin}}, "vdd"))
                 for index in range(1, FANOUT + 1)]
    else:
        loads = [f"cload out 0 {load * 1e-12:.6g}"]
    if extra_pf:
        loads.append(f"cextra out 0 {extra_pf * 1e-12:.6g}")

    text = template("gate.sp")
    run = block(text, "RUN")
    low_v, mid_v, high_v = (vdd * pct / 100 for pct in (SLEW_LOW_PCT, DELAY_PCT, SLEW_HIGH_PCT))
    step = min(ramp / STEPS_PER_RAMP, window / STEPS_PER_WINDOW)
    runs = []
    for index, state in enumerate(states):
        levels = dict(state)
        out_first = evaluate(part.function, {**levels, pin: int(pin_rises_first)})
        edges = {}
        for number, pin_rises, out_rises in ((1, pin_rises_first, bool(out_first)),
                                             (2, not pin_rises_first, not out_first)):
            edges.update({
                f"pin_edge{number}": "rise" if pin_rises else "fall",
                f"out_edge{number}": "rise" if out_rises else "fall",
                f"from{number}": _ns(low_v if out_rises else high_v),
                f"to{number}": _ns(high_v if out_rises else low_v),
            })
        runs.append(fill(run, {
            "alters": "\n".join(f"alter vside_{name} dc = {vdd * level:g}" for name, level in state),
            "step": _ns(step), "stop": _ns(end + 0.01 * window), "mid": _ns(mid_v),
            "start1": _ns(start1), "start2": _ns(start2), "end": _ns(end),
            "state": index, **edges,
        }))
    deck = fill(without_blocks(text).replace("* BEGIN RUN\n", ""), {
        "cell": part.name, "pin": pin, "corner": corner.name, "vdd": f"{vdd:g}", "temp": f"{corner.temp:g}",
        "process": corner.process, "includes": _includes(cells), "ramp_node": ramp_node,
        "ramp_wave": _pwl(wave), "driver": driver_line, "dut": dut, "sides": sides, "loads": "\n".join(loads),
    })
    deck = deck.replace(".control\nset noaskquit\n", ".control\nset noaskquit\n" + "".join(runs), 1)
    return deck, _files(netlists, cells), window


def parse_gate(log_text, states, vdd, label):
    """Delay, slew, energy and input charge of both edges in every side state, from the RUN lines."""
    found = {}
    for line in log_text.splitlines():
        if not line.startswith("RUN"):
            continue
        fields = line.split()
        size = len(GATE_FIGURES) + 1
        if len(fields) != 2 + 2 * size or fields[2] not in ("rise", "fall") or fields[2 + size] not in ("rise", "fall"):
            raise KitCompareError(f"{label}: unparsed line '{line.strip()}'")
        try:
            index = int(fields[1])
            edges = [(fields[2 + size * number], [float(value) for value in fields[3 + size * number:2 + size * (number + 1)]])
                     for number in (0, 1)]
        except ValueError:
            raise KitCompareError(f"{label}: unparsed line '{line.strip()}'") from None
        if not 0 <= index < len(states) or index in found:
            raise KitCompareError(f"{label}: unparsed line '{line.strip()}'")
        result = {}
        for out_edge, values in edges:
            figures = dict(zip(GATE_FIGURES, values))
            rail = vdd if out_edge == "rise" else 0.0
            if abs(figures["level"] - rail) > SETTLED_SHARE * vdd:
                raise KitCompareError(f"{label}: output at {figures['level']:.4g} V at the end of its window, "
                                      f"not settled at {rail:g} V")
            if figures["delay"] <= 0 or figures["slew"] <= 0:
                raise KitCompareError(f"{label}: a {out_edge} delay or slew is not positive")
            energy_j = vdd * -figures["charge"]
            result[out_edge] = {"delay": figures["delay"] * 1e12, "slew": figures["slew"] * 1e12,
                                "energy": energy_j * 1e15, "pin": abs(figures["pin"]) / vdd * 1e15}
        if set(result) != {"rise", "fall"}:
            raise KitCompareError(f"{label}: state {index} lacks a rising or a falling output")
        found[index] = result
    if set(found) != set(range(len(states))):
        raise KitCompareError(f"{label}: {len(states) - len(found)} side states have no RUN line")
    return found


def worst_of(candidates, label):
    """Largest figure and its arc from a dict of arc: figure, the first arc on a tie."""
    try:
        return worst(candidates)
    except ArcError:
        raise KitCompareError(f"{label}: no figure to choose from") from None


def gate_summary(part, runs):
    """Worst delay and slew with their arcs, energy and pin capacitance, from {pin: {state: edges}}."""
    figures = {}
    for edge in ("rise", "fall"):
        for name in ("delay", "slew"):
            candidates = {_arc(pin, state): edges[edge][name]
                          for pin, found in runs.items() for state, edges in found.items()}
            arc, value = worst_of(candidates, f"{part.name} {edge} {name}")
            figures[f"{name}_{edge}"] = (value, arc)
        candidates = {_arc(pin, state): edges[edge]["energy"]
                      for pin, found in runs.items() for state, edges in found.items()}
        arc, value = worst_of(candidates, f"{part.name} {edge} energy")
        figures[f"energy_{edge}"] = (value, arc)
    candidates = {_arc(pin, state): edges["rise"]["energy"] + edges["fall"]["energy"]
                  for pin, found in runs.items() for state, edges in found.items()}
    arc, value = worst_of(candidates, f"{part.name} cycle energy")
    figures["energy_cycle"] = (value, arc)
    for pin, found in runs.items():
        candidates = {_arc(pin, state): (edges["rise"]["pin"] + edges["fall"]["pin"]) / 2
                      for state, edges in found.items()}
        arc, value = worst_of(candidates, f"{part.name} {pin} capacitance")
        figures[f"cap_{pin}"] = (value, arc)
    return figures


def _arc(pin, state):
    side = " ".join(f"{name}={level}" for name, level in state)
    return f"{pin}" + (f" ({side})" if side else "")


# REGISTER DECK
def _edge(time_ns, ramp, rises, vdd):
    return [(time_ns, 0.0 if rises else vdd), (time_ns + ramp, vdd if rises else 0.0)]


def register_window_ns(corner, grid):
    slew = DRIVER_SLEW_NS[corner.name]
    return slew, ramp_ns(slew) + grid["register_settle_ns"] + grid["settle_ns_per_pf"] * FANOUT_LOAD_PF


def _register_circuit(part, corner, grid, netlists, what):
    cells = [part.name, part.buffer]
    ports = {cell: _ports(netlists, cell) for cell in cells}
    buffer = PARTS[part.buffer]
    buffers = [instance(f"xbuffer_{name}", buffer.name, ports[buffer.name],
                        _supplies({buffer.inputs[0]: f"src_{name}", buffer.output: f"drive_{name}"}, "vdd"))
               for name in ("d", "clk", "rb")]
    pins = {"D": "d", "CLK": "clk", "RESET_B": "rb", "Q": "q"}
    extra = [port for port in ports[part.name] if port not in (*pins, "VDD", "VSS")]
    dut = instance("xdut", part.name, ports[part.name],
                   _supplies({**pins, **{port: f"dut_{port.lower()}" for port in extra}}, "vdd_dut"))
    loads = [instance(f"xload{index}", part.name, ports[part.name],
                      _supplies({"D": "q", "CLK": "0", "RESET_B": "vdd", "Q": f"load{index}_q",
                                 **{port: f"load{index}_{port.lower()}" for port in extra}}, "vdd"))
             for index in range(1, FANOUT + 1)]
    slew, window = register_window_ns(corner, grid)
    return {
        "cell": part.name, "what": what, "corner": corner.name, "vdd": f"{corner.vdd:g}",
        "temp": f"{corner.temp:g}", "process": corner.process, "includes": _includes(cells),
        "settle": f"{grid['register_settle_ns'] * 1e-9:.6g}", "ramp": f"{ramp_ns(slew) * 1e-9:.6g}",
        "buffers": "\n".join(buffers), "dut": dut, "loads": "\n".join(loads),
    }, _files(netlists, cells), window


TIMING_EDGES = (("RESET_B", True), ("D", True), ("CLK", True), ("CLK", False), ("D", False), ("CLK", True),
                ("CLK", False), ("RESET_B", False))
PIN_CHARGES = ("RESET_B", "D", "CLK", "CLK", "D", "CLK", "CLK", "RESET_B")


def timing_deck(part, corner, grid, netlists):
    """Clock to Q both ways with its energy, and each pin's charge, in one sequence of windows."""
    values, files, window = _register_circuit(part, corner, grid, netlists, "clock to Q and pin charge")
    vdd = corner.vdd
    ramp = float(values["ramp"]) * 1e9
    waves = {"D": [(0, 0.0)], "CLK": [(0, 0.0)], "RESET_B": [(0, 0.0)]}
    starts = [LEAD_NS + index * window for index in range(len(TIMING_EDGES) + 1)]
    for (pin, rises), start in zip(TIMING_EDGES, starts):
        waves[pin] += _edge(start, ramp, rises, vdd)
    text = template("register.sp")
    low, mid, high = (vdd * pct / 100 for pct in (SLEW_LOW_PCT, DELAY_PCT, SLEW_HIGH_PCT))
    control = fill(block(text, "TIMING"), {
        "step": _ns(min(ramp / STEPS_PER_RAMP, window / STEPS_PER_WINDOW)), "stop": _ns(starts[-1] + 0.01 * window),
        "mid": _ns(mid), "low": _ns(low), "high": _ns(high), "end": _ns(starts[-1]),
        **{f"t{index}": _ns(start) for index, start in enumerate(starts[:-1])},
    })
    deck = fill(without_blocks(text), {
        **values, "te": "0", "control": control,
        "d_wave": f"pwl({_pwl(waves['D'])})", "clk_wave": f"pwl({_pwl(waves['CLK'])})",
        "rb_wave": f"pwl({_pwl(waves['RESET_B'])})",
    })
    return deck, files, window


def parse_timing(log_text, vdd, label):
    timing = pins = None
    for line in log_text.splitlines():
        fields = line.split()
        if not fields or fields[0] not in ("TIMING", "PINS"):
            continue
        try:
            numbers = [float(value) for value in fields[1:]]
        except ValueError:
            raise KitCompareError(f"{label}: unparsed line '{line.strip()}'") from None
        if fields[0] == "TIMING" and len(numbers) == 8 and timing is None:
            timing = numbers
        elif fields[0] == "PINS" and len(numbers) == len(PIN_CHARGES) and pins is None:
            pins = numbers
        else:
            raise KitCompareError(f"{label}: unparsed line '{line.strip()}'")
    if timing is None or pins is None:
        raise KitCompareError(f"{label}: the log has no {'TIMING' if timing is None else 'PINS'} line")
    figures = {}
    for offset, edge in ((0, "rise"), (4, "fall")):
        delay, slew, charge, level = timing[offset:offset + 4]
        rail = vdd if edge == "rise" else 0.0
        if abs(level - rail) > SETTLED_SHARE * vdd:
            raise KitCompareError(f"{label}: Q at {level:.4g} V after the clock edge, not settled at {rail:g} V")
        if delay <= 0 or slew <= 0:
            raise KitCompareError(f"{label}: the clock-to-Q {edge} delay or slew is not positive")
        figures[f"clk_q_{edge}"] = (delay * 1e12, f"CLK to Q {edge}")
        figures[f"slew_{edge}"] = (slew * 1e12, f"CLK to Q {edge}")
        figures[f"energy_{edge}"] = (vdd * -charge * 1e15, f"CLK to Q {edge}")
    figures["energy_cycle"] = (figures["energy_rise"][0] + figures["energy_fall"][0], "both captures")
    for pin in ("D", "CLK", "RESET_B"):
        charges = [abs(charge) for name, charge in zip(PIN_CHARGES, pins) if name == pin]
        figures[f"cap_{pin}"] = (sum(charges) / len(charges) / vdd * 1e15, "mean of its edges")
    return figures


def search_waves(kind):
    """PWL of D, CLK and RESET_B for a search, in .param expressions of the margin m, the settle time p, the
    ramp rf and the tested clock edge te, with Q after te, D's tested edge and the margin between the pins."""
    def rise(time):
        return [(f"{time}-rf/2", "0"), (f"{time}+rf/2", "v")]

    def fall(time):
        return [(f"{time}-rf/2", "v"), (f"{time}+rf/2", "0")]

    # The pulse that stores a 1 comes a whole settle time after the release, since the kit register's
    # recovery behind a buffer at ss takes over half of one
    pulse = rise("2*p") + fall("3*p")
    released = rise("p/4")
    low, high = [("0", "0")], [("0", "v")]
    if kind == "setup_rise":
        waves, q_end, d_edge = {"D": low + rise("te-m"), "CLK": low + rise("te")}, 1, "rise"
    elif kind == "setup_fall":
        waves, q_end, d_edge = {"D": high + fall("te-m"), "CLK": low + pulse + rise("te")}, 0, "fall"
    elif kind == "hold_rise":
        waves, q_end, d_edge = {"D": high + fall("4*p") + rise("te+m"), "CLK": low + pulse + rise("te")}, 0, "rise"
    elif kind == "hold_fall":
        waves, q_end, d_edge = {"D": low + rise("4*p") + fall("te+m"), "CLK": low + rise("te")}, 1, "fall"
    else:
        raise KitCompareError(f"unknown search kind '{kind}'")
    waves["RESET_B"] = low + released
    text = {pin: "pwl(" + " ".join(f"{{{time}}} {{{level}}}" for time, level in points) + ")"
            for pin, points in waves.items()}
    margin = "clk_at - d_at" if kind.startswith("setup") else "d_at - clk_at"
    return text, q_end, d_edge, margin


def search_deck(part, kind, corner, grid, netlists):
    values, files, _ = _register_circuit(part, corner, grid, netlists, kind)
    vdd = corner.vdd
    settle = grid["register_settle_ns"]
    ramp = float(values["ramp"]) * 1e9
    # Twice the characteriser's reach, since the kit register's setup at ss comes near one settle time
    reach = 2 * settle + ramp
    te = 5 * settle + reach
    stop = te + reach + settle + ramp
    waves, q_end, d_edge, margin = search_waves(kind)
    text = template("register.sp")
    control = fill(block(text, "SEARCH"), {
        "push_out": f"{PUSH_OUT:g}", "reach": f"{reach * 1e-9:.6g}", "band": f"{SEARCH_BAND_SHARE * vdd:.6g}",
        "q_end": f"{q_end * vdd:g}", "step": _ns(settle / 50), "stop": _ns(stop),
        "stop_measure": _ns(stop - settle / 10), "mid": _ns(vdd * DELAY_PCT / 100),
        "after": _ns(te - settle / 2), "after_d": _ns(4.5 * settle), "q_edge": "rise" if q_end else "fall",
        "d_edge": d_edge, "margin": margin, "resolution": f"{RESOLUTION_SHARE:g}", "most_runs": MOST_RUNS,
        "kind": kind,
    })
    deck = fill(without_blocks(text), {
        **values, "te": f"{te * 1e-9:.6g}", "control": control,
        "d_wave": waves["D"], "clk_wave": waves["CLK"], "rb_wave": waves["RESET_B"],
    })
    return deck, files


def parse_search(log_text, kind, label):
    found = None
    for line in log_text.splitlines():
        if line.startswith("UNMEASURED"):
            raise KitCompareError(f"{label}: {line.strip()}")
        if not line.startswith("SEARCH"):
            continue
        fields = line.split()
        try:
            if len(fields) != 6 or fields[1] != kind or found is not None:
                raise ValueError
            found = [float(value) for value in fields[2:]]
        except ValueError:
            raise KitCompareError(f"{label}: unparsed line '{line.strip()}'") from None
    if found is None:
        raise KitCompareError(f"{label}: the log has no SEARCH line")
    _, pin_margin, reference, _ = found
    if reference <= 0:
        raise KitCompareError(f"{label}: the wide-margin clock-to-Q delay is not positive")
    return pin_margin * 1e12, reference * 1e12


def register_states():
    """Legal states of D, CLK, RESET_B and the stored bit: a low RESET_B holds the bit at 0."""
    return [(data, clock, clear, stored) for data in (0, 1) for clock in (0, 1) for clear in (0, 1)
            for stored in (0, 1) if clear or not stored]


def leakage_waves(state, unit, ramp, vdd):
    """Store the bit with D, then bring CLK, D and RESET_B to the state, in that order."""
    data, clock, clear, stored = state
    waves = {"D": [(0, stored * vdd)], "CLK": [(0, 0.0)], "RESET_B": [(0, 0.0)]}
    waves["RESET_B"] += _edge(unit, ramp, True, vdd)
    waves["CLK"] += _edge(2 * unit, ramp, True, vdd)
    if not clock:
        waves["CLK"] += _edge(3 * unit, ramp, False, vdd)
    if data != stored:
        waves["D"] += _edge(4 * unit, ramp, bool(data), vdd)
    if not clear:
        waves["RESET_B"] += _edge(5 * unit, ramp, False, vdd)
    return waves


def internal_nets(netlist_text, cell, ports):
    """Nets of a subcircuit that are not its ports, from its device and capacitor lines."""
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\b.*?$(.*?)^\.ends", netlist_text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise KitCompareError(f"{cell}: the netlist has no subcircuit body")
    nets = []
    for line in match.group(1).splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*+":
            continue
        count = 4 if fields[0][0] in "xXmM" else 2 if fields[0][0] in "cCrR" else 0
        nets += fields[1:1 + count]
    return [net for net in dict.fromkeys(nets) if net not in ports]


def register_leakage_deck(part, corner, grid, netlists):
    """Transient of every state, which prints the level of every net of the cell at its end."""
    values, files, _ = _register_circuit(part, corner, grid, netlists, "levels of every state")
    vdd = corner.vdd
    unit = grid["register_settle_ns"]
    ramp = float(values["ramp"]) * 1e9
    stop = 8 * unit
    ports = _ports(netlists, part.name)
    nodes = [f"xdut.{net}" for net in internal_nets(netlists[part.name], part.name, ports)]
    nodes += ["q"] + [f"dut_{port.lower()}" for port in ports if port not in ("D", "CLK", "RESET_B", "Q", "VDD",
                                                                             "VSS")]
    text = template("register.sp")
    source = {"D": "vsrc_d", "CLK": "vsrc_clk", "RESET_B": "vsrc_rb"}
    runs = []
    for index, state in enumerate(register_states()):
        waves = leakage_waves(state, unit, ramp, vdd)
        runs.append(fill(block(text, "LEAKAGE"), {
            "alters": "\n".join(f"alter @{source[pin]}[pwl] = [ {_pwl(points)} ]" for pin, points in waves.items()),
            "step": _ns(unit / 50), "stop": _ns(stop), "state": index,
            "finds": "\n".join(f"meas tran n{number} find v({node}) at={_ns(stop)}n"
                               for number, node in enumerate(nodes)),
            "values": " ".join(f"$&n{number}" for number in range(len(nodes))),
        }))
    deck = fill(without_blocks(text), {
        **values, "te": "0", "control": "".join(runs),
        "d_wave": "pwl(0 0 1 0)", "clk_wave": "pwl(0 0 1 0)", "rb_wave": "pwl(0 0 1 0)",
    })
    return deck, files, nodes


def parse_nodes(log_text, nodes, label):
    levels = {}
    for line in log_text.splitlines():
        if not line.startswith("NODES"):
            continue
        fields = line.split()
        try:
            index = int(fields[1])
            numbers = [float(value) for value in fields[2:]]
        except (IndexError, ValueError):
            raise KitCompareError(f"{label}: unparsed line '{line.strip()}'") from None
        if len(numbers) != len(nodes) or index in levels or not 0 <= index < len(register_states()):
            raise KitCompareError(f"{label}: unparsed line '{line.strip()}'")
        levels[index] = dict(zip(nodes, numbers))
    if set(levels) != set(range(len(register_states()))):
        raise KitCompareError(f"{label}: {len(register_states()) - len(levels)} states have no NODES line")
    return levels


def operating_deck(part, corner, netlists, levels):
    """Operating point of one copy of the register for each state, every net set near its transient level.

    A DC operating point alone can lose a latch's stored bit, and a transient cannot wait out the slow
    subthreshold tail of its nodes, so the transient's last levels seed the operating point.
    """
    ports = _ports(netlists, part.name)
    vdd = corner.vdd
    lines = [f"* {part.name} leakage of every state, {corner.name}", f".lib cornerMOSlv.lib mos_{corner.process}",
             f".temp {corner.temp:g}", f".include {part.name}.spice"]
    nodesets = []
    for index, state in enumerate(register_states()):
        inputs = dict(zip(("D", "CLK", "RESET_B"), state[:3]))
        lines.append(f"vvdd{index} VDD{index} 0 {vdd:g}")
        lines += [f"v{pin}{index} {pin}{index} 0 {vdd * level:g}" for pin, level in inputs.items()]
        nodes = {port: f"{port}{index}" for port in ports if port not in ("VDD", "VSS")}
        lines.append(instance(f"x{index}", part.name, ports, {**nodes, "VDD": f"VDD{index}", "VSS": "0"}))
        for node, level in levels[index].items():
            # Only nets near a rail are set, at the rail: mid-level nets of a stack stop Newton's first
            # try, and the gmin stepping that follows drops every nodeset
            if min(abs(level), abs(level - vdd)) > NODESET_SHARE * vdd:
                continue
            level = vdd if abs(level - vdd) < abs(level) else 0.0
            if node.startswith("xdut."):
                name = f"x{index}.{node[5:]}"
            elif node == "q":
                name = f"Q{index}"
            else:
                name = f"{node[4:].upper()}{index}"
            nodesets.append(f"v({name})={level:.6g}")
    lines.append(".nodeset " + " ".join(nodesets))
    lines += [".control", "set noaskquit", "op"]
    for index in range(len(register_states())):
        sources = [f"vvdd{index}", *(f"v{pin}{index}" for pin in ("D", "CLK", "RESET_B"))]
        lines += [f"let i_{source} = {source}#branch" for source in sources]
        lines.append(f"let q_{index} = v(Q{index})")
        lines.append(f"echo STATE {index} $&q_{index} " + " ".join(f"$&i_{source}" for source in sources))
    lines += [".endc", ".end", ""]
    return "\n".join(lines), _files(netlists, [part.name])


def parse_register_leakage(log_text, vdd, label):
    states = register_states()
    powers = {}
    for index, numbers, line in state_lines(log_text, label, KitCompareError):
        if not 0 <= index < len(states) or len(numbers) != 5 or index in powers:
            raise KitCompareError(f"{label}: unparsed line '{line}'")
        data, clock, clear, stored = states[index]
        q_level, *currents = numbers
        if abs(q_level - vdd * stored) > SETTLED_SHARE * vdd:
            raise KitCompareError(f"{label}: state {index} settled with Q at {q_level:.4g} V, not at {stored}")
        powers[index] = leakage_pw([vdd, vdd * data, vdd * clock, vdd * clear], currents)
        if powers[index] <= 0:
            raise KitCompareError(f"{label}: leakage of state {index} is {powers[index]:.4g} pW, not positive")
    if set(powers) != set(range(len(states))):
        raise KitCompareError(f"{label}: {len(states) - len(powers)} states have no STATE line")
    return {_state_name(states[index]): powers[index] for index in range(len(states))}


def _state_name(state):
    return " ".join(f"{name}={level}" for name, level in zip(("D", "CLK", "RESET_B", "Q"), state))


def parse_gate_leakage(log_text, states, vdd, label):
    powers = {}
    for index, currents, line in state_lines(log_text, label, KitCompareError):
        if not 0 <= index < len(states) or len(currents) != 1 + len(states[index]) or index in powers:
            raise KitCompareError(f"{label}: unparsed line '{line}'")
        powers[index] = leakage_pw([vdd, *(vdd * level for _, level in states[index])], currents)
        if powers[index] <= 0:
            raise KitCompareError(f"{label}: leakage of state {index} is {powers[index]:.4g} pW, not positive")
    if set(powers) != set(range(len(states))):
        raise KitCompareError(f"{label}: {len(states) - len(powers)} input states have no STATE line")
    return {" ".join(f"{name}={level}" for name, level in states[index]): powers[index] for index in powers}


def leakage_summary(powers, label):
    if not powers:
        raise KitCompareError(f"{label}: no leakage state")
    state, value = worst_of(powers, label)
    return {"leakage_mean": (sum(powers.values()) / len(powers), "mean of every state"),
            "leakage_worst": (value, state)}


# RUNNER
@dataclass(frozen=True)
class Job:
    part: Part
    corner: str
    what: str           # a gate's pin, "leakage", "timing" or a search kind
    deck: str
    files: dict
    then: object = None     # deck and files of a second run, from the first run's log and its label


def _corner_inputs(params):
    sizing = load_sizing(params / "sizing.toml")
    grids = load_grids(CORNERS, params / "characterise.toml")
    missing = [name for name in CORNERS if name not in sizing.corners]
    if missing:
        raise KitCompareError(f"params/sizing.toml has no corner {', '.join(missing)}")
    return {name: sizing.corners[name] for name in CORNERS}, grids


def read_netlists(folder, parts):
    netlists = {}
    for cell in dict.fromkeys(name for part in parts for name in (part.name, part.buffer)):
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise KitCompareError(f"{path}: no extracted netlist; run signoff extract first")
        netlists[cell] = path.read_text()
    return netlists


def jobs_of(part, corner, grid, netlists):
    jobs = []
    if part.register:
        deck, files, _ = timing_deck(part, corner, grid, netlists)
        jobs.append(Job(part, corner.name, "timing", deck, files))
        for kind in SEARCH_KINDS:
            deck, files = search_deck(part, kind, corner, grid, netlists)
            jobs.append(Job(part, corner.name, kind, deck, files))
        deck, files, nodes = register_leakage_deck(part, corner, grid, netlists)
        jobs.append(Job(part, corner.name, "leakage", deck, files,
                        lambda log, label: operating_deck(part, corner, netlists, parse_nodes(log, nodes, label))))
        return jobs
    for pin, states in gate_arcs(part):
        deck, files, _ = gate_deck(part, pin, states, corner, grid, netlists)
        jobs.append(Job(part, corner.name, pin, deck, files))
    ports = _ports(netlists, part.name)
    states = states_of(part.inputs)
    deck = leakage_deck(part.name, ports, list(part.inputs), states, corner, f"{part.name}.spice")
    jobs.append(Job(part, corner.name, "leakage", deck, {f"{part.name}.spice": netlists[part.name]}))
    return jobs


def _run(job):
    label = f"{job.corner}/{job.part.name}/{job.what}"
    try:
        log = simulate(job.deck, job.files, FAILED, label)
        if job.then:
            deck, files = job.then(log, label)
            log = simulate(deck, files, FAILED, f"{label}_op")
        return log
    except SpiceError as error:
        raise KitCompareError(str(error)) from None


def figures_of(part, corner, jobs, logs):
    """Every figure of one cell at one corner, each as (value, arc or state)."""
    figures = {}
    gate_runs = {}
    for job, log in zip(jobs, logs):
        label = f"{corner.name}/{part.name}/{job.what}"
        if job.what == "leakage" and part.register:
            figures.update(leakage_summary(parse_register_leakage(log, corner.vdd, label), label))
        elif job.what == "leakage":
            powers = parse_gate_leakage(log, states_of(part.inputs), corner.vdd, label)
            figures.update(leakage_summary(powers, label))
        elif job.what == "timing":
            figures.update(parse_timing(log, corner.vdd, label))
        elif job.what in SEARCH_KINDS:
            margin, reference = parse_search(log, job.what, label)
            figures[job.what] = (margin, f"clock to Q {reference:.0f} ps at the wide margin")
        else:
            states = dict(gate_arcs(part))[job.what]
            found = parse_gate(log, states, corner.vdd, label)
            gate_runs[job.what] = {states[index]: edges for index, edges in found.items()}
    if gate_runs:
        figures.update(gate_summary(part, gate_runs))
    return figures


def area_of(part, lef_folder):
    if part.library == "ours":
        path = Path(lef_folder) / f"{part.name}.lef"
    else:
        path = check_kit("ihp-sg13g2").parent / KIT_LEF
    try:
        return lef_area(path, part.name)
    except ParamsError as error:
        raise KitCompareError(str(error)) from None


def run_comparison(params=ROOT / "params", build=ROOT / "build", workers=WORKERS, progress=print):
    """Figures of every cell of every pair at tt and ss, as rows of the results file."""
    corners, grids = _corner_inputs(params)
    parts = [part for pair in PAIRS for part in pair]
    netlists = read_netlists(build / "extracted", parts)
    planned = []
    for name, corner in corners.items():
        for part in parts:
            planned.append((part, corner, jobs_of(part, corner, grids[name], netlists)))
    every = [job for _, _, jobs in planned for job in jobs]
    # Searches first, so that no long deck is left to run alone at the end
    order = sorted(range(len(every)), key=lambda index: every[index].what not in SEARCH_KINDS)
    started = time.monotonic()
    logs = [None] * len(every)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for index, log in zip(order, pool.map(lambda index: _run(every[index]), order)):
            logs[index] = log
    seconds = time.monotonic() - started
    progress(f"kit comparison: {len(every)} decks on {workers} workers in {seconds:.0f} s")
    rows = []
    position = 0
    for part, corner, jobs in planned:
        figures = figures_of(part, corner, jobs, logs[position:position + len(jobs)])
        position += len(jobs)
        figures["area"] = (area_of(part, build / "lef"), "LEF")
        for figure, (value, arc) in sorted(figures.items()):
            rows.append({"corner": corner.name, "cell": part.name, "figure": figure, "value": value, "arc": arc})
    return rows, {"decks": len(every), "seconds": seconds, "workers": workers}


# RESULTS FILE
FIELDS = ("corner", "cell", "figure", "value", "arc")


def commit_of(root=ROOT):
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True,
                                check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise KitCompareError("cannot read the commit of the working tree") from None
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write_results(rows, commit, run):
    out = io.StringIO()
    out.write(f"# Written by ugvale.views.kit_compare (make kit-compare) commit {commit}, "
              f"{run['decks']} decks on {run['workers']} workers in {run['seconds']:.0f} s\n")
    writer = csv.DictWriter(out, fieldnames=FIELDS, lineterminator="\n")
    writer.writeheader()
    for row in rows:
        writer.writerow({**row, "value": f"{row['value']:.6g}"})
    return out.getvalue()


def read_results(path):
    """Header line and {(corner, cell, figure): (value, arc)} of a results file."""
    path = Path(path)
    if not path.is_file():
        raise KitCompareError(f"{path}: no results file")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Written by ugvale.views.kit_compare"):
        raise KitCompareError(f"{path}: the first line does not name its generator")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != FIELDS:
        raise KitCompareError(f"{path}: the columns are not {', '.join(FIELDS)}")
    results = {}
    for number, row in enumerate(reader, start=3):
        try:
            if None in row or any(row[field] in (None, "") for field in FIELDS[:4]):
                raise ValueError
            value = float(row["value"])
        except ValueError:
            raise KitCompareError(f"{path}: line {number} is garbled") from None
        key = (row["corner"], row["cell"], row["figure"])
        if key in results:
            raise KitCompareError(f"{path}: line {number} repeats {' '.join(key)}")
        results[key] = (value, row["arc"])
    return lines[0][2:], results


# DOCUMENT
GATE_ROWS = (
    ("area", "area (um²)", "{:.2f}"),
    ("delay_rise", "rise delay (ps)", "{:.0f}"),
    ("delay_fall", "fall delay (ps)", "{:.0f}"),
    ("slew_rise", "rise slew (ps)", "{:.0f}"),
    ("slew_fall", "fall slew (ps)", "{:.0f}"),
    ("energy_rise", "rise energy (fJ)", "{:.2f}"),
    ("energy_fall", "fall energy (fJ)", "{:.2f}"),
    ("energy_cycle", "energy, both edges (fJ)", "{:.2f}"),
    ("leakage_mean", "leakage, mean (pW)", "{:.3g}"),
    ("leakage_worst", "leakage, worst (pW)", "{:.3g}"),
)
REGISTER_ROWS = (
    ("clk_q_rise", "CLK to Q rise (ps)", "{:.0f}"),
    ("clk_q_fall", "CLK to Q fall (ps)", "{:.0f}"),
    ("setup_rise", "setup, D rising (ps)", "{:.0f}"),
    ("setup_fall", "setup, D falling (ps)", "{:.0f}"),
    ("hold_rise", "hold, D rising (ps)", "{:.0f}"),
    ("hold_fall", "hold, D falling (ps)", "{:.0f}"),
)


def ratio(ours, kit):
    """Ours over the kit's, or -- where either is not positive, so no ratio stands on a zero or a sign."""
    if ours <= 0 or kit <= 0:
        return "--"
    return f"{ours / kit:.2f}"


def _figure(results, corner, cell, figure):
    key = (corner, cell, figure)
    if key not in results:
        raise KitCompareError(f"the results have no {figure} of {cell} at {corner}")
    return results[key]


def rows_of(ours):
    """Figure keys and titles of a pair's table, its pins taken from both cells' own."""
    rows = list(GATE_ROWS[:1])
    rows += [(f"cap_{pin}", f"{pin} capacitance (fF)", "{:.2f}") for pin in ours.inputs]
    if ours.register:
        rows += list(REGISTER_ROWS) + [row for row in GATE_ROWS[3:]]
    else:
        rows += list(GATE_ROWS[1:])
    return rows


def table(results, ours, kit, corners=CORNERS):
    header = ["figure"] + [f"{corner} {side}" for corner in corners for side in ("ours", "kit", "ratio")]
    body = []
    for figure, title, form in rows_of(ours):
        line = [title]
        for corner in corners:
            mine, _ = _figure(results, corner, ours.name, figure)
            theirs, _ = _figure(results, corner, kit.name, figure)
            line += [form.format(mine), form.format(theirs), ratio(mine, theirs)]
        body.append(line)
    widths = [max(len(row[column]) for row in [header, *body]) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in body]
    return lines + [rule]


def arcs_sentence(results, ours, kit):
    """The arcs behind each side's slowest delays, at every corner."""
    if ours.register or len(ours.inputs) < 2:
        return []
    lines = []
    for corner in CORNERS:
        sides = []
        for part in (ours, kit):
            rise = _figure(results, corner, part.name, "delay_rise")[1]
            fall = _figure(results, corner, part.name, "delay_fall")[1]
            sides.append(f"{part.name} rises slowest from {rise} and falls slowest from {fall}")
        lines.append(f"At {corner}, {sides[0]}, and {sides[1]}.")
    return lines + [""]


def write_document(header, results, notes="kit_comparison_notes.rst"):
    run = header.split(" (make kit-compare) ")[-1]
    lines = [f".. {header}", ".. Written from doc/kit_comparison.csv by ugvale compare, do not edit", ""]
    lines += [
        "Each central cell and its kit counterpart run in the same ngspice bench at tt and ss of V_C, both on "
        "the netlists that ``signoff extract`` writes from their layouts. The cell under test has a supply of "
        "its own and drives four copies of itself at the switched pin. The switched pin is driven by a copy of "
        "the cell that passes a straight ramp with its other inputs low (the inverter and the buffer through A, "
        "the XOR2 through A, the MUX2 through A0). Each pin of a flip-flop is driven by the same library's "
        "buffer (ug_bufclk_1 for ours, sg13g2_buf_1 for the kit's), its Q drives D of four copies, and Q_N of "
        "sg13g2_dfrbp_1 is left open. The "
        "ramp into a driver has a 20% to 80% slew of 180 ps at tt and 1.2 ns at ss.",
        "",
        "We take delays at 50% of the supply and slews from 20% to 80%, the worst over every arc and side state. "
        "Energy is the charge drawn from the cell's own supply over the edge's window, times the supply, so a "
        "rising output includes its load's CV² and a falling one can be negative where the input's coupling "
        "returns charge to the supply. The energy of both edges is the worst sum over one arc and side state, "
        "and for a flip-flop the sum of its two capturing clock edges. Pin capacitance is the charge into the "
        "pin over the swing, the mean of its rising and falling edges, in the side state that gives the largest. "
        "Leakage is the power of the cell's supply and its inputs at the operating point of each input state, "
        "and for the flip-flops of each state of D, CLK, RESET_B and the stored bit, reached by a transient "
        "that sets the latches first. Setup and hold are the least margins between the pins' 50% points at "
        "which clock to Q stays within 10% of its value at a wide margin. Area comes from each library's LEF.",
        "",
        "A ratio is ours over the kit's. It is left as -- where either figure is zero or negative, so no ratio "
        "stands on a sign.",
        "",
        f"The figures below were made by ``make kit-compare`` at {run}.",
        "",
    ]
    for ours, kit in PAIRS:
        title = f"{ours.name} against {kit.name}"
        lines += [title, "~" * len(title), ""]
        lines += table(results, ours, kit) + [""]
        lines += arcs_sentence(results, ours, kit)
    lines += [f".. include:: {notes}", ""]
    return "\n".join(lines)


def compare_command(params, build, doc, doc_only=False, workers=WORKERS):
    results_path = doc / "kit_comparison.csv"
    if not doc_only:
        rows, run = run_comparison(params, build, workers)
        write_atomic(results_path, write_results(rows, commit_of(), run))
    header, results = read_results(results_path)
    write_atomic(doc / "kit_comparison.rst", write_document(header, results))
    return 0
