import sys
from dataclasses import dataclass
from pathlib import Path

from ugvale.cells.array import place_box
from ugvale.params import ROOT, ParamsError
from ugvale.tiler.slice import load_slices

METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL1_OVER_VIA1 = 0.01     # V1.c, beside the via across the pin
TOLERANCE = 1e-6


@dataclass(frozen=True)
class Drop:
    cell: str
    pin: str
    pad: tuple          # Metal2, slice um
    vias: tuple         # Via1 boxes on the pin's Metal1
    stacks: tuple       # Via2 boxes, one on each track


def pin_shapes(gds, names):
    """Boxes of the Metal1 pin shape under each named label of one drawn cell, in its own um."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise ParamsError(f"{gds}: not a readable GDS ({error})") from None
    top = layout.top_cell()
    if top is None:
        raise ParamsError(f"{gds}: no top cell")
    dbu = layout.dbu
    pins = db.Region(top.begin_shapes_rec(layout.layer(*METAL1_PIN))).merged()
    found = {}
    for shape in top.shapes(layout.layer(*METAL1_TEXT)).each():
        if not shape.is_text() or shape.text_string not in names:
            continue
        point = shape.text.trans.disp
        for polygon in pins.each():
            if polygon.inside(db.Point(point.x, point.y)):
                found[shape.text_string] = [
                    (part.bbox().left * dbu, part.bbox().bottom * dbu, part.bbox().right * dbu, part.bbox().top * dbu)
                    for part in polygon.decompose_trapezoids()]
    missing = set(names) - set(found)
    if missing:
        raise ParamsError(f"{gds}: no Metal1 pin under the label of {', '.join(sorted(missing))}")
    return found


def inside(box, boxes):
    """Whether the box lies inside the union of boxes, for boxes that tile a pin's polygon."""
    left, bottom, right, top = box
    covered = sorted((max(b[1], bottom), min(b[3], top)) for b in boxes
                     if b[0] <= left + TOLERANCE and b[2] >= right - TOLERANCE and b[3] > bottom and b[1] < top)
    reach = bottom
    for low, high in covered:
        if low > reach + TOLERANCE:
            return False
        reach = max(reach, high)
    return reach >= top - TOLERANCE


def gap(first, second):
    """Edge-to-edge distance of two boxes, 0 when they touch or overlap."""
    across = max(0.0, second[0] - first[2], first[0] - second[2])
    up = max(0.0, second[1] - first[3], first[1] - second[3])
    return (across ** 2 + up ** 2) ** 0.5


def shift(box, x):
    return (box[0] + x, box[1], box[2] + x, box[3])


def slice_drops(macro, wiring, height, widths, pins):
    """Pads, vias and stacks of every dropped pin of one slice, with the pin shapes of each cell
    given as {cell: (width, {pin: [boxes]})}."""
    tracks_of = {}
    for track in macro.tracks:
        for drop in track.drops:
            tracks_of.setdefault(drop, []).append(track)
    half_via = wiring.via / 2
    drops = []
    for (cell, pin), tracks in sorted(tracks_of.items()):
        row, x, flip = None, 0.0, None
        for index, entry in enumerate(macro.rows):
            left = 0.0
            for name in entry.cells:
                if name == cell and row is None:
                    row, x, flip = index, left, entry.flip
                left += widths[name]
        width, shapes = pins[cell]
        if pin not in shapes:
            raise ParamsError(f"{macro.name}: no pin shape of {cell}.{pin}")
        placed = [place_box(box, flip, x, row * height, width, height) for box in shapes[pin]]
        centre = (min(box[0] for box in placed) + max(box[2] for box in placed)) / 2
        vias, stacks = [], []
        for track in tracks:
            via = (centre - half_via, track.offset - half_via, centre + half_via, track.offset + half_via)
            stacks.append(via)
            if not row * height <= track.offset <= (row + 1) * height:
                continue
            landing = (via[0] - METAL1_OVER_VIA1, via[1] - wiring.via_end, via[2] + METAL1_OVER_VIA1,
                       via[3] + wiring.via_end)
            if not inside(landing, placed):
                raise ParamsError(f"{macro.name}: the Via1 of {cell}.{pin} on track {track.net} at "
                                  f"{track.offset:g} um does not land on the pin with V1.c and V1.c1")
            vias.append(via)
        if not vias:
            raise ParamsError(f"{macro.name}: {cell}.{pin} has no track in its own row for its Via1")
        low = min(track.offset for track in tracks) - wiring.drop_length / 2
        high = max(track.offset for track in tracks) + wiring.drop_length / 2
        pad = (centre - wiring.metal2_width / 2, low, centre + wiring.metal2_width / 2, high)
        drops.append(Drop(cell, pin, pad, tuple(vias), tuple(stacks)))
    return drops


