import itertools
import math
from dataclasses import dataclass
from pathlib import Path

from ugvale.cells.table import CENTRAL_CELLS, SUPPLY, TAP, Cell, CellError
from ugvale.cells.tap import ACTIV, METAL1_PIN, METAL1_TEXT, NWELL, PSD
from ugvale.params import write_atomic

NAME = "ug_central_array"
ORIENTATIONS = ("N", "FS", "FN", "S")   # bottom to top, so neighbouring rows share a rail
MIRRORED = ("FN", "S")                  # mirrored about the vertical axis
REVERSED_ROWS = (1, 3)                  # so that taps face cells across the shared rails
WELLS = ("nwell", "substrate")

VIA1 = (19, 0)
METAL2 = (10, 0)
BOUNDARY = (189, 4)

# SUPPLY STRAPS (um)
VIA1_SIZE = 0.19            # V1.a
METAL2_OVER_VIA1 = 0.005    # M2.c
METAL2_END = 0.05           # M2.c1


@dataclass(frozen=True)
class Footprint:
    """What the tiling needs of one drawn cell, in its own um."""
    width: float
    diffusion: dict         # well: boxes of Activ, the ties for ug_tap
    pins: dict              # signal pin: (pin box, label point)


@dataclass(frozen=True)
class Placement:
    cell: str
    row: int
    column: int
    x: float                # left edge of the cell's slot
    orientation: str


# SEQUENCE
def de_bruijn(symbols):
    """A cyclic sequence in which every ordered pair of symbols, self pairs too, follows once."""
    count = len(symbols)
    order = [0] * 3
    sequence = []

    def extend(t, p):
        if t > 2:
            if 2 % p == 0:
                sequence.extend(order[1:p + 1])
            return
        order[t] = order[t - p]
        extend(t + 1, p)
        for index in range(order[t - p] + 1, count):
            order[t] = index
            extend(t + 1, t)

    extend(1, 1)
    return [symbols[index] for index in sequence]


def junctions(names, orientation):
    """Ordered pairs at the cell junctions of one row, as (cell whose right edge, cell whose left edge)
    of the unmirrored cells. A tap breaks the pair it sits in."""
    pairs = []
    for left, right in zip(names, names[1:]):
        if TAP.name in (left, right):
            continue
        pairs.append((right, left) if orientation in MIRRORED else (left, right))
    return pairs


def segment_row(sequence, fits):
    """Cut a sequence of cells into the stretches between taps, each as long as fits allows.
    The cell at a cut is drawn on both sides of the tap, so no pair of the sequence is lost."""
    segments = [[sequence[0]]]
    for name in sequence[1:]:
        trial = segments[-1] + [name]
        if fits(trial):
            segments[-1] = trial
            continue
        segments.append([segments[-1][-1], name])
        if not fits(segments[-1]):
            raise CellError(f"{NAME}: {' '.join(segments[-1])} between two taps is beyond the tap distance")
    return segments


def row_names(segments):
    names = [TAP.name]
    for segment in segments:
        names += [*segment, TAP.name]
    return names


# GEOMETRY
def place_box(box, orientation, x, y, width, height):
    left, bottom, right, top = box
    if orientation in MIRRORED:
        left, right = width - right, width - left
    if orientation in ("FS", "S"):
        bottom, top = height - top, height - bottom
    return (round(x + left, 4), round(y + bottom, 4), round(x + right, 4), round(y + top, 4))


def place_point(point, orientation, x, y, width, height):
    left, bottom, _, _ = place_box((*point, *point), orientation, x, y, width, height)
    return left, bottom


def farthest_gap(interval, ties):
    """Largest distance from any point of the interval to the nearest of the tie intervals."""
    ties = sorted(ties)
    candidates = list(interval)
    for (_, right), (left, _) in zip(ties, ties[1:]):
        middle = (right + left) / 2
        if interval[0] < middle < interval[1]:
            candidates.append(middle)
    return max(min(max(left - point, 0.0, point - right) for left, right in ties) for point in candidates)


def row_placements(names, row, footprints):
    placed, x = [], 0.0
    for column, name in enumerate(names):
        placed.append(Placement(name, row, column, round(x, 4), ORIENTATIONS[row]))
        x += footprints[name].width
    return placed


