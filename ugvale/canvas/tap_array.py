from pathlib import Path

from ugvale.cells.table import TAP
from ugvale.params import write_atomic

NAME = "ug_tap_array"
COLUMN_GAP_TAPS = 3         # empty tap widths between columns, for NW.b1 between their NWells


def placements(cells, widths, site, tap_width, height):
    """Instances of the tap array as (cell, x, y, flipped), with y the bottom of the row.

    Each cell sits in two stacks, one in each flip, with a row of ug_tap under and over it, so that
    a tap shares each of its rails in both flips. Each stack is drawn twice, with the cell one site
    apart against the taps, so the taps meet every site of the cell.
    """
    placed = []
    x = 0.0
    for name in cells:
        for offset in (0.0, site):
            count = -(-round((offset + widths[name]) * 1000) // round(tap_width * 1000))
            for band, flips in ((0, (True, False, True)), (3, (False, True, False))):
                for row, flipped in enumerate(flips):
                    y = (band + row) * height
                    if row == 1:
                        placed.append((name, round(x + offset, 4), y, flipped))
                    else:
                        placed += [(TAP.name, round(x + index * tap_width, 4), y, flipped) for index in range(count)]
            x += (count + COLUMN_GAP_TAPS) * tap_width
    return placed


def write_tap_array(folder, cells, widths, site, tap_width, height):
    """Write the array's GDS from the drawn cells' GDS files in folder/gds."""
    import klayout.db as db

    folder = Path(folder)
    layout = db.Layout()
    layout.dbu = 0.001
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in [*cells, TAP.name]:
        layout.read(str(folder / "gds" / f"{name}.gds"), options)
    top = layout.create_cell(NAME)
    for name, x, y, flipped in placements(cells, widths, site, tap_width, height):
        if flipped:
            transform = db.DTrans(db.DTrans.M0, db.DVector(x, y + height))
        else:
            transform = db.DTrans(db.DVector(x, y))
        top.insert(db.DCellInstArray(layout.cell(name).cell_index(), transform))
    path = folder / "gds" / f"{NAME}.gds"
    write_atomic(path, lambda partial: layout.write(str(partial)))
    return path
