from dataclasses import dataclass
from pathlib import Path

from ugvale.cells.array import farthest_gap, place_box, place_point, read_footprint, unlabelled_cells
from ugvale.cells.table import ENDCAP, FILLS, SUPPLY, TAP, Cell, CellError, Pin, lookup
from ugvale.cells.tap import METAL1_PIN, METAL1_TEXT
from ugvale.params import write_atomic

NAME = "ug_sipo_array"
MACRO = "ug_sipo8"
BIT = "ug_dfrq_1"
SPINES = ("CLK", "RESET_B")
WELLS = ("nwell", "substrate")

VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

# KIT RULES (um)
VIA_SIZE = 0.19             # V1.a, V2.a
METAL_END = 0.05            # M2.c1, M3.c1, V1.c1, V2.c1
METAL1_OVER_VIA1 = 0.01     # V1.c
METAL_WIDTH = 0.20          # M2.a, M3.a
METAL_SPACE = 0.21          # M2.b, M3.b
METAL_AREA = 0.144          # M2.d, M3.d
GRID = 0.005

FILL_SITES = {name: int(name.rsplit("_", 1)[1]) for name in FILLS}


class TilerError(CellError):
    pass


@dataclass(frozen=True)
class Template:
    """What the array needs of the slice template, in um from the slice's bottom edge."""
    pitch: float                    # bit pitch
    bits_between_taps: int          # N
    orientation: str                # the bit row's flip, N or FS
    tracks: dict                    # pin of the bit: Metal3 centre line of the track it drops to
    tap_cell: str = TAP.name
    end_cell: str = ENDCAP.name


@dataclass(frozen=True)
class Placement:
    instance: str
    cell: str
    x: float                        # left edge of the cell's slot
    orientation: str


def template_from_slice(slices, macro=MACRO):
    """The array's template from the slice reader's values for one macro."""
    entry = slices.macros.get(macro)
    if entry is None:
        raise TilerError(f"{NAME}: the slice template has no {macro}")
    if len(entry.rows) != 1 or tuple(entry.rows[0].cells) != (BIT,) or entry.rows[0].slot_sites:
        raise TilerError(f"{NAME}: a SIPO bit is one {BIT} in one row, {macro}'s slice is not")
    if entry.rows[0].flip not in ("N", "FS"):
        raise TilerError(f"{NAME}: the bit row's flip {entry.rows[0].flip} is not N or FS")
    # The drops are drawn to the rules above, so a slice that asks for others stops
    wiring = slices.wiring
    asked = {"Metal2 width": (wiring.metal2_width, METAL_WIDTH), "Metal3 width": (wiring.metal3_width, METAL_WIDTH),
             "metal space": (wiring.metal_space, METAL_SPACE), "via": (wiring.via, VIA_SIZE),
             "via end": (wiring.via_end, METAL_END),
             "drop length": (wiring.drop_length, METAL_AREA / METAL_WIDTH)}
    for what, (value, drawn) in asked.items():
        if abs(value - drawn) > GRID / 2:
            raise TilerError(f"{NAME}: the slice asks for a {what} of {value:g} um, the tiler draws {drawn:g} um")
    tracks = {}
    for track in entry.tracks:
        if track.layer != "Metal3":
            raise TilerError(f"{NAME}: the {track.net} track is on {track.layer}, the array draws Metal3 tracks")
        for cell, pin in track.drops:
            if cell != BIT or pin in tracks:
                raise TilerError(f"{NAME}: the drop {cell}.{pin} of the {track.net} track is not one pin of {BIT}")
            tracks[pin] = track.offset
    missing = [pin for pin in ("D", "Q", *SPINES) if pin not in tracks]
    if missing:
        raise TilerError(f"{NAME}: no track takes the drop of {', '.join(missing)}")
    return Template(pitch=entry.pitch, bits_between_taps=entry.ties_every, orientation=entry.rows[0].flip,
                    tracks=tracks, tap_cell=slices.ties.tap_cell, end_cell=slices.ties.end_cell)


# PLACEMENT
def fill_cells(width, site):
    """Fill cells from the widest down for an empty stretch of whole sites."""
    sites = round(width / site)
    if abs(sites * site - width) > GRID / 2:
        raise TilerError(f"{NAME}: a gap of {width:.3f} um is no whole number of sites")
    cells = []
    for name, size in sorted(FILL_SITES.items(), key=lambda item: -item[1]):
        while sites >= size:
            cells.append(name)
            sites -= size
    return cells