def tap_distances(placed, footprints, height):
    """Worst distance from each cell's diffusion to a tie of its own well in its own row, in um,
    as (distance, placement, well). Ties of the neighbouring rows are not counted."""
    rows = {}
    for placement in placed:
        rows.setdefault(placement.row, []).append(placement)
    results = []
    for row, members in sorted(rows.items()):
        ties = {well: [] for well in WELLS}
        for placement in members:
            if placement.cell != TAP.name:
                continue
            footprint = footprints[TAP.name]
            for well in WELLS:
                ties[well] += [place_box(box, placement.orientation, placement.x, row * height, footprint.width,
                                         height) for box in footprint.diffusion[well]]
        for well in WELLS:
            if not ties[well]:
                raise CellError(f"{NAME}: row {row} has no tie of its {well}")
            if len({(box[1], box[3]) for box in ties[well]}) != 1:
                raise CellError(f"{NAME}: the {well} ties of row {row} are not at one height")
        for placement in members:
            if placement.cell == TAP.name:
                continue
            footprint = footprints[placement.cell]
            for well in WELLS:
                boxes = [place_box(box, placement.orientation, placement.x, row * height, footprint.width, height)
                         for box in footprint.diffusion[well]]
                if not boxes:
                    continue
                spans = [(box[0], box[2]) for box in ties[well]]
                bottom, top = ties[well][0][1], ties[well][0][3]
                worst = max(math.hypot(farthest_gap((box[0], box[2]), spans),
                                       max(bottom - box[1], 0.0, box[3] - top, bottom - box[3], box[1] - top))
                            for box in boxes)
                results.append((round(worst, 4), placement, well))
    return results


def segment_reach(footprints):
    """Worst distance from the diffusion of a stretch of cells to the two taps around it, in um.
    Both directions and both mirrors are taken, since the reversed and the mirrored rows hold each
    stretch backwards, and a row flipped about its axis keeps every distance."""
    tap = footprints[TAP.name]
    tie_y = {well: (min(box[1] for box in boxes), max(box[3] for box in boxes))
             for well, boxes in tap.diffusion.items()}
    tie_x = {well: (min(box[0] for box in boxes), max(box[2] for box in boxes))
             for well, boxes in tap.diffusion.items()}
    spans = {}
    for name, footprint in footprints.items():
        for mirrored in (False, True):
            spans[name, mirrored] = [
                (right_edge, left_edge, max(tie_y[well][0] - box[1], 0.0, box[3] - tie_y[well][1]), well)
                for well, boxes in footprint.diffusion.items() for box in boxes
                for left_edge, right_edge in [((footprint.width - box[2], footprint.width - box[0]) if mirrored
                                               else (box[0], box[2]))]]
    known = {}

    def one_way(segment, mirrored):
        width = sum(footprints[name].width for name in segment)
        worst, x = 0.0, tap.width
        for name in segment:
            for right_edge, left_edge, rise, well in spans[name, mirrored]:
                ties = [tie_x[well], (tap.width + width + tie_x[well][0], tap.width + width + tie_x[well][1])]
                gap = farthest_gap((x + left_edge, x + right_edge), ties)
                worst = max(worst, math.hypot(gap, rise))
            x += footprints[name].width
        return worst

    def reach(segment):
        key = tuple(segment)
        if key not in known:
            known[key] = max(one_way(list(direction), mirrored)
                             for direction in (key, key[::-1]) for mirrored in (False, True))
        return known[key]

    return reach


def choose_sequence(cells, footprints, limit):
    """The de Bruijn order and start that need the narrowest row, and among those the one whose
    worst diffusion comes nearest to the tap distance, so the array tests it. A row starts and ends
    on the narrowest cell, which the open sequence repeats."""
    reach = segment_reach(footprints)
    narrowest = min(cells, key=lambda name: footprints[name].width)
    best = None
    for order in itertools.permutations(cells):
        cycle = de_bruijn(list(order))
        for start in range(len(cycle)):
            if cycle[start] != narrowest:
                continue
            sequence = cycle[start:] + cycle[:start + 1]
            segments = segment_row(sequence, lambda segment: reach(segment) <= limit)
            width = round(sum(footprints[name].width for name in row_names(segments)), 4)
            score = (width, -max(reach(segment) for segment in segments))
            if best is None or score < best[0]:
                best = (score, segments)
    return best[1]


