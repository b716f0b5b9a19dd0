import math

from ugvale.params import write_atomic
from ugvale.cells.table import GRID, CellError

# KIT RULES (um)
CONT = 0.16                 # Cnt.a
ACTIV_OVER_CONT = 0.07      # Cnt.c
PSD_OVER_TIE = 0.03         # the kit cells' substrate ties
PSD_AREA = 0.25             # pSD.k
PSD_SPACE = 0.31            # pSD.b, to the pSD of a tap in the flipped row
ACTIV_AREA = 0.122          # Act.d
PSD_TO_NFET_GATE = 0.30     # pSD.j
PSD_TO_N_ACTIV = 0.03       # pSD.d1, to the N+ tie in NWell
EDGE_TO_ACTIV = 0.105       # half of Act.b, as flexcell keeps every active from the cell edge

ACTIV = (1, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
PR_BOUNDARY = (189, 4)
NWELL_OVER_ROW = 0.31       # NW.c, as flexcell draws the NWell past the cell edge


def _up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def _down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def tap_geometry(canvas, band, sites=2):
    """Boxes of ug_tap, as (layer, (left, bottom, right, top)) in um, for a canvas whose cells
    start their NMOS, end their PMOS and end their pSD at the heights of band.

    The substrate tie sits under the VSS rail and the NWell tie under the VDD rail. The tie's pSD
    keeps pSD.j from the cell's sides and from the NMOS gates of the flipped row that shares the
    VSS rail, and the NWell tie keeps pSD.d1 from the pSD that the flipped row's PMOS carries
    past the VDD rail.
    """
    nmos_bottom, _, psd_top_of_cells = band
    width = round(sites * canvas.site, 4)
    height, rail = canvas.row_height, canvas.rail_width
    tie = CONT + 2 * ACTIV_OVER_CONT
    tie_height = max(tie, _up(ACTIV_AREA / tie))
    left = _up((width - tie) / 2)
    if left - PSD_OVER_TIE < PSD_TO_NFET_GATE - GRID / 2:
        raise CellError(f"ug_tap: {sites} sites leave its pSD {left - PSD_OVER_TIE:.3f} um from the side, "
                        f"pSD.j needs {PSD_TO_NFET_GATE:.2f} um")

    # substrate tie
    psd_bottom = _up(max(EDGE_TO_ACTIV - PSD_OVER_TIE, PSD_SPACE / 2,
                         PSD_TO_NFET_GATE - nmos_bottom))
    tie_bottom = psd_bottom + PSD_OVER_TIE
    if tie_bottom + ACTIV_OVER_CONT + CONT > rail + GRID / 2:
        raise CellError(f"ug_tap: a {rail:.2f} um rail cannot cover the substrate tie's contact "
                        f"with its pSD {psd_bottom:.3f} um above the row edge")
    psd_width = width - 2 * (left - PSD_OVER_TIE)
    psd_top = max(tie_bottom + tie_height + PSD_OVER_TIE, psd_bottom + _up(PSD_AREA / psd_width))
    if psd_top > canvas.well_edge - GRID / 2:
        raise CellError(f"ug_tap: its pSD reaches {psd_top:.3f} um, past the well edge")

    # NWell tie, clear of the pSD that the flipped row's PMOS carries past the VDD rail
    reach = psd_top_of_cells - height
    nwell_tie_top = _down(height - max(reach + PSD_TO_N_ACTIV, EDGE_TO_ACTIV))
    contact_bottom = nwell_tie_top - ACTIV_OVER_CONT - CONT
    if contact_bottom < height - rail - GRID / 2:
        raise CellError(f"ug_tap: a {rail:.2f} um rail cannot cover the NWell tie's contact")

    boxes = [
        (METAL1, (0, 0, width, rail)),
        (METAL1, (0, height - rail, width, height)),
        (ACTIV, (left, tie_bottom, left + tie, tie_bottom + tie_height)),
        (CONTACT, (left + ACTIV_OVER_CONT, tie_bottom + ACTIV_OVER_CONT,
                   left + ACTIV_OVER_CONT + CONT, tie_bottom + ACTIV_OVER_CONT + CONT)),
        (PSD, (left - PSD_OVER_TIE, psd_bottom, width - left + PSD_OVER_TIE, psd_top)),
        (ACTIV, (left, nwell_tie_top - tie_height, left + tie, nwell_tie_top)),
        (CONTACT, (left + ACTIV_OVER_CONT, contact_bottom, left + ACTIV_OVER_CONT + CONT,
                   contact_bottom + CONT)),
        (NWELL, (-NWELL_OVER_ROW, canvas.well_edge, width + NWELL_OVER_ROW, height + NWELL_OVER_ROW)),
    ]
    return width, boxes
    return width, boxes


def generate_tap(canvas, length, gds_path, sites=2):
    """Draw ug_tap with klayout.db and return its size."""
    import klayout.db as db
    from ugvale.cells.generate import device_band

    width, boxes = tap_geometry(canvas, device_band(canvas, length), sites)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ug_tap")
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    # rail pins
    for name, box in (("VSS", (0, 0, width, canvas.rail_width)),
                      ("VDD", (0, canvas.row_height - canvas.rail_width, width, canvas.row_height))):
        shape = db.DBox(*box)
        top.shapes(layout.layer(*METAL1_PIN)).insert(shape)
        top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(name, db.DTrans(shape.center() - db.DPoint())))
    top.shapes(layout.layer(*PR_BOUNDARY)).insert(db.DBox(0, 0, width, canvas.row_height))
    write_atomic(gds_path, lambda partial: layout.write(str(partial)))
    return width, canvas.row_height
