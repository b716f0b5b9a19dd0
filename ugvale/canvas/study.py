import dataclasses
import json
import math
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from ugvale.cells.generate import generate, survey_room
from ugvale.cells.lef import LefError, site_lef, write_lef
from ugvale.cells.table import CENTRAL_CELLS, GRID, TAP, CellError
from ugvale.canvas.tap_array import NAME as TAP_ARRAY, write_tap_array
from ugvale.explore.search import bounds
from ugvale.params import CIRCUITS, ParamsError, number, numbers, read_table, write_atomic

BALANCED = ("inv", "nand2")     # the specification's test circuits, which choose the canvas
KIT_CELLS = {"ug_inv_1": "sg13g2_inv_1", "ug_bufclk_1": "sg13g2_buf_1", "ug_dfrq_1": "sg13g2_dfrbp_1",
             "ug_mux2_1": "sg13g2_mux2_1", "ug_xor2_1": "sg13g2_xor2_1"}
SIGNOFF_TIMEOUT_S = 900
METAL1_REFERENCE_C = 27.0       # the kit states sheet resistance and its coefficient at 300 K
FIRST_DELAY_S = 0.3e-9          # about the INV's fanout-of-4 delay at V_C, which sets the first phase
# flexcell stops with these when a cell does not fit a canvas
FLEXCELL_FAILURES = (AssertionError, ValueError, RuntimeError, NotImplementedError)


class StudyError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class StudyInputs:
    track: float
    tracks: tuple
    lowest_track: int
    rails: tuple
    room_step: float
    flip_flops: int
    peak_a: float
    narrow_max_a: float
    narrow_top: float
    amps_per_um: float
    ohm_per_square: float       # at the reference temperature
    tc1: float
    width_loss: float
    drop_allowance: float

    def sheet(self, temp):
        return self.ohm_per_square * (1 + self.tc1 * (temp - METAL1_REFERENCE_C))

    def resistance(self, temp, length, rail):
        """Metal1 resistance of a rail, in ohms, at its largest sheet resistance and width loss."""
        effective = rail - self.width_loss
        if effective <= 0:
            raise StudyError(f"a {rail:g} um rail has no width left after a loss of {self.width_loss:g} um")
        return self.sheet(temp) * length / effective


def load_study(path):
    table = read_table(path)
    where = str(path)
    tracks = numbers(table, "tracks", where)
    if any(count != int(count) for count in tracks):
        raise ParamsError(f"{where}: 'tracks' must be whole numbers")
    flip_flops = table.get("flip_flops")
    if isinstance(flip_flops, bool) or not isinstance(flip_flops, int) or flip_flops < 1:
        raise ParamsError(f"{where}: 'flip_flops' must be a whole number above 0, not {flip_flops!r}")
    lowest = number(table, "lowest_track", where)
    if lowest not in tracks:
        raise ParamsError(f"{where}: 'lowest_track' {lowest:g} is not among the tracks")
    allowance = number(table, "drop_allowance", where)
    if allowance >= 1:
        raise ParamsError(f"{where}: 'drop_allowance' must be a fraction below 1, not {allowance}")
    return StudyInputs(
        track=number(table, "track_um", where),
        tracks=tuple(int(count) for count in tracks),
        lowest_track=int(lowest),
        rails=numbers(table, "rails_um", where),
        room_step=number(table, "room_step_um", where),
        flip_flops=flip_flops,
        peak_a=number(table, "peak_ua", where) * 1e-6,
        narrow_max_a=number(table, "metal1_narrow_max_ma", where) * 1e-3,
        narrow_top=number(table, "metal1_narrow_top_um", where),
        amps_per_um=number(table, "metal1_ma_per_um", where) * 1e-3,
        ohm_per_square=number(table, "metal1_ohm_per_square", where),
        tc1=number(table, "metal1_tc1_per_k", where, positive=False),
        width_loss=number(table, "metal1_width_loss_um", where),
        drop_allowance=allowance,
    )