def tiling(cells, footprints, limit):
    """Every placement of the array, row by row from the bottom."""
    segments = choose_sequence(cells, footprints, limit)
    placed = []
    for row in range(len(ORIENTATIONS)):
        names = row_names(segments)
        if row in REVERSED_ROWS:
            names = names[::-1]
        placed += row_placements(names, row, footprints)
    return placed


def check_tiling(placed, cells, footprints, height, limit):
    """Stop unless every row abuts every ordered pair of the cells and keeps every diffusion within
    the tap distance. Returns the worst distance and where it is."""
    wanted = set(itertools.product(cells, repeat=2))
    for row in sorted({placement.row for placement in placed}):
        members = sorted((placement for placement in placed if placement.row == row), key=lambda p: p.column)
        names = [placement.cell for placement in members]
        missing = wanted - set(junctions(names, ORIENTATIONS[row]))
        if missing:
            listed = ", ".join(f"{left} beside {right}" for left, right in sorted(missing))
            raise CellError(f"{NAME}: row {row} ({ORIENTATIONS[row]}) has no {listed}")
    if {placement.row for placement in placed} != set(range(len(ORIENTATIONS))):
        raise CellError(f"{NAME}: the array needs the rows {', '.join(ORIENTATIONS)}")
    distances = tap_distances(placed, footprints, height)
    worst = max(distances, key=lambda item: item[0])
    for distance, placement, well in distances:
        if distance > limit:
            raise CellError(f"{NAME}: {placement.cell} at row {placement.row} column {placement.column} has "
                            f"{well} diffusion {distance:.3f} um from a tie, beyond {limit:g} um")
    return worst


# VIEWS
def port_name(pin, placement):
    return f"{pin}_r{placement.row}_c{placement.column}"


def array_pins(placed):
    pins = []
    for placement in placed:
        if placement.cell == TAP.name:
            continue
        for pin in CENTRAL_CELLS[placement.cell].pins:
            if pin.use == "signal":
                pins.append((pin, port_name(pin.name, placement), placement))
    return pins


def array_cell(placed):
    from ugvale.cells.table import Pin

    pins = tuple(Pin(name, pin.direction, pin.use) for pin, name, _ in array_pins(placed))
    return Cell(name=NAME, flexcell=None, pin_map={}, pins=pins + SUPPLY, function={}, devices=())


def instance_name(placement):
    return f"r{placement.row}_c{placement.column}"