def placements(template, widths, site):
    """End cap, N bits, tap slice, one bit, end cap, from left to right."""
    bit_width = widths[BIT]
    if template.pitch + GRID / 2 < bit_width:
        raise TilerError(f"{NAME}: a bit pitch of {template.pitch:.3f} um is narrower than {BIT} "
                         f"({bit_width:.3f} um)")
    if template.bits_between_taps < 1:
        raise TilerError(f"{NAME}: N must be at least 1, not {template.bits_between_taps}")
    gap = fill_cells(round(template.pitch - bit_width, 4), site)
    placed, x, fills = [], 0.0, 0

    def put(instance, cell, orientation=template.orientation):
        nonlocal x
        placed.append(Placement(instance, cell, round(x, 4), orientation))
        x += widths[cell]

    def put_bit(index):
        nonlocal fills
        put(f"bit{index}", BIT)
        for name in gap:
            put(f"fill{fills}", name)
            fills += 1

    put("endcap_left", template.end_cell)
    for index in range(template.bits_between_taps):
        put_bit(index)
    put("tap0", template.tap_cell)
    put_bit(template.bits_between_taps)
    # The right end cap is mirrored, so its outer side is the array's edge
    mirrored = {"N": "FN", "FS": "S"}[template.orientation]
    put("endcap_right", template.end_cell, mirrored)
    return placed, round(x, 4)


def bit_count(placed):
    return sum(1 for placement in placed if placement.cell == BIT)


# CONNECTION TABLE
def connection_table(placed):
    """(instance, pin, net) for every pin of every placed instance."""
    table = []
    for placement in placed:
        if placement.cell != BIT:
            table += [(placement.instance, "VDD", "VDD"), (placement.instance, "VSS", "VSS")]
            continue
        index = int(placement.instance[len("bit"):])
        data = "D" if index == 0 else f"Q{index - 1}"
        table += [(placement.instance, "D", data), (placement.instance, "CLK", "CLK"),
                  (placement.instance, "RESET_B", "RESET_B"), (placement.instance, "Q", f"Q{index}"),
                  (placement.instance, "VDD", "VDD"), (placement.instance, "VSS", "VSS")]
    return table


def cell_pins(name):
    """Every cell of the array but the bit has its supplies alone."""
    if name == BIT:
        return list(lookup(BIT).ports)
    return [pin.name for pin in SUPPLY]


def check_connections(table, placed):
    """Stop unless the table connects every pin of every placed instance once, and nothing else."""
    cells = {placement.instance: placement.cell for placement in placed}
    seen = {}
    for instance, pin, net in table:
        if instance not in cells:
            raise TilerError(f"{NAME}: the connection table names {instance}, which is not placed")
        if pin not in cell_pins(cells[instance]):
            raise TilerError(f"{NAME}: the connection table names pin {pin} of {instance}, "
                             f"which {cells[instance]} does not have")
        if (instance, pin) in seen:
            raise TilerError(f"{NAME}: {instance}.{pin} is connected twice")
        seen[instance, pin] = net
    for instance, cell in cells.items():
        missing = [pin for pin in cell_pins(cell) if (instance, pin) not in seen]
        if missing:
            raise TilerError(f"{NAME}: {instance} ({cell}) has no net on {', '.join(missing)}")
    return seen


def array_ports(table):
    """Ports in the schematic's order: the shared inputs, the bits' outputs, then the supplies."""
    bits = sorted({net for _, pin, net in table if pin == "Q"}, key=lambda net: int(net[1:]))
    return ["D", *SPINES, *bits, *(pin.name for pin in SUPPLY)]


def array_cell(table):
    pins = [Pin("D", "input", "signal"), *(Pin(spine, "input", "signal") for spine in SPINES)]
    pins += [Pin(name, "output", "signal") for name in array_ports(table) if name.startswith("Q")]
    return Cell(name=NAME, flexcell=None, pin_map={}, pins=tuple(pins) + SUPPLY, function={}, devices=())


def array_schematic(table, placed):
    nets = check_connections(table, placed)
    lines = [f"* {NAME}, written by ugvale.tiler.array from its connection table", f".subckt {NAME}"]
    ports = array_ports(table)
    for start in range(0, len(ports), 8):
        lines.append("+ " + " ".join(ports[start:start + 8]))
    for placement in placed:
        connected = " ".join(nets[placement.instance, pin] for pin in cell_pins(placement.cell))
        lines.append(f"X{placement.instance} {connected} {placement.cell}")
    lines += [".ends", ""]
    return "\n".join(lines)