# RAIL CURRENT
def rail_check(rail, corner, length, inputs):
    """Peak current density and drop of a rail of the given length feeding every flip-flop on one edge."""
    current = inputs.flip_flops * inputs.peak_a
    limit = inputs.narrow_max_a if rail <= inputs.narrow_top else inputs.amps_per_um * rail
    drop = current * inputs.resistance(corner.temp, length, rail) / 2     # evenly tapped, fed at one end
    allowance = inputs.drop_allowance * corner.vdd
    return {"current_ma": current * 1e3, "density_ma_per_um": current / rail * 1e3,
            "limit_ma": limit * 1e3, "drop_mv": drop * 1e3, "allowance_mv": allowance * 1e3,
            "length_um": length, "passes": current <= limit and drop <= allowance}


# SIGN-OFF OF A SCRATCH LIBRARY
def _config(name, folder, cells):
    lines = ['kind = "cells"', 'kit = "ihp-sg13g2"', f'name = "{name}"', "", "[library]",
             f"cells = {json.dumps(list(cells))}",
             f'layout = "{folder}/gds/{{cell}}.gds"',
             f'schematic = "{folder}/cells/{{cell}}.spice"',
             f'lef = ["{folder}/lef/{{cell}}.lef", "{folder}/lef/ugvale_site.lef"]',
             f'tap = "{TAP.name}"', 'joined = ["VDD", "VSS"]', ""]
    for cell in cells:
        if cell in CENTRAL_CELLS:
            lines += ["[[cell]]", f'name = "{cell}"', f'ports = "{" ".join(CENTRAL_CELLS[cell].ports)}"', ""]
        elif cell == TAP.name:
            lines += ["[[cell]]", f'name = "{cell}"', f'ports = "{" ".join(TAP.ports)}"', 'joined = ""', ""]
        elif cell == TAP_ARRAY:
            lines += ["[[cell]]", f'name = "{cell}"', "row = false", 'ports = "VDD VSS"', 'joined = ""', ""]
        else:
            raise StudyError(f"{name}: no configuration for cell '{cell}'")
    return "\n".join(lines)


def judge(name, folder, cells, checks, root):
    """Run signoff on the drawn cells and return each cell's failed rules, and the abutment's."""
    config = Path(folder) / f"{name}.toml"
    write_atomic(config, _config(name, Path(folder).relative_to(root), cells))
    report = root / "build" / "signoff" / name / "report.json"
    report.unlink(missing_ok=True)
    result = subprocess.run(["signoff", "run", str(config.relative_to(root)), "--only", ",".join(checks)],
                            cwd=root, capture_output=True, text=True, timeout=SIGNOFF_TIMEOUT_S)
    if not report.is_file():
        raise StudyError(f"{name}: signoff wrote no report (exit {result.returncode}): "
                         f"{(result.stdout + result.stderr).strip()[-400:]}")
    return read_report(json.loads(report.read_text()), cells, checks, name)


def read_report(report, cells, checks, name):
    """Failed rules of each cell under each check, and of the abutted rows."""
    entries = report.get("checks")
    if not isinstance(entries, dict):
        raise StudyError(f"{name}: report.json has no checks")
    missing = [check for check in checks if not isinstance(entries.get(check), dict)]
    if missing:
        raise StudyError(f"{name}: report.json has no {', '.join(missing)} check")
    failures = {cell: [] for cell in cells}
    rows = []
    for check in checks:
        items = entries[check].get("items")
        if not isinstance(items, list) or not items:
            raise StudyError(f"{name}: the {check} check lists no items")
        for item in items:
            status = item.get("status")
            where = str(item.get("name", ""))
            if status == "pass":
                continue
            if status not in ("fail", "error"):
                raise StudyError(f"{name}: {check} item '{where}' has status {status!r}")
            place, _, rule = where.partition("/")
            rule = rule or status
            if place in failures:
                failures[place].append(f"{check} {rule}")
            elif check == "abutment" and place.startswith("rows_"):
                rows.append(rule)
            else:
                raise StudyError(f"{name}: {check} item '{where}' names no drawn cell")
    return {cell: sorted(set(rules)) for cell, rules in failures.items()}, sorted(set(rows))


