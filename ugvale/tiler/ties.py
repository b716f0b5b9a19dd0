import math
import sys
from dataclasses import dataclass
from pathlib import Path

from ugvale.cells.array import farthest_gap, place_box, read_footprint
from ugvale.params import ROOT, ParamsError
from ugvale.tiler.slice import load_slices

WELLS = ("nwell", "substrate")
MIRROR = {"N": "FN", "FS": "S", "FN": "N", "S": "FS"}
MOST_BITS = 64


@dataclass(frozen=True)
class Reach:
    distance: float     # farthest diffusion of the group from a tie of its well, um
    along: float        # the same along the row alone
    bit: int
    row: int
    cell: str
    well: str


def footprints_of(names, folder):
    """Footprints of the drawn cells, read from folder/gds/NAME.gds."""
    found = {}
    for name in names:
        gds = Path(folder) / "gds" / f"{name}.gds"
        if not gds.is_file():
            raise ParamsError(f"no GDS of {name} at {gds}")
        found[name] = read_footprint(gds, [])
    return found


def slice_boxes(macro, footprints, site, height, mirrored):
    """Diffusion of one slice as (row, well, cell, box) in slice um, with every slot variant's
    diffusion laid over one another, so the group is judged on the union of its bits."""
    boxes = []
    variants = {tuple(cells) for cells in macro.slot.values()} or {()}
    for index, row in enumerate(macro.rows):
        flip = MIRROR[row.flip] if mirrored else row.flip
        fixed = sum(footprints[name].width for name in row.cells)
        for variant in variants if row.slot_sites else {()}:
            filled = fixed + sum(footprints[name].width for name in variant)
            slot_short = row.slot_sites and abs(fixed + row.slot_sites * site - macro.pitch) > 1e-6
            if abs(filled - macro.pitch) > 1e-6 or slot_short:
                raise ParamsError(f"{macro.name}: row {index} holds {filled:g} um of cells in a {macro.pitch:g} um pitch")
            x = 0.0
            for name in (*row.cells, *variant):
                footprint = footprints[name]
                left = macro.pitch - x - footprint.width if mirrored else x
                for well in WELLS:
                    for box in footprint.diffusion.get(well, []):
                        boxes.append((index, well, name,
                                      place_box(box, flip, left, index * height, footprint.width, height)))
                x += footprint.width
    return sorted(set(boxes))


def column_ties(footprint, flip, x, row, height):
    """Tie boxes of a tie cell placed at x in a row, by well."""
    ties = {}
    for well in WELLS:
        boxes = footprint.diffusion.get(well)
        if not boxes:
            raise ParamsError(f"tie cell of width {footprint.width:g} um has no tie in the {well}")
        ties[well] = [place_box(box, flip, x, row * height, footprint.width, height) for box in boxes]
    return ties


def group_reach(macro, footprints, site, height, count, left_cap, right_cap, mirrored=False):
    """Farthest diffusion of count bits from a tie of its well, with the ties of the left column
    before the first bit and those of the right column after the last, row by row. A column is a
    tie cell's footprint and whether it is mirrored about its vertical axis."""
    (left_cap, left_mirrored), (right_cap, right_mirrored) = left_cap, right_cap
    left_width = left_cap.width
    end = left_width + count * macro.pitch
    worst = Reach(0.0, 0.0, -1, -1, "", "")
    boxes = slice_boxes(macro, footprints, site, height, mirrored)
    for index, row in enumerate(macro.rows):
        flip = MIRROR[row.flip] if mirrored else row.flip
        near = column_ties(left_cap, MIRROR[flip] if left_mirrored else flip, 0.0, index, height)
        far = column_ties(right_cap, MIRROR[flip] if right_mirrored else flip, end, index, height)
        for well in WELLS:
            ties = near[well] + far[well]
            spans = [(tie[0], tie[2]) for tie in ties]
            tie_bottom, tie_top = min(tie[1] for tie in ties), max(tie[3] for tie in ties)
            for bit in range(count):
                shift = left_width + bit * macro.pitch
                for row_index, box_well, cell, box in boxes:
                    if row_index != index or box_well != well:
                        continue
                    along = farthest_gap((shift + box[0], shift + box[2]), spans)
                    rise = max(tie_bottom - box[1], box[3] - tie_top, 0.0)
                    distance = math.hypot(along, rise)
                    if distance > worst.distance:
                        worst = Reach(round(distance, 4), round(along, 4), bit, index, cell, well)
    return worst


def worst_reach(macro, footprints, site, height, count, tap, end_cap):
    """Worst of every pairing of the tie columns, each either way round, and both directions of the macro."""
    columns = [(cell, mirrored) for cell in (tap, end_cap) for mirrored in (False, True)]
    return max((group_reach(macro, footprints, site, height, count, left, right, mirrored)
                for left in columns for right in columns for mirrored in (False, True)),
               key=lambda reach: reach.distance)


def bits_between_ties(macro, footprints, site, height, limit, tap, end_cap):
    """N, the most bits whose every diffusion lies within limit of a tie of its well, with the
    reach at N and at N + 1."""
    previous = None
    for count in range(1, MOST_BITS + 1):
        reach = worst_reach(macro, footprints, site, height, count, tap, end_cap)
        if reach.distance > limit:
            if previous is None:
                raise ParamsError(f"{macro.name}: one bit already reaches {reach.distance:g} um from a tie, "
                                  f"beyond {limit:g} um")
            return count - 1, previous, reach
        previous = reach
    raise ParamsError(f"{macro.name}: more than {MOST_BITS} bits fit between ties, so the pitch or the limit is wrong")


def tie_figures(template, folder):
    names = {name for macro in template.macros.values() for row in macro.rows for name in row.cells}
    names |= {name for macro in template.macros.values() for cells in macro.slot.values() for name in cells}
    footprints = footprints_of(sorted(names | {template.ties.tap_cell}), folder)
    tap = footprints[template.ties.tap_cell]
    site = template.canvas.site
    if abs(tap.width - template.ties.tap_sites * site) > 1e-6:
        raise ParamsError(f"{template.ties.tap_cell} is {tap.width:g} um wide, not {template.ties.tap_sites} sites")
    gds = Path(folder) / "gds" / f"{template.ties.end_cell}.gds"
    end_cap, drawn = (read_footprint(gds, []), True) if gds.is_file() else (tap, False)
    return drawn, {name: bits_between_ties(macro, footprints, site, template.canvas.row_height,
                                           template.canvas.tap_distance, tap, end_cap)
                   for name, macro in template.macros.items()}


def main(arguments):
    folder = Path(arguments[0]) if arguments else ROOT / "build"
    template = load_slices(*arguments[1:2])
    drawn, figures = tie_figures(template, folder)
    print(f"end cap: {'drawn' if drawn else 'not drawn, ties of ' + template.ties.tap_cell}")
    failed = False
    for name, (count, at, past) in figures.items():
        stated = template.macros[name].ties_every
        print(f"{name}: N = {count} (params {stated}), {at.distance:.3f} um ({at.along:.3f} along the row) at N, "
              f"{past.distance:.3f} um ({past.along:.3f}) at N + 1, worst {at.well} diffusion of {at.cell} "
              f"in row {at.row}, bit {at.bit}")
        failed |= count != stated
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
