import re

from ugvale.characterise.arcs import evaluate
from ugvale.characterise.edge import edge_points

DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80
RAMP_SHARE = (SLEW_HIGH_PCT - SLEW_LOW_PCT) / 100    # a straight ramp spends this share of its time in the slew band
LEAD_NS = 0.05
TAIL_SHARE = 0.05       # last part of each window, where the settled supply current is read
END_MARGIN_SHARE = 0.01    # the run goes on past the last window, so a find at its end lies inside
STEPS_PER_SLEW = 12     # largest time step against the edge's 20% to 80% time, that of 20 steps a ramp
STEPS_PER_WINDOW = 400

POINT_FIGURES = ("delay", "slew", "charge", "tail", "level", "pin_charge")


class DeckError(Exception):
    pass


def state_lines(log_text, label, error):
    """Index and numbers of every STATE line of a log, each with its line, raising error on a garbled one."""
    for line in log_text.splitlines():
        if not line.startswith("STATE"):
            continue
        fields = line.split()
        try:
            yield int(fields[1]), [float(value) for value in fields[2:]], line.strip()
        except (IndexError, ValueError):
            raise error(f"{label}: unparsed line '{line.strip()}'") from None


def leakage_pw(levels, currents):
    """Power of every source at its level, in pW, from the currents that ngspice gives its branches."""
    return -sum(volts * amps for volts, amps in zip(levels, currents)) * 1e12


def subckt_ports(netlist_text, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", netlist_text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DeckError(f"the netlist has no subcircuit {cell}")
    return match.group(1).split()


def ramp_ns(slew_ns):
    return slew_ns / RAMP_SHARE


def window_ns(slew_ns, load_pf, settle, edge):
    """Time from the start of one input edge to the start of the next."""
    return edge.span * slew_ns + settle["settle_ns"] + settle["settle_ns_per_pf"] * load_pf


def step_ns(slew_ns, window):
    return min(slew_ns / STEPS_PER_SLEW, window / STEPS_PER_WINDOW)


def header(cell, ports, corner, netlist):
    missing = {"VDD", "VSS"} - set(ports)
    if missing:
        raise DeckError(f"{cell}: the netlist's ports lack {', '.join(sorted(missing))}")
    return [
        f".lib cornerMOSlv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".include {netlist}",
        f"vvdd VDD 0 {corner.vdd:g}",
        f"xdut {' '.join('0' if port == 'VSS' else port for port in ports)} {cell}",
    ]


def _pwl(points):
    # Nine digits, so the points of a fast edge late in a long run stay apart
    return " ".join(f"{time * 1e-9:.9g} {level:.9g}" for time, level in points)


def _edge_measures(index, pin, output, rises, start_ns, end_ns, vdd):
    """Measures of one input edge and the output edge it causes, between start and end of its window."""
    out = "rise" if rises else "fall"
    pin_edge = "rise" if index == 1 else "fall"
    low, mid, high = (vdd * pct / 100 for pct in (SLEW_LOW_PCT, DELAY_PCT, SLEW_HIGH_PCT))
    first, last = (low, high) if rises else (high, low)
    tail = end_ns - TAIL_SHARE * (end_ns - start_ns)
    td = f"td={start_ns:.6g}n"
    return [
        f"meas tran delay{index} trig v({pin}) val={mid:.6g} {td} {pin_edge}=1 "
        f"targ v({output}) val={mid:.6g} {td} {out}=1",
        f"meas tran slew{index} trig v({output}) val={first:.6g} {td} {out}=1 "
        f"targ v({output}) val={last:.6g} {td} {out}=1",
        f"meas tran charge{index} integ i(vvdd) from={start_ns:.6g}n to={end_ns:.6g}n",
        f"meas tran tail{index} avg i(vvdd) from={tail:.6g}n to={end_ns:.6g}n",
        f"meas tran level{index} find v({output}) at={end_ns:.6g}n",
        f"meas tran pin_charge{index} integ i(v{pin}) from={start_ns:.6g}n to={end_ns:.6g}n",
    ]


def table_deck(cell, ports, function, arc, state, corner, grid, netlist, edge):
    """One deck that sweeps the arc's whole table for one side state.

    The pin rises and then falls at each point, so one transient gives both output edges.
    """
    vdd = corner.vdd
    levels = dict(state)
    rises_on_pin_rise = bool(evaluate(function, {**levels, arc.pin: 1}))
    lines = [f"* {cell} {arc.pin} to {arc.output}, {corner.name}, side state {dict(state) or 'none'}"]
    lines += header(cell, ports, corner, netlist)
    for name, level in state:
        lines.append(f"v{name} {name} 0 {vdd * level:g}")
    lines.append(f"v{arc.pin} {arc.pin} 0 pwl(0 0 1 0)")
    lines.append(f"cload {arc.output} 0 1f")
    lines += [".control", "set noaskquit"]

    for row, slew in enumerate(grid["slew_ns"]):
        for column, load in enumerate(grid["load_pf"]):
            window = window_ns(slew, load, grid, edge)
            first = LEAD_NS
            second = first + window
            end = second + window
            wave = [(0, 0), *edge_points(edge, first, slew, 0, vdd), *edge_points(edge, second, slew, vdd, 0)]
            step = step_ns(slew, window)
            stop = end + END_MARGIN_SHARE * window
            lines += [
                f"alter @v{arc.pin}[pwl] = [ {_pwl(wave)} ]",
                f"alter cload {load * 1e-12:.6g}",
                f"tran {step:.6g}n {stop:.6g}n 0 {step:.6g}n",
                *_edge_measures(1, arc.pin, arc.output, rises_on_pin_rise, first, second, vdd),
                *_edge_measures(2, arc.pin, arc.output, not rises_on_pin_rise, second, end, vdd),
                "echo POINT {} {} {} {}".format(row, column, "rise" if rises_on_pin_rise else "fall",
                                               " ".join(f"$&{name}{index}" for index in (1, 2)
                                                        for name in POINT_FIGURES)),
                "destroy all",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def leakage_deck(cell, ports, inputs, states, corner, netlist):
    """Operating point of every input state, giving the current of the supply and of each input source."""
    lines = [f"* {cell} leakage, {corner.name}"]
    lines += header(cell, ports, corner, netlist)
    for name in inputs:
        lines.append(f"v{name} {name} 0 0")
    lines += [".control", "set noaskquit"]
    for index, state in enumerate(states):
        for name, level in state:
            lines.append(f"alter v{name} dc = {corner.vdd * level:g}")
        currents = ["vvdd", *(f"v{name}" for name in inputs)]
        lines += ["op", *(f"let i_{source} = {source}#branch" for source in currents),
                  f"echo STATE {index} " + " ".join(f"$&i_{source}" for source in currents), "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)