# DRAWING
def _sizing(sizing, widths):
    """The sizing with each test circuit's pair replaced, one finger each."""
    return dataclasses.replace(sizing, widths={circuit: dict(widths[circuit]) for circuit in CIRCUITS},
                               fingers={circuit: 1 for circuit in CIRCUITS})


def _uniform(sizing, width):
    return _sizing(sizing, {circuit: {"nmos": width, "pmos": width} for circuit in CIRCUITS})


def draw_cells(folder, canvas, sizings):
    """Draw each cell with its own sizing, then ug_tap and the tap array; returns the drawn cells,
    the reason for each that was not, and the drawn widths of the central cells."""
    from ugvale.cells.schematic import write_schematic
    from ugvale.cells.tap import build_tap

    folder = Path(folder)
    write_atomic(folder / "lef" / "ugvale_site.lef", site_lef(canvas))
    drawn, refused, widths = [], {}, {}
    for name, sizing in sizings.items():
        cell = CENTRAL_CELLS[name]
        gds = folder / "gds" / f"{name}.gds"
        gds.unlink(missing_ok=True)
        try:
            size = generate(cell, canvas, sizing, gds)
            write_atomic(folder / "cells" / f"{name}.spice", write_schematic(cell, sizing))
            write_lef(cell, canvas, size, gds, folder / "lef" / f"{name}.lef", folder / "work")
        except (CellError, LefError) as error:
            refused[name] = str(error)
            continue
        except FLEXCELL_FAILURES as error:
            refused[name] = f"flexcell cannot draw it ({type(error).__name__})"
            continue
        drawn.append(name)
        widths[name] = size[0]
    if not sizings:
        return drawn, refused, widths

    # tap, and the array that puts it over and under every drawn cell
    gds = folder / "gds" / f"{TAP.name}.gds"
    gds.unlink(missing_ok=True)
    (folder / "gds" / f"{TAP_ARRAY}.gds").unlink(missing_ok=True)
    try:
        size = build_tap(canvas, next(iter(sizings.values())).l, gds, folder / "cells" / f"{TAP.name}.spice",
                         folder / "lef" / f"{TAP.name}.lef", folder / "work")
    except (CellError, LefError) as error:
        refused[TAP.name] = str(error)
        return drawn, refused, widths
    drawn.append(TAP.name)
    cells = [name for name in drawn if name in CENTRAL_CELLS]
    if cells:
        write_tap_array(folder, cells, widths, canvas.site, size[0], canvas.row_height)
        drawn.append(TAP_ARRAY)
    return drawn, refused, widths


def on_step(value, step):
    return round(math.floor(value / step + 1e-6) * step, 4)


def _widest(cell, sizing):
    return max(sizing.widths[device.circuit][device.kind] for device in cell.devices)


def lower_rooms(rooms, failing, sizing, minimum, step):
    """Each failing cell's room one step below its widest device; None where none can go lower,
    or where the tap or the tap array fails, which no room mends."""
    lowered = dict(rooms)
    if set(failing) - set(CENTRAL_CELLS):
        return None
    for name in failing:
        widest = _widest(CENTRAL_CELLS[name], sizing)
        room = on_step(widest - step, step)
        if widest <= minimum + GRID / 2 or room < minimum - GRID / 2:
            continue
        lowered[name] = min(lowered[name], room)
    return lowered if lowered != rooms else None


# CANDIDATES
def _tag(row, rail):
    return f"{row:.2f}_{rail:.2f}".replace(".", "p")


def _canvas(base, row, rail, rooms):
    return dataclasses.replace(base, row_height=row, rail_width=rail, well_edge=round(row / 2 / GRID) * GRID,
                               room={name: {"nmos": room, "pmos": room} for name, room in rooms.items()})