def array_verilog(table, placed):
    nets = check_connections(table, placed)
    cell = array_cell(table)
    signals = [pin for pin in cell.pins if pin.use == "signal"]
    lines = [f"// {NAME}, written by ugvale.tiler.array from its connection table", f"module {NAME} (",
             ",\n".join(f"  {pin.direction} {pin.name}" for pin in signals), ");"]
    for placement in placed:
        pins = [pin for pin in cell_pins(placement.cell) if pin not in ("VDD", "VSS")]
        connections = ", ".join(f".{pin}({nets[placement.instance, pin]})" for pin in pins)
        lines.append(f"  {placement.cell} {placement.instance} ({connections});")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# LOGIC VECTORS
STEP_NS = 30        # the flip-flop's CLK to Q at ss is about 12 ns unloaded


def array_vectors(bits):
    """Clear, release, shift a pattern three bits longer than the array through it with D moving only
    while CLK is low, then clear again. Each vector names only the inputs that change."""
    pattern = [1 if index % 3 != 2 else 0 for index in range(bits + 3)]
    # The first vector names RESET_B low because the bench's inputs are unknown before it, and only
    # an edge to 0 clears the flip-flops' models
    vectors, data = ["RESET_B=0", "RESET_B=1"], 0
    for level in pattern:
        if level != data:
            vectors.append(f"D={level}")
            data = level
        vectors += ["CLK=1", "CLK=0"]
    vectors.append("RESET_B=0")
    return vectors


def array_signoff(bits):
    lines = [f"# {NAME}, written by ugvale.tiler.array with the array",
             "[[cell]]", f'name = "{NAME}"', "row = false", 'joined = ""',
             f'lef = "build/lef/{NAME}.lef"',
             f'verilog = ["build/verilog/{NAME}.v", "build/verilog/ugvale.v"]',
             f"step_ns = {STEP_NS}", "vectors = ["]
    lines += [f'    "{row}",' for row in array_vectors(bits)]
    lines += ["]", ""]
    return "\n".join(lines)


# TIE DISTANCE
def tie_distances(placed, footprints, height, tie_cells):
    """Worst distance from each bit's diffusion to a tie of its own well, as (distance, instance, well).
    The end caps and the tap slice hold the ties."""
    ties = {well: [] for well in WELLS}
    for placement in placed:
        if placement.cell not in tie_cells:
            continue
        footprint = footprints[placement.cell]
        for well in WELLS:
            ties[well] += [place_box(box, placement.orientation, placement.x, 0.0, footprint.width, height)
                           for box in footprint.diffusion[well]]
    results = []
    for placement in placed:
        if placement.cell != BIT:
            continue
        footprint = footprints[BIT]
        for well in WELLS:
            if not ties[well]:
                raise TilerError(f"{NAME}: no tie of the {well}")
            spans = [(box[0], box[2]) for box in ties[well]]
            bottom, top = min(box[1] for box in ties[well]), max(box[3] for box in ties[well])
            worst = 0.0
            for box in footprint.diffusion[well]:
                box = place_box(box, placement.orientation, placement.x, 0.0, footprint.width, height)
                rise = max(bottom - box[3], box[1] - top, 0.0)
                worst = max(worst, (farthest_gap((box[0], box[2]), spans) ** 2 + rise ** 2) ** 0.5)
            results.append((round(worst, 4), placement.instance, well))
    return results


# LAYOUT
def snap(value):
    return round(round(value / GRID) * GRID, 4)


def via_box(x, y):
    half = VIA_SIZE / 2
    return (snap(x - half), snap(y - half), snap(x + half), snap(y + half))