def array_schematic(placed):
    cell = array_cell(placed)
    lines = [f"* {NAME}, written by ugvale.cells.array from the tiling table", f".subckt {NAME}"]
    for start in range(0, len(cell.ports), 8):
        lines.append("+ " + " ".join(cell.ports[start:start + 8]))
    for placement in placed:
        if placement.cell == TAP.name:
            nets = ["VDD", "VSS"]
        else:
            nets = [port_name(pin.name, placement) if pin.use == "signal" else pin.name
                    for pin in CENTRAL_CELLS[placement.cell].pins]
        lines.append(f"X{instance_name(placement)} {' '.join(nets)} {placement.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def array_verilog(placed):
    declarations = [f"  {pin.direction} {name}" for pin, name, _ in array_pins(placed)]
    lines = [f"// {NAME}, written by ugvale.cells.array from the tiling table", f"module {NAME} (",
             ",\n".join(declarations), ");"]
    for placement in placed:
        if placement.cell == TAP.name:
            lines.append(f"  {TAP.name} {instance_name(placement)} ();")
            continue
        connections = ", ".join(f".{pin.name}({port_name(pin.name, placement)})"
                                for pin in CENTRAL_CELLS[placement.cell].pins if pin.use == "signal")
        lines.append(f"  {placement.cell} {instance_name(placement)} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# LOGIC VECTORS
# Level of each input at each step, the same for every instance of a cell, with the data inputs
# inverted on odd columns so that neighbours differ. Every output takes both levels, every input
# moves both ways, and a flip-flop's D never moves in a step where its CLK rises.
SCHEDULE = {
    "ug_inv_1": {"A": "010011001"},
    "ug_bufclk_1": {"A": "010011001"},
    "ug_dfrq_1": {"D": "011100111", "CLK": "001001011", "RESET_B": "011111110"},
    "ug_mux2_1": {"A0": "000111000", "A1": "011000111", "S": "001100011"},
    "ug_xor2_1": {"A": "011001100", "B": "001100110"},
}
UNINVERTED = ("CLK", "RESET_B", "S")
STEP_NS = 30        # the flip-flop's CLK to Q at ss is about 12 ns unloaded


def array_vectors(placed):
    """Logic vectors of the array, each naming only the inputs that change."""
    levels = {}
    steps = len(next(iter(SCHEDULE["ug_inv_1"].values())))
    rows = []
    for step in range(steps):
        changes = []
        for placement in placed:
            if placement.cell == TAP.name:
                continue
            for pin, pattern in SCHEDULE[placement.cell].items():
                level = int(pattern[step])
                if placement.column % 2 and pin not in UNINVERTED:
                    level = 1 - level
                name = port_name(pin, placement)
                if levels.get(name, 0) != level or step == 0 and level:
                    changes.append(f"{name}={level}")
                levels[name] = level
        rows.append(" ".join(changes))
    return rows


def array_signoff(placed):
    """The array's entry in the library's sign-off, with its own vectors."""
    lines = [f"# {NAME}, written by ugvale.cells.array from the tiling table",
             "[[cell]]", f'name = "{NAME}"', "row = false", 'joined = ""',
             f'lef = "build/lef/{NAME}.lef"',
             f'verilog = ["build/verilog/{NAME}.v", "build/verilog/ugvale.v"]',
             f"step_ns = {STEP_NS}", "vectors = ["]
    lines += [f'    "{row}",' for row in array_vectors(placed)]
    lines += ["]", ""]
    return "\n".join(lines)


# DRAWN CELLS
def read_footprint(gds, signal_pins):
    """Width, Activ split by the NWell, and the Metal1 pin of each signal label of one drawn cell."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise CellError(f"{gds}: not a readable GDS ({error})") from None
    top = layout.top_cell()
    if top is None:
        raise CellError(f"{gds}: no top cell")
    dbu = layout.dbu

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()

    def boxes(found):
        result = []
        for polygon in found.each():
            for part in polygon.decompose_trapezoids():
                box = part.bbox()
                result.append((round(box.left * dbu, 4), round(box.bottom * dbu, 4),
                               round(box.right * dbu, 4), round(box.top * dbu, 4)))
        return sorted(result)

    outline = region(BOUNDARY)
    if outline.is_empty():
        raise CellError(f"{gds}: no cell boundary on {BOUNDARY[0]}/{BOUNDARY[1]}")
    activ, nwell = region(ACTIV), region(NWELL)
    diffusion = {"nwell": boxes(activ & nwell), "substrate": boxes(activ - nwell)}

    pins = {}
    pin_boxes = list(region(METAL1_PIN).each())
    for shape in top.shapes(layout.layer(*METAL1_TEXT)).each():
        if not shape.is_text() or shape.text_string not in signal_pins:
            continue
        point = shape.text.trans.disp
        for polygon in pin_boxes:
            if polygon.inside(db.Point(point.x, point.y)):
                box = polygon.bbox()
                pins[shape.text_string] = ((box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu),
                                           (point.x * dbu, point.y * dbu))
                break
    missing = set(signal_pins) - set(pins)
    if missing:
        raise CellError(f"{gds}: no Metal1 pin under the label of {', '.join(sorted(missing))}")
    return Footprint(round(outline.bbox().width() * dbu, 4), diffusion, pins)


def load_footprints(folder, cells):
    footprints = {}
    for name in [*cells, TAP.name]:
        gds = Path(folder) / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise CellError(f"{NAME}: no GDS of {name} at {gds}")
        signals = [] if name == TAP.name else [pin.name for pin in CENTRAL_CELLS[name].pins if pin.use == "signal"]
        footprints[name] = read_footprint(gds, signals)
    return footprints


def unlabelled_cells(folder, names):
    """A layout holding the drawn cells' GDS with their signal labels removed, for an array that
    labels its own ports; returns it with its Metal1 text layer."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in sorted(names):
        layout.read(str(Path(folder) / "gds" / f"{name}.gds"), options)
    text_layer = layout.layer(*METAL1_TEXT)
    for name in sorted(names):
        shapes = layout.cell(name).shapes(text_layer)
        for shape in list(shapes.each()):
            if shape.is_text() and shape.text_string not in ("VDD", "VSS"):
                shapes.erase(shape)
    return layout, text_layer


def write_array_gds(folder, placed, footprints, height, rail, path):
    """The array from the drawn cells' GDS, with each signal pin and the rails labelled in the
    top cell and a Metal2 strap over the end taps for each supply."""
    import klayout.db as db

    # Each instance's pins are separate ports of the array
    layout, text_layer = unlabelled_cells(folder, {placement.cell for placement in placed})
    top = layout.create_cell(NAME)
    pin_layer = layout.layer(*METAL1_PIN)

    def label(name, box, point):
        top.shapes(pin_layer).insert(db.DBox(*box))
        top.shapes(text_layer).insert(db.DText(name, db.DTrans(db.DVector(*point))))

    for placement in placed:
        footprint = footprints[placement.cell]
        y = placement.row * height
        transform = {
            "N": db.DTrans(db.DTrans.R0, db.DVector(placement.x, y)),
            "FS": db.DTrans(db.DTrans.M0, db.DVector(placement.x, y + height)),
            "FN": db.DTrans(db.DTrans.M90, db.DVector(placement.x + footprint.width, y)),
            "S": db.DTrans(db.DTrans.R180, db.DVector(placement.x + footprint.width, y + height)),
        }[placement.orientation]
        top.insert(db.DCellInstArray(layout.cell(placement.cell).cell_index(), transform))
        if placement.cell == TAP.name:
            continue
        for pin, (box, point) in footprint.pins.items():
            label(port_name(pin, placement),
                  place_box(box, placement.orientation, placement.x, y, footprint.width, height),
                  place_point(point, placement.orientation, placement.x, y, footprint.width, height))

    # supply straps
    rows = max(placement.row for placement in placed) + 1
    width = round(sum(footprints[p.cell].width for p in placed if p.row == 0), 4)
    vss_rails = [row * height for row in range(0, rows + 1, 2)]
    vdd_rails = [row * height for row in range(1, rows + 1, 2)]
    tap_width = footprints[TAP.name].width
    for rails, left in ((vdd_rails, 0.0), (vss_rails, width - tap_width)):
        centre = left + tap_width / 2
        vias = [min(max(rail_y, rail / 2), rows * height - rail / 2) for rail_y in rails]
        if len(vias) < 2:
            continue        # a single rail needs no strap, and one via's Metal2 would fail M2.d
        for via in vias:
            top.shapes(layout.layer(*VIA1)).insert(db.DBox(centre - VIA1_SIZE / 2, via - VIA1_SIZE / 2,
                                                           centre + VIA1_SIZE / 2, via + VIA1_SIZE / 2))
        half = VIA1_SIZE / 2 + METAL2_OVER_VIA1
        top.shapes(layout.layer(*METAL2)).insert(db.DBox(centre - half, vias[0] - VIA1_SIZE / 2 - METAL2_END,
                                                         centre + half, vias[-1] + VIA1_SIZE / 2 + METAL2_END))

    # supply labels on the straps' first rails
    for name, rail_y, left in (("VDD", vdd_rails[0], 0.0), ("VSS", vss_rails[0], width - tap_width)):
        bottom, top_edge = max(rail_y - rail, 0.0), min(rail_y + rail, rows * height)
        box = (left, bottom, left + tap_width, top_edge)
        label(name, box, (left + tap_width / 2, (bottom + top_edge) / 2))

    write_atomic(path, lambda partial: layout.write(str(partial)))
    return width, rows * height


def build_array(canvas, build, work):
    """GDS, schematic, Verilog and block LEF of the array from the drawn cells in build/gds."""
    from ugvale.cells.lef import write_lef

    cells = list(CENTRAL_CELLS)
    build = Path(build)
    footprints = load_footprints(build, cells)
    placed = tiling(cells, footprints, canvas.tap_distance)
    worst = check_tiling(placed, cells, footprints, canvas.row_height, canvas.tap_distance)
    gds = build / "gds" / f"{NAME}.gds"
    size = write_array_gds(build, placed, footprints, canvas.row_height, canvas.rail_width, gds)
    write_atomic(build / "cells" / f"{NAME}.spice", array_schematic(placed))
    write_atomic(build / "verilog" / f"{NAME}.v", array_verilog(placed))
    write_atomic(build / "cells" / f"{NAME}.toml", array_signoff(placed))
    write_lef(array_cell(placed), canvas, size, gds, build / "lef" / f"{NAME}.lef", work, "BLOCK", site="")
    return placed, size, worst