def study_canvas(row, rail, base, sizing, inputs, explore, root):
    """One candidate canvas: offers, the minimum-width check, then searches and DRC until every
    cell passes at the widths that the search gives for its room, or a room falls below the minimum."""
    tag = _tag(row, rail)
    folder = root / "build" / "canvas_study" / tag
    canvas = _canvas(base, row, rail, {})
    offers, failures, survey_widths = {}, {}, {}
    for name, cell in CENTRAL_CELLS.items():
        try:
            room, survey_widths[name] = survey_room(cell, canvas, sizing.l)
            offers[name] = min(room.values())
        except FLEXCELL_FAILURES as error:
            failures[name] = f"flexcell cannot draw it ({type(error).__name__})"
    entry = {"row": row, "rail": rail, "tag": tag, "well_edge": canvas.well_edge, "offers": offers,
             "survey_widths": survey_widths, "room_failures": failures, "signoff_runs": 0,
             "ngspice_runs": 0, "rounds": []}
    minimum = canvas.min_width
    for name, offer in offers.items():
        if offer < minimum - GRID / 2:
            entry["room_failures"][name] = f"flexcell offers {offer:.2f} um, below the minimum"
    if entry["room_failures"]:
        return entry

    # every cell at the drawable minimum
    floor = _canvas(base, row, rail, {name: minimum for name in offers})
    drawn, refused, _ = draw_cells(folder / "minimum", floor, {name: _uniform(sizing, minimum) for name in offers})
    rules, _ = judge(f"canvas-{tag}-minimum", folder / "minimum", drawn, ("drc",), root)
    entry["signoff_runs"] += 1
    for name in [*offers, TAP.name, TAP_ARRAY]:
        reason = refused.get(name) or ", ".join(rules.get(name, []))
        if reason:
            entry["room_failures"][name] = f"at the minimum width: {reason}"
    if entry["room_failures"]:
        return entry

    # a cell that fails at the searched widths loses its room down to below its widest device
    rooms = {name: on_step(offer, inputs.room_step) for name, offer in offers.items()}
    while True:
        candidate = _canvas(base, row, rail, rooms)
        search = {}
        for circuit in CIRCUITS:
            search[circuit] = search_widths(circuit, bounds(circuit, candidate), explore, sizing)
            entry["ngspice_runs"] += search[circuit]["runs"]
        sized = _sizing(sizing, {circuit: {"nmos": found["nmos"], "pmos": found["pmos"]}
                                 for circuit, found in search.items()})
        final = folder / "final"
        drawn, refused, cell_widths = draw_cells(final, candidate, {name: sized for name in rooms})
        rules, rows = judge(f"canvas-{tag}-round{len(entry['rounds']) + 1}", final, drawn,
                            ("drc", "abutment"), root)
        entry["signoff_runs"] += 1
        failing = {name: reason for name, reason in refused.items()}
        failing.update({name: ", ".join(found) for name, found in rules.items() if found})
        entry["rounds"].append({"rooms": dict(rooms), "failing": failing,
                                "widths": {circuit: (found["nmos"], found["pmos"]) for circuit, found in search.items()}})
        entry.update({"rooms": dict(rooms), "search": search, "final": {
            "refused": refused, "rules": rules, "abutment": rows,
            "areas": {name: round(width * row, 4) for name, width in cell_widths.items()}}})
        if not failing:
            return entry
        rooms = lower_rooms(rooms, failing, sized, minimum, inputs.room_step)
        if rooms is None:
            return entry


def search_widths(circuit, limits, explore, sizing):
    """Width search of one test circuit within its bounds, at V_C and tt."""
    from ugvale.explore.gates import Condition
    from ugvale.explore.run import PHASE_PER_DELAY, REFERENCE_TEMP, search_circuit

    found, runs = search_circuit(circuit, Condition("tt", sizing.vdd, REFERENCE_TEMP), sizing.l, limits,
                                   explore, PHASE_PER_DELAY * FIRST_DELAY_S)
    chosen = found.chosen
    return {"circuit": circuit, "end": found.end, "reason": found.reason, "runs": runs,
            "nmos": chosen.pair.nmos, "pmos": chosen.pair.pmos, "ratio": round(chosen.ratio, 4),
            "steps": len(found.steps)}


def flip_flop_width(entry):
    """The flip-flop's width as drawn at the searched widths, else as flexcell draws it, or None."""
    drawn = entry.get("final", {}).get("areas", {})
    if "ug_dfrq_1" in drawn:
        return drawn["ug_dfrq_1"] / entry["row"]
    return entry["survey_widths"].get("ug_dfrq_1")