def drop(pin_box, track_y):
    """Via1 on a Metal1 pin, a Metal2 stub up or down to the track, and Via2 onto it.
    Returns (Via1, Metal2, Via2) boxes."""
    left, bottom, right, top = pin_box
    x = (left + right) / 2
    if right - left + GRID / 2 < VIA_SIZE + 2 * METAL1_OVER_VIA1:
        raise TilerError(f"{NAME}: a Metal1 pin {right - left:.3f} um wide cannot hold Via1")
    reach = VIA_SIZE / 2 + METAL_END
    if top - bottom < 2 * reach:
        raise TilerError(f"{NAME}: a Metal1 pin {top - bottom:.3f} um long cannot hold Via1")
    via1_y = min(max(track_y, bottom + reach), top - reach)
    low, high = min(via1_y, track_y) - reach, max(via1_y, track_y) + reach
    shortest = METAL_AREA / METAL_WIDTH + 2 * GRID
    if high - low < shortest:
        middle = (low + high) / 2
        low, high = middle - shortest / 2, middle + shortest / 2
    half = METAL_WIDTH / 2
    return via_box(x, via1_y), (snap(x - half), snap(low), snap(x + half), snap(high)), via_box(x, track_y)


def track_box(start, end, track_y):
    """Metal3 along a track between two via centres, with the line-end enclosure."""
    reach = VIA_SIZE / 2 + METAL_END
    half = METAL_WIDTH / 2
    return (snap(min(start, end) - reach), snap(track_y - half), snap(max(start, end) + reach),
            snap(track_y + half))


def check_tracks(offsets, height):
    ordered = sorted(set(offsets))
    for low, high in zip(ordered, ordered[1:]):
        if high - low < METAL_WIDTH + METAL_SPACE - GRID / 2:
            raise TilerError(f"{NAME}: the tracks at {low:.3f} and {high:.3f} um are {high - low:.3f} um apart, "
                             f"Metal3 needs {METAL_WIDTH + METAL_SPACE:.2f} um")
    for y in ordered:
        if not METAL_WIDTH / 2 <= y <= height - METAL_WIDTH / 2:
            raise TilerError(f"{NAME}: the track at {y:.3f} um lies outside the slice")


def wiring(placed, table, footprints, template, height):
    """Boxes of the bit-to-bit track, the spines and their drops, as (layer, box), with the pin labels
    as (layer, text layer, name, box, point)."""
    check_tracks(template.tracks.values(), height)
    nets = check_connections(table, placed)
    where = {}
    for placement in placed:
        if placement.cell != BIT:
            continue
        footprint = footprints[BIT]
        for pin, (box, point) in footprint.pins.items():
            where[placement.instance, pin] = (
                place_box(box, placement.orientation, placement.x, 0.0, footprint.width, height),
                place_point(point, placement.orientation, placement.x, 0.0, footprint.width, height))
    members = {}
    for (instance, pin), net in nets.items():
        if (instance, pin) in where:
            members.setdefault(net, []).append((instance, pin))

    shapes, labels = [], []
    for net, pins in sorted(members.items()):
        if len(pins) < 2:
            continue
        tracks = {template.tracks[pin] for _, pin in pins}
        if len(tracks) != 1:
            raise TilerError(f"{NAME}: the pins of {net} drop to more than one track")
        track = tracks.pop()
        xs = []
        for key in pins:
            via1, metal2, via2 = drop(where[key][0], track)
            shapes += [(VIA1, via1), (METAL2, metal2), (VIA2, via2)]
            xs.append((via2[0] + via2[2]) / 2)
        metal3 = track_box(min(xs), max(xs), track)
        shapes.append((METAL3, metal3))
        if net in SPINES:
            labels.append((METAL3_PIN, METAL3_TEXT, net, metal3, ((metal3[0] + metal3[2]) / 2, track)))

    # Metal1 pins: D of the first bit and Q of every bit
    for (instance, pin), net in sorted(nets.items()):
        if (instance, pin) in where and (pin == "Q" or net == "D"):
            box, point = where[instance, pin]
            labels.append((METAL1_PIN, METAL1_TEXT, net, box, point))
    return shapes, labels


