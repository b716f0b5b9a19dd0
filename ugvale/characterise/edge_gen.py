import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ugvale.characterise.decks import DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT, header, subckt_ports
from ugvale.characterise.edge import check_points, edge_points
from ugvale.characterise.settings import load_grids
from ugvale.params import ROOT, ParamsError, load_corners, load_sizing, read_table, write_atomic
from ugvale.spice import run_folder, simulate, workers

CELL = "ug_inv_1"
FANOUT = 4
LOAD_NAME = f"{FANOUT} x {CELL} A"
SECTION = "# DRIVER EDGES"
DIRECTIONS = ("rise", "fall")
CONFIGURATIONS = ("ugvale", "glue_typ", "glue")

LOW = SLEW_LOW_PCT / 100
HIGH = SLEW_HIGH_PCT / 100
TAIL_SHARE = 0.005          # tails cut where the edge is this close to either level
POINT_ERROR_SHARE = 0.002   # most that the points may stray from the stretched edge
MOST_POINTS = 40
SETTLED_SHARE = 0.02
MOST_WORKERS = 3
RESIDUAL_LIMIT_PCT = 5.0

LEAD_NS = 0.05
STEPS_PER_SETTLE = 2000     # dense enough that the 20% to 80% part of every edge holds 100 or more samples
STEPS_PER_EDGE = 40
STEPS_PER_WINDOW = 400
DIGITS = 6


class EdgeError(Exception):
    pass


@dataclass(frozen=True)
class Configuration:
    name: str
    corners: dict       # corner name: Corner
    grids: dict         # corner name: grid of params/characterise.toml


@dataclass(frozen=True)
class Candidate:
    configuration: str
    corner: str
    direction: str      # of the simulated output edge; points are always rising
    points: tuple       # ((time in 20% to 80% units, share of swing), ...)
    load_pf: float
    error_share: float  # largest distance of the points from the simulated edge between the cuts

    @property
    def key(self):
        return self.corner, self.direction

    @property
    def span(self):
        return self.points[-1][0] - self.points[0][0]


# CONFIGURATIONS
def load_configurations(params=ROOT / "params"):
    settings = params / "characterise.toml"
    sizing = load_sizing(params / "sizing.toml")
    glue = read_table(settings).get("glue")
    if not isinstance(glue, dict):
        raise ParamsError(f"{settings}: [glue] table is missing")
    glue_corners = load_corners(glue, f"{settings}: [glue]")
    if "typ" not in glue_corners:
        raise ParamsError(f"{settings}: [glue.corner.typ] is missing")
    own = dict(sizing.corners)
    typical = {"typ": glue_corners["typ"]}
    reduced = {"tt": sizing.corners["tt"]}
    return {
        "ugvale": Configuration("ugvale", own, load_grids(own, settings)),
        "glue_typ": Configuration("glue_typ", typical, load_grids(typical, settings, section="glue")),
        "glue": Configuration("glue", reduced, load_grids(reduced, settings, section="glue")),
    }


# EDGE SCALING
def _pwl(points):
    return " ".join(f"{time * 1e-9:.9g} {level:.6g}" for time, level in points)