def verdict(candidate):
    """Whether the canvas passes, why not in short, and how far INV and NAND2 are from balance."""
    reasons = []
    failures = candidate["room_failures"]
    undrawn = sorted(name for name, reason in failures.items() if reason.startswith("flexcell cannot"))
    if undrawn:
        reasons.append(f"flexcell cannot draw {', '.join(undrawn)}")
    narrow = sorted(name for name, reason in failures.items() if reason.startswith("flexcell offers"))
    if narrow:
        least = min(candidate["offers"][name] for name in narrow)
        reasons.append(f"{', '.join(narrow)} offered {least:.2f} um")
    rules = sorted({rule for reason in failures.values() if reason.startswith("at the minimum width: ")
                    for rule in reason.removeprefix("at the minimum width: ").removeprefix("drc ").split(", drc ")})
    if rules:
        reasons.append(f"DRC at the minimum width: {', '.join(rules)}")
    others = sorted(name for name, reason in failures.items()
                    if not reason.startswith(("flexcell cannot", "flexcell offers", "at the minimum width: drc")))
    reasons += [f"{name}: {failures[name]}" for name in others]
    final = candidate.get("final")
    if final:
        reasons += [f"{name} {reason}" for name, reason in final["refused"].items()]
        reasons += [f"{name} {', '.join(rules)}" for name, rules in final["rules"].items() if rules]
        if final["abutment"]:
            reasons.append(f"abutment {', '.join(final['abutment'])}")
    if candidate["rail_check"] is None:
        reasons.append("no flip-flop for the rail check")
    elif not candidate["rail_check"]["passes"]:
        reasons.append("rail current")
    residual = max((abs(candidate["search"][circuit]["ratio"] - 1) for circuit in BALANCED),
                   default=math.inf) if "search" in candidate else math.inf
    balanced = "search" in candidate and all(candidate["search"][circuit]["end"] == "balanced"
                                            for circuit in BALANCED)
    return {"passes": not reasons, "reasons": reasons, "balanced": balanced, "residual": residual}


def choose(candidates, inputs):
    """Lowest row, then narrowest rail, among passing canvases where INV and NAND2 balance;
    else the best-balanced passing canvas."""
    allowed = [entry for entry in candidates
               if entry["verdict"]["passes"] and entry["row"] >= inputs.lowest_track * inputs.track - 1e-6]
    balanced = [entry for entry in allowed if entry["verdict"]["balanced"]]
    if balanced:
        return min(balanced, key=lambda entry: (entry["row"], entry["rail"])), True
    if allowed:
        return min(allowed, key=lambda entry: (entry["verdict"]["residual"], entry["row"], entry["rail"])), False
    raise StudyError("no candidate canvas passes")


# REPORT
def _rooms_text(entry):
    """The rooms that the search used, or flexcell's offers where the canvas stopped before."""
    rooms = entry.get("rooms") or entry["offers"]
    return " ".join(f"{rooms[name]:.2f}" if name in rooms else "--" for name in CENTRAL_CELLS)