def write_array_gds(folder, placed, shapes, labels, height, rail, path):
    import klayout.db as db

    layout, text_layer = unlabelled_cells(folder, {placement.cell for placement in placed})
    top = layout.create_cell(NAME)
    for placement in placed:
        cell = layout.cell(placement.cell)
        cell_width = round(cell.dbbox().width(), 4)
        boundary = db.Region(cell.begin_shapes_rec(layout.layer(189, 4)))
        if not boundary.is_empty():
            cell_width = round(boundary.bbox().width() * layout.dbu, 4)
        transform = {
            "N": db.DTrans(db.DTrans.R0, db.DVector(placement.x, 0)),
            "FS": db.DTrans(db.DTrans.M0, db.DVector(placement.x, height)),
            "FN": db.DTrans(db.DTrans.M90, db.DVector(placement.x + cell_width, 0)),
            "S": db.DTrans(db.DTrans.R180, db.DVector(placement.x + cell_width, height)),
        }[placement.orientation]
        top.insert(db.DCellInstArray(cell.cell_index(), transform))

    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for pin_layer, label_layer, name, box, point in labels:
        top.shapes(layout.layer(*pin_layer)).insert(db.DBox(*box))
        top.shapes(layout.layer(*label_layer)).insert(db.DText(name, db.DTrans(db.DVector(*point))))

    # supply labels on the rails over the left end cap
    endcap = placed[0]
    endcap_width = round(placed[1].x - endcap.x, 4)
    vss_y = 0.0 if endcap.orientation == "N" else height - rail
    vdd_y = height - rail if endcap.orientation == "N" else 0.0
    for name, bottom in (("VSS", vss_y), ("VDD", vdd_y)):
        box = (0.0, bottom, endcap_width, bottom + rail)
        top.shapes(layout.layer(*METAL1_PIN)).insert(db.DBox(*box))
        top.shapes(text_layer).insert(db.DText(name, db.DTrans(db.DVector(endcap_width / 2, bottom + rail / 2))))

    write_atomic(path, lambda partial: layout.write(str(partial)))


LABELLED = {METAL1_TEXT: (8, 0), METAL3_TEXT: (30, 0)}     # text layer: drawing layer it must lie on


def stray_labels(path, top_name=NAME):
    """Labels of the top cell that lie on no shape of their metal, anywhere in the hierarchy, as
    (name, x, y) in um. A layout that cannot be read, or a top cell with no label at all, stops."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise TilerError(f"{path}: not a readable GDS ({error})") from None
    top = layout.cell(top_name)
    if top is None:
        raise TilerError(f"{path}: no cell {top_name}")
    stray, count = [], 0
    for text_layer, drawing in LABELLED.items():
        metal = db.Region(top.begin_shapes_rec(layout.layer(*drawing))).merged()
        for shape in top.shapes(layout.layer(*text_layer)).each():
            if not shape.is_text():
                continue
            count += 1
            point = shape.text.trans.disp
            probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if (probe & metal).area() < probe.area():
                stray.append((shape.text_string, round(point.x * layout.dbu, 4), round(point.y * layout.dbu, 4)))
    if not count:
        raise TilerError(f"{path}: {top_name} has no label")
    return stray


def load_footprints(folder, template):
    footprints = {}
    for name in [BIT, template.tap_cell, template.end_cell, *FILLS]:
        gds = Path(folder) / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise TilerError(f"{NAME}: no GDS of {name} at {gds}")
        signals = [pin.name for pin in lookup(BIT).pins if pin.use == "signal"] if name == BIT else []
        footprints[name] = read_footprint(gds, signals)
    return footprints


def build_array(canvas, template, build, work):
    """GDS, schematic, Verilog, block LEF and sign-off entry of the SIPO proof array."""
    from ugvale.cells.lef import write_lef

    build = Path(build)
    footprints = load_footprints(build, template)
    placed, width = placements(template, {name: footprint.width for name, footprint in footprints.items()},
                               canvas.site)
    table = connection_table(placed)
    shapes, labels = wiring(placed, table, footprints, template, canvas.row_height)
    gds = build / "gds" / f"{NAME}.gds"
    write_array_gds(build, placed, shapes, labels, canvas.row_height, canvas.rail_width, gds)
    stray = stray_labels(gds)
    if stray:
        listed = ", ".join(f"{name} at ({x:.3f}, {y:.3f})" for name, x, y in stray)
        raise TilerError(f"{NAME}: labels on no shape of their metal: {listed}")
    write_atomic(build / "cells" / f"{NAME}.spice", array_schematic(table, placed))
    write_atomic(build / "verilog" / f"{NAME}.v", array_verilog(table, placed))
    write_atomic(build / "cells" / f"{NAME}.toml", array_signoff(bit_count(placed)))
    size = (width, canvas.row_height)
    write_lef(array_cell(table), canvas, size, gds, build / "lef" / f"{NAME}.lef", work, "BLOCK", site="")
    distances = tie_distances(placed, footprints, canvas.row_height, (template.tap_cell, template.end_cell))
    return placed, size, max(distances)