# NGSPICE OUTPUT
def parse_waveform(text, label):
    """Time and value columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines or lines[0].split()[:1] != ["time"] or len(lines[0].split()) != 2:
        raise EdgeError(f"{label}: the waveform has no 'time' and value header")
    samples = []
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != 2:
                raise ValueError
            time, value = float(fields[0]), float(fields[1])
        except ValueError:
            raise EdgeError(f"{label}: unparsed waveform line '{line.strip()}'") from None
        if not (math.isfinite(time) and math.isfinite(value)):
            raise EdgeError(f"{label}: waveform line '{line.strip()}' is not finite")
        if samples and time <= samples[-1][0]:
            raise EdgeError(f"{label}: waveform time does not rise at '{line.strip()}'")
        samples.append((time, value))
    if len(samples) < 3:
        raise EdgeError(f"{label}: the waveform has {len(samples)} samples")
    return samples


def parse_measures(log_text, prefix, count, label):
    """The numbers after each line starting with prefix, by their first field, which must run from 0."""
    found = {}
    for line in log_text.splitlines():
        if not line.startswith(prefix + " "):
            continue
        fields = line.split()[1:]
        try:
            index = int(fields[0])
            values = [float(value) for value in fields[1:]]
        except (IndexError, ValueError):
            raise EdgeError(f"{label}: unparsed line '{line.strip()}'") from None
        if len(values) != count or not all(math.isfinite(value) for value in values):
            raise EdgeError(f"{label}: line '{line.strip()}' needs {count} numbers")
        found[index] = values
    if sorted(found) != list(range(len(found))) or not found:
        raise EdgeError(f"{label}: no complete set of {prefix} lines in the ngspice log")
    return [found[index] for index in range(len(found))]


# NORMALISING
def _crossing(samples, share, start=0):
    """First time at or after sample start where the share reaches share, by linear interpolation."""
    for index in range(max(start, 1), len(samples)):
        (t0, s0), (t1, s1) = samples[index - 1], samples[index]
        if s0 < share <= s1:
            return index, t0 + (share - s0) * (t1 - t0) / (s1 - s0)
    return None, None


def _simplify(samples, first, last, tolerance):
    """Indices of a piecewise-linear subset of samples[first..last] within tolerance in share."""
    kept = [first]
    start = first
    while start < last:
        end = start + 1
        probe = start + 2
        while probe <= last:
            (ta, sa), (tb, sb) = samples[start], samples[probe]
            inside = all(abs(sa + (samples[index][0] - ta) * (sb - sa) / (tb - ta) - samples[index][1]) <= tolerance
                         for index in range(start + 1, probe))
            if not inside:
                break
            end = probe
            probe += 1
        kept.append(end)
        start = end
    return kept


def _interpolate(points, time):
    for (t0, s0), (t1, s1) in zip(points, points[1:]):
        if t0 <= time <= t1:
            return s0 + (time - t0) * (s1 - s0) / (t1 - t0)
    return points[0][1] if time < points[0][0] else points[-1][1]


def normalise(samples, low, high, label):
    """The simulated edge from level low to level high as rising points in units of its 20% to 80% time.

    Returns the points and their largest distance from the simulated edge between the cuts, in shares of the swing.
    """
    if high == low:
        raise EdgeError(f"{label}: the edge's two levels are both {low:g} V")
    shares = [(time, (volts - low) / (high - low)) for time, volts in samples]

    low_index, _ = _crossing(shares, LOW)
    high_index = _crossing(shares, HIGH, low_index)[0] if low_index else None
    if high_index is None:
        raise EdgeError(f"{label}: the edge never reaches {SLEW_HIGH_PCT}% of its swing")

    # Cut the tails: the last rise through the lower cut before 20%, the first through the upper cut after 80%
    cut = None
    for index in range(low_index, 0, -1):
        (t0, s0), (t1, s1) = shares[index - 1], shares[index]
        if s0 <= TAIL_SHARE < s1:
            cut = index
            break
    if cut is None:
        raise EdgeError(f"{label}: the edge starts above {TAIL_SHARE:.1%} of its swing")
    upper_index, _ = _crossing(shares, 1 - TAIL_SHARE, high_index)
    if upper_index is None:
        raise EdgeError(f"{label}: the edge never reaches {1 - TAIL_SHARE:.1%} of its swing")

    # Stretch the part between the cuts to the full swing, never falling
    (t0, s0), (t1, s1) = shares[cut - 1], shares[cut]
    begin_time = t0 + (TAIL_SHARE - s0) * (t1 - t0) / (s1 - s0)
    (t0, s0), (t1, s1) = shares[upper_index - 1], shares[upper_index]
    finish_time = t0 + (1 - TAIL_SHARE - s0) * (t1 - t0) / (s1 - s0)
    dense = [(begin_time, 0.0)]
    top = 0.0
    for time, share in shares[cut:upper_index]:
        top = max(top, min(1.0, (share - TAIL_SHARE) / (1 - 2 * TAIL_SHARE)))
        dense.append((time, top))
    dense.append((finish_time, 1.0))

    # The 20% and 80% points of the stretched edge are kept as vertices, so its unit is exact
    marks = []
    for share in (LOW, HIGH):
        index, time = _crossing(dense, share)
        if time == dense[index][0]:
            dense[index] = (time, share)
        else:
            dense.insert(index, (time, share))
        marks.append(index)
    kept = []
    for first_index, last_index in ((0, marks[0]), (marks[0], marks[1]), (marks[1], len(dense) - 1)):
        kept += _simplify(dense, first_index, last_index, POINT_ERROR_SHARE)[:-1]
    kept.append(len(dense) - 1)
    vertices = [dense[index] for index in kept]
    if len(vertices) > MOST_POINTS:
        raise EdgeError(f"{label}: the edge needs {len(vertices)} points within {POINT_ERROR_SHARE:.1%} of its "
                        f"swing, more than {MOST_POINTS}")

    unit = dense[marks[1]][0] - dense[marks[0]][0]
    low_at = round((dense[marks[0]][0] - begin_time) / unit, DIGITS)
    points = []
    for index in kept:
        time, share = dense[index]
        if index == marks[0]:
            points.append((low_at, LOW))
        elif index == marks[1]:
            points.append((round(low_at + 1.0, DIGITS), HIGH))
        else:
            points.append((round((time - begin_time) / unit, DIGITS), round(share, DIGITS)))
    points[0], points[-1] = (0.0, 0.0), (points[-1][0], 1.0)
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise EdgeError(f"{label}: the points' times do not rise after rounding")

    # Error against the simulated edge itself, before stretching, over the span between the cuts
    error = max(abs(_interpolate(points, (time - begin_time) / unit) - share)
                for time, share in shares[cut:upper_index])
    return tuple(points), error


# DECKS
def _netlist(build, cell):
    path = build / "extracted" / f"{cell}.spice"
    if not path.is_file():
        raise EdgeError(f"no extracted netlist {path}; run make lib first")
    return path.read_text()


def source_deck(corner, grid, netlist):
    """ug_inv_1 driven by another ug_inv_1 from a ramp, at fanout of 4, rising and then falling."""
    ports = subckt_ports(netlist, CELL)
    if ports != ["A", "Y", "VDD", "VSS"]:
        raise EdgeError(f"{CELL}: ports {' '.join(ports)}, the edge decks need A Y VDD VSS")
    vdd = corner.vdd
    ramp = grid["slew_ns"][len(grid["slew_ns"]) // 2] / (HIGH - LOW)
    window = ramp + 2 * (grid["settle_ns"] + grid["settle_ns_per_pf"] * 0.02)
    step = grid["settle_ns"] / STEPS_PER_SETTLE
    first = LEAD_NS
    second = first + window
    end = second + window
    lines = [f"* {CELL} at fanout of {FANOUT}, driven by {CELL}, {corner.name}"]
    lines += header(CELL, ports, corner, "cell.spice")
    lines += [
        f"vin in 0 pwl(0 0 {first:.6g}n 0 {first + ramp:.6g}n {vdd:g} {second:.6g}n {vdd:g} "
        f"{second + ramp:.6g}n 0)",
        f"xdriver in A VDD 0 {CELL}",
        "vsense Y fanout 0",
        *(f"xload{index} fanout load{index} VDD 0 {CELL}" for index in range(FANOUT)),
        ".control",
        "set noaskquit",
        "set wr_singlescale",
        "set wr_vecnames",
        f"tran {step:.6g}n {end:.6g}n 0 {step:.6g}n",
        f"meas tran charge0 integ i(vsense) from={first:.6g}n to={second:.6g}n",
        f"meas tran charge1 integ i(vsense) from={second:.6g}n to={end:.6g}n",
        "echo LOAD 0 $&charge0",
        "echo LOAD 1 $&charge1",
        "wrdata edge.txt v(Y)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines), (first, second, end)


def candidates_at(configuration, corner_name, netlist, failed):
    """The rising and the falling output edge of ug_inv_1 at one corner of a configuration."""
    corner = configuration.corners[corner_name]
    label = f"edge_{configuration.name}_{corner_name}"
    deck, (first, second, end) = source_deck(corner, configuration.grids[corner_name], netlist)
    log = simulate(deck, {"cell.spice": netlist}, failed, label)
    wave = run_folder() / "edge.txt"
    if not wave.is_file():
        raise EdgeError(f"{label}: ngspice wrote no waveform")
    samples = parse_waveform(wave.read_text(), label)
    charges = parse_measures(log, "LOAD", 1, label)
    if len(charges) != 2:
        raise EdgeError(f"{label}: {len(charges)} LOAD lines, not 2")

    found = []
    for direction, (start, stop), (charge,) in zip(DIRECTIONS, ((first, second), (second, end)), charges):
        window = [sample for sample in samples if start * 1e-9 <= sample[0] <= stop * 1e-9]
        level = window[-1][1]
        target = corner.vdd if direction == "rise" else 0.0
        if abs(level - target) > SETTLED_SHARE * corner.vdd:
            raise EdgeError(f"{label}: the {direction} edge ends its window at {level:.4g} V")
        points, error = normalise(window, corner.vdd - target, target, f"{label}_{direction}")
        found.append(Candidate(configuration.name, corner_name, direction, points,
                               round(abs(charge) / corner.vdd * 1e12, 5), error))
    return found


def residual_deck(edge, corner, grid, netlist):
    """ug_inv_1 at the four corners of the grid, its input rising and falling along the edge."""
    ports = subckt_ports(netlist, CELL)
    vdd = corner.vdd
    mid, low, high = (vdd * pct / 100 for pct in (DELAY_PCT, SLEW_LOW_PCT, SLEW_HIGH_PCT))
    lines = [f"* {CELL} driven by the {edge.corner} {edge.direction} edge of {edge.configuration}, {corner.name}"]
    lines += header(CELL, ports, corner, "cell.spice")
    lines += ["vA A 0 pwl(0 0 1 0)", "cload Y 0 1f", ".control", "set noaskquit"]
    for index, (slew, load) in enumerate(grid_corners(grid)):
        span = edge.span * slew
        window = span + grid["settle_ns"] + grid["settle_ns_per_pf"] * load
        first = LEAD_NS
        second = first + window
        end = second + window
        wave = [(0, 0), *edge_points(edge, first, slew, 0, vdd), *edge_points(edge, second, slew, vdd, 0)]
        step = min(slew / STEPS_PER_EDGE, window / STEPS_PER_WINDOW)
        lines += [
            f"alter @vA[pwl] = [ {_pwl(wave)} ]",
            f"alter cload {load * 1e-12:.6g}",
            f"tran {step:.6g}n {end * 1.01:.6g}n 0 {step:.6g}n",
            f"meas tran delay0 trig v(A) val={mid:.6g} rise=1 targ v(Y) val={mid:.6g} fall=1",
            f"meas tran slew0 trig v(Y) val={high:.6g} fall=1 targ v(Y) val={low:.6g} fall=1",
            f"meas tran delay1 trig v(A) val={mid:.6g} fall=1 targ v(Y) val={mid:.6g} rise=1",
            f"meas tran slew1 trig v(Y) val={low:.6g} rise=1 targ v(Y) val={high:.6g} rise=1",
            f"meas tran level0 find v(Y) at={second:.6g}n",
            f"meas tran level1 find v(Y) at={end:.6g}n",
            f"echo POINT {index} $&delay0 $&slew0 $&delay1 $&slew1 $&level0 $&level1",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def grid_corners(grid):
    return [(slew, load) for slew in (grid["slew_ns"][0], grid["slew_ns"][-1])
            for load in (grid["load_pf"][0], grid["load_pf"][-1])]


def drive(edge, corner, grid, netlist, failed):
    """Delay and slew of ug_inv_1 for a rising and a falling input at each grid corner, in ns."""
    label = f"residual_{edge.configuration}_{edge.corner}_{edge.direction}_at_{corner.name}"
    log = simulate(residual_deck(edge, corner, grid, netlist), {"cell.spice": netlist}, failed, label)
    rows = parse_measures(log, "POINT", 6, label)
    if len(rows) != 4:
        raise EdgeError(f"{label}: {len(rows)} POINT lines, not 4")
    figures = []
    for index, (delay_rise, slew_rise, delay_fall, slew_fall, level_low, level_high) in enumerate(rows):
        if level_low > SETTLED_SHARE * corner.vdd or level_high < (1 - SETTLED_SHARE) * corner.vdd:
            raise EdgeError(f"{label}: point {index} did not settle ({level_low:.4g} V, {level_high:.4g} V)")
        figures.append({"rise": (delay_rise * 1e9, slew_rise * 1e9), "fall": (delay_fall * 1e9, slew_fall * 1e9)})
    return figures


# RESIDUALS
def residual_pct(driven, reference):
    """Largest relative difference of delay and slew between two sets of drive() figures, in percent."""
    worst = 0.0
    for mine, theirs in zip(driven, reference, strict=True):
        for direction in DIRECTIONS:
            for value, base in zip(mine[direction], theirs[direction], strict=True):
                worst = max(worst, abs(value - base) / abs(base) * 100)
    return worst


def residual_table(candidates, figures, corners):
    """Residual of each candidate at each corner: figures[(candidate key, corner)] is drive()'s result.

    The reference at corner k for an input direction is corner k's own edge of that direction.
    """
    table = {}
    for candidate in candidates:
        row = {}
        for corner in corners:
            own = {direction: figures[(corner, direction), corner] for direction in DIRECTIONS}
            driven = figures[candidate.key, corner]
            reference = [{direction: own[direction][index][direction] for direction in DIRECTIONS}
                         for index in range(len(driven))]
            row[corner] = round(residual_pct(driven, reference), 2)
        table[candidate.key] = row
    return table


def choose(table, corners):
    """Key of the candidate with the smallest worst residual over the corners; the first listed on a tie."""
    best = None
    for key, row in table.items():
        missing = [corner for corner in corners if corner not in row]
        if missing:
            raise EdgeError(f"the residual table has no {', '.join(missing)} for candidate {' '.join(key)}")
        worst = max(row[corner] for corner in corners)
        if not math.isfinite(worst):
            raise EdgeError(f"candidate {' '.join(key)} has no finite residual")
        if best is None or worst < best[1]:
            best = key, worst
    if best is None:
        raise EdgeError("the residual table is empty")
    return best[0]


# WRITING
def _number(value):
    return repr(float(value))


def _points_lines(points, indent="    ", per_line=4):
    pairs = [f"[{_number(time)}, {_number(share)}]" for time, share in points]
    rows = [", ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return ["[", *(f"{indent}{row}," for row in rows), "]"]


def edge_table(candidate, residuals):
    spread = ", ".join(f"{corner} = {_number(value)}" for corner, value in residuals.items())
    points = _points_lines(candidate.points)
    return [
        f"[edge.{candidate.configuration}]",
        f'cell = "{CELL}"',
        f'load = "{LOAD_NAME}"',
        f"load_pf = {_number(candidate.load_pf)}",
        f'corner = "{candidate.corner}"',
        f'direction = "{candidate.direction}"',
        f"residual_pct = {{ {spread} }}",
        f"points = {points[0]}",
        *points[1:],
    ]


def section_text(chosen):
    """The driver edges section, from its title line to the end of the file."""
    lines = [
        SECTION,
        "# Written by python -m ugvale edge from ngspice runs on the extracted netlists. Each edge is the output of",
        f"# {CELL} at fanout of {FANOUT}, driven by another {CELL}, stored rising in units of its 20% to 80% time, with",
        f"# its tails cut at {TAIL_SHARE:.1%} and {1 - TAIL_SHARE:.1%} of the swing and its points within "
        f"{POINT_ERROR_SHARE:.1%} of the swing of the edge between the cuts.",
    ]
    for candidate, residuals in chosen:
        # The points go through the reader's own checks, so a section the characteriser refuses is never written
        try:
            check_points(candidate.points, f"[edge.{candidate.configuration}]")
        except ParamsError as error:
            raise EdgeError(str(error)) from None
        lines += ["", *edge_table(candidate, residuals)]
    return "\n".join(lines) + "\n"


def replace_section(text, section):
    """The file's text with everything from the section's title line to the end replaced."""
    match = re.search(rf"^{re.escape(SECTION)}\s*$", text, re.MULTILINE)
    if match:
        return text[:match.start()] + section
    kept = text.rstrip("\n")
    return (kept + "\n\n" if kept else "") + section


def waveform_text(candidate):
    points = _points_lines(candidate.points)
    return "\n".join([
        f"# Written by python -m ugvale edge; the driver edge of params/characterise.toml "
        f"[edge.{candidate.configuration}]",
        "[models]",
        f"waveform = {points[0]}",
        *points[1:],
        "",
    ])


def report_text(configurations, candidates, tables, chosen):
    lines = []
    for name, configuration in configurations.items():
        corners = list(configuration.corners)
        lines.append(f"{name}: residual of each candidate at each corner, in percent")
        lines.append("  candidate    points  error  " + "".join(f"{corner:>8}" for corner in corners) + "   worst")
        for candidate in candidates[name]:
            row = tables[name][candidate.key]
            mark = "  chosen" if candidate.key == chosen[name].key else ""
            lines.append(f"  {candidate.corner:>4} {candidate.direction:<6} {len(candidate.points):>7}  "
                         f"{candidate.error_share * 100:4.2f}%  "
                         + "".join(f"{row[corner]:8.2f}" for corner in corners)
                         + f"{max(row.values()):8.2f}{mark}")
        lines.append("")
    return "\n".join(lines)


# COMMAND
def edge_command(params, build, signoff=ROOT / "signoff"):
    configurations = load_configurations(params)
    netlist = _netlist(build, CELL)
    failed = build / "edge" / "failed"
    pool_size = min(MOST_WORKERS, workers())

    with ThreadPoolExecutor(max_workers=pool_size) as pool:
        jobs = [(name, corner) for name, configuration in configurations.items()
                for corner in configuration.corners]
        found = list(pool.map(lambda job: candidates_at(configurations[job[0]], job[1], netlist, failed), jobs))
        candidates = {name: [] for name in configurations}
        for (name, _), pair in zip(jobs, found):
            candidates[name] += pair

        runs = [(name, candidate, corner) for name, configuration in configurations.items()
                for candidate in candidates[name] for corner in configuration.corners]
        driven = list(pool.map(lambda run: drive(run[1], configurations[run[0]].corners[run[2]],
                                                 configurations[run[0]].grids[run[2]], netlist, failed), runs))

    tables, chosen = {}, {}
    for name, configuration in configurations.items():
        figures = {(candidate.key, corner): result for (owner, candidate, corner), result in zip(runs, driven)
                   if owner == name}
        tables[name] = residual_table(candidates[name], figures, list(configuration.corners))
        key = choose(tables[name], list(configuration.corners))
        chosen[name] = next(candidate for candidate in candidates[name] if candidate.key == key)

    report = report_text(configurations, candidates, tables, chosen)
    print(report, end="")
    write_atomic(build / "edge" / "residuals.txt", report)

    settings = params / "characterise.toml"
    section = section_text([(chosen[name], tables[name][chosen[name].key]) for name in configurations])
    write_atomic(settings, replace_section(settings.read_text(), section))
    for name in configurations:
        write_atomic(Path(signoff) / "edges" / f"{name}.toml", waveform_text(chosen[name]))
    for name in configurations:
        worst = {corner: value for corner, value in tables[name][chosen[name].key].items()
                 if value > RESIDUAL_LIMIT_PCT}
        for corner, value in worst.items():
            print(f"{name}: the chosen edge's residual at {corner} is {value:.2f}%, past {RESIDUAL_LIMIT_PCT:g}%")
    print(f"{sum(len(found) for found in candidates.values())} candidate edges, {len(runs)} residual runs, "
          f"{len(jobs) + len(runs)} simulations on {pool_size} workers")
    return 0