def table(candidates, winner):
    names = ", ".join(CENTRAL_CELLS)
    header = ("row (um)", "rail (um)", "rooms (um)", "NAND2 (um)", "INV", "NAND2", "NOR2", "rail (mA/um)", "result")
    rows = []
    for entry in sorted(candidates, key=lambda item: (item["row"], item["rail"])):
        search = entry.get("search", {})
        ratios = [f"{search[circuit]['ratio']:.3f}" + ("" if search[circuit]["end"] == "balanced" else "*")
                  if circuit in search else "--" for circuit in CIRCUITS]
        result = "chosen" if entry is winner else ("passes" if entry["verdict"]["passes"]
                                                   else "; ".join(entry["verdict"]["reasons"]))
        check = entry["rail_check"]
        pair = f"{search['nand2']['nmos']:.3f}/{search['nand2']['pmos']:.3f}" if "nand2" in search else "--"
        rows.append((f"{entry['row']:.2f}", f"{entry['rail']:.2f}", _rooms_text(entry), pair, *ratios,
                     f"{check['density_ma_per_um']:.2f}" if check else "--", result))
    widths = [max(len(text) for text in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return ["Rooms are given in the order " + names + ", as flexcell offers them where the canvas "
            "failed before the width search. The NAND2 column gives its searched NMOS and PMOS widths. "
            "A ratio is the test circuit's rise over fall delay at the searched widths, and a star marks a "
            "search that ended without balance.", "", *lines]


def areas(winner, kit_lef):
    from ugvale.characterise.settings import lef_area

    lines = ["==============  ==========  ==============  ==========  =====",
             "cell            area (um2)  kit cell        area (um2)  ratio",
             "==============  ==========  ==============  ==========  ====="]
    for name, area in winner["final"]["areas"].items():
        kit = lef_area(kit_lef, KIT_CELLS[name])
        lines.append(f"{name:<14}  {area:10.3f}  {KIT_CELLS[name]:<14}  {kit:10.3f}  {area / kit:5.2f}")
    lines.append(lines[0])
    return lines


def write_report(record, winner, balanced, kit_lef):
    lines = [f".. Written by ugvale canvas-study at revision {record['revision']} "
             f"({len(record['candidates'])} canvases, {record['signoff_runs']} signoff runs, "
             f"{record['ngspice_runs']} ngspice runs), do not edit", "",
             *table(record["candidates"], winner), ""]
    lines.append(f"The chosen canvas is a {winner['row']:.2f} um row with {winner['rail']:.2f} um rails"
                 + ("." if balanced else ", the best-balanced passing canvas, because no passing canvas "
                    "balances both INV and NAND2."))
    lines += ["", "Areas on the chosen canvas, from the drawn width and the row height, beside the kit "
              "cells' areas from the kit's LEF:", "", *areas(winner, kit_lef)]
    return "\n".join(lines) + "\n"


# STUDY
def run_study(root, params, jobs):
    from ugvale.explore.inputs import load_inputs
    from ugvale.explore.report import revision
    from ugvale.params import load_canvas, load_sizing

    # The revision is read before the inputs, which other runs may rewrite while this one works
    started_at = revision()
    inputs = load_study(params / "canvas_study.toml")
    explore = load_inputs(params / "explore.toml")
    base = load_canvas(params / "canvas.toml")
    sizing = load_sizing(params / "sizing.toml")
    rows = [round(count * inputs.track, 4) for count in inputs.tracks]
    pairs = [(row, rail) for row in rows for rail in inputs.rails]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(study_canvas, row, rail, base, sizing, inputs, explore, root)
                   for row, rail in pairs]
        candidates = [future.result() for future in futures]
    for entry in candidates:
        width = flip_flop_width(entry)
        entry["rail_check"] = rail_check(entry["rail"], sizing.corners["ff"], inputs.flip_flops * width,
                                         inputs) if width else None
        entry["verdict"] = verdict(entry)
    record = {"revision": started_at, "candidates": candidates,
              "signoff_runs": sum(entry["signoff_runs"] for entry in candidates),
              "ngspice_runs": sum(entry["ngspice_runs"] for entry in candidates)}
    write_atomic(root / "build" / "canvas_study" / "study.json", json.dumps(record, indent=1, default=str))
    winner, balanced = choose(candidates, inputs)
    return record, winner, balanced, inputs


def study_command(root, params, doc, jobs):
    from ugvale.characterise.main import KIT_LEF
    from ugvale.params import check_kit

    try:
        record, winner, balanced, _ = run_study(root, params, jobs)
    except StudyError as error:
        print(f"ugvale: canvas-study: {error}", file=sys.stderr)
        return 2
    write_atomic(doc / "canvas_study.rst", write_report(record, winner, balanced, check_kit("ihp-sg13g2") / KIT_LEF))
    print(f"canvas-study: {len(record['candidates'])} canvases, {record['signoff_runs']} signoff runs, "
          f"{record['ngspice_runs']} ngspice runs; chosen {winner['row']:.2f} um row, "
          f"{winner['rail']:.2f} um rails, rooms {winner['rooms']}")
    return 0