def check_drops(macro, wiring, height, widths, pins):
    """Metal2 pads and Via1 of the drops in two neighbouring bits, and the Metal3 of each link
    and local track from bit to bit. Returns the closest pads' gap."""
    drops = slice_drops(macro, wiring, height, widths, pins)
    placed = [(bit, drop) for bit in (0, 1) for drop in drops]
    closest = None
    for index, (bit, drop) in enumerate(placed):
        for other_bit, other in placed[index + 1:]:
            name = f"{drop.cell}.{drop.pin} of bit {bit} and {other.cell}.{other.pin} of bit {other_bit}"
            space = gap(shift(drop.pad, bit * macro.pitch), shift(other.pad, other_bit * macro.pitch))
            if space < wiring.metal_space - TOLERANCE:
                raise ParamsError(f"{macro.name}: Metal2 pads of {name} are {space:.3f} um apart, "
                                  f"below {wiring.metal_space:g} um")
            closest = space if closest is None else min(closest, space)
            for via in drop.vias:
                for other_via in other.vias:
                    space = gap(shift(via, bit * macro.pitch), shift(other_via, other_bit * macro.pitch))
                    if space < wiring.via_space - TOLERANCE:
                        raise ParamsError(f"{macro.name}: Via1 of {name} are {space:.3f} um apart, "
                                          f"below {wiring.via_space:g} um")

    # Metal3 from bit to bit
    centres = {(drop.cell, drop.pin): (drop.pad[0] + drop.pad[2]) / 2 for drop in drops}
    reach = wiring.via / 2 + wiring.via_end
    for track in macro.tracks:
        if track.kind == "spine":
            continue
        xs = [centres[drop] for drop in track.drops]
        if track.kind == "link":
            xs[1] += macro.pitch
        left, right = min(xs) - reach, max(xs) + reach
        space = left + macro.pitch - right
        if space < wiring.metal_space - TOLERANCE:
            raise ParamsError(f"{macro.name}: Metal3 of track {track.net} in neighbouring bits is {space:.3f} um "
                              f"apart, below {wiring.metal_space:g} um")
    return closest


def drawn_pins(template, folder):
    """Widths and pin shapes of the slice cells, read from folder/gds/NAME.gds."""
    from ugvale.cells.array import read_footprint

    wanted = {}
    for macro in template.macros.values():
        for row in macro.rows:
            for name in row.cells:
                wanted.setdefault(name, set())
        for track in macro.tracks:
            for cell, pin in track.drops:
                wanted.setdefault(cell, set()).add(pin)
    widths, pins = {}, {}
    for name, names in wanted.items():
        gds = Path(folder) / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise ParamsError(f"no GDS of {name} at {gds}")
        widths[name] = read_footprint(gds, []).width
        pins[name] = (widths[name], pin_shapes(gds, sorted(names)))
    return widths, pins


def main(arguments):
    folder = Path(arguments[0]) if arguments else ROOT / "build"
    template = load_slices(*arguments[1:2])
    widths, pins = drawn_pins(template, folder)
    for name, macro in template.macros.items():
        closest = check_drops(macro, template.wiring, template.canvas.row_height, widths, pins)
        print(f"{name}: every drop lands on its pin, closest Metal2 pads {closest:.3f} um apart")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
