import math

from ugvale.params import write_atomic
from ugvale.cells.generate import PR_BOUNDARY, device_band
from ugvale.cells.table import GRID, TAP, CellError

# KIT RULES (um)
CONT = 0.16                 # Cnt.a
ACTIV_OVER_CONT = 0.07      # Cnt.c
METAL1_END = 0.05           # M1.c1
PSD_OVER_TIE = 0.03         # the kit cells' substrate ties
PSD_AREA = 0.25             # pSD.k
PSD_SPACE = 0.31            # pSD.b, to the pSD of a tap in the flipped row
PSD_TO_NFET_GATE = 0.30     # pSD.j
PSD_TO_N_ACTIV = 0.03       # pSD.d1, to the N+ tie in NWell
NWELL_OVER_TIE = 0.24       # NW.e
ACTIV_AREA = 0.122          # Act.d
EDGE_TO_ACTIV = 0.105       # half of Act.b, as flexcell keeps every active from the cell edge

ACTIV = (1, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
NWELL = (31, 0)
NWELL_OVER_ROW = 0.31       # NW.c, as flexcell draws the NWell past the cell edge


def _up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def tap_geometry(canvas, band, sites=2):
    """Boxes of ug_tap, as (layer, (left, bottom, right, top)) in um, for a canvas whose cells
    start their NMOS at band[0] and carry their PMOS pSD to band[2] and band[3] past each side.

    The substrate tie sits under the VSS rail with its pSD kept pSD.j from the cell's sides and
    from the NMOS gates of the flipped row that shares the rail. The NWell tie sits at the foot of
    the NWell, fed from the VDD rail by a Metal1 strap, because the tap carries the PMOS pSD band
    of its neighbours through its upper half.
    """
    nmos_bottom, _, band_top, band_side = band
    width = round(sites * canvas.site, 4)
    height, rail = canvas.row_height, canvas.rail_width
    tie = CONT + 2 * ACTIV_OVER_CONT
    tie_height = max(tie, _up(ACTIV_AREA / tie))
    left = _up((width - tie) / 2)
    if left - PSD_OVER_TIE < PSD_TO_NFET_GATE - GRID / 2:
        raise CellError(f"ug_tap: {sites} sites leave its pSD {left - PSD_OVER_TIE:.3f} um from the side, "
                        f"pSD.j needs {PSD_TO_NFET_GATE:.2f} um")

    # substrate tie
    psd_bottom = _up(max(EDGE_TO_ACTIV - PSD_OVER_TIE, PSD_SPACE / 2, PSD_TO_NFET_GATE - nmos_bottom))
    tie_bottom = psd_bottom + PSD_OVER_TIE
    if tie_bottom + ACTIV_OVER_CONT + CONT > rail + GRID / 2:
        raise CellError(f"ug_tap: a {rail:.2f} um rail cannot cover the substrate tie's contact "
                        f"with its pSD {psd_bottom:.3f} um above the row edge")
    psd_width = width - 2 * (left - PSD_OVER_TIE)
    psd_top = max(tie_bottom + tie_height + PSD_OVER_TIE, psd_bottom + _up(PSD_AREA / psd_width))

    # NWell tie and the PMOS pSD band over it
    nwell_tie_bottom = _up(canvas.well_edge + NWELL_OVER_TIE)
    nwell_tie_top = nwell_tie_bottom + tie_height
    band_bottom = nwell_tie_top + PSD_TO_N_ACTIV
    if band_bottom > height - rail - GRID / 2:
        raise CellError(f"ug_tap: the NWell tie reaches {nwell_tie_top:.3f} um, under the VDD rail")
    if psd_top > canvas.well_edge - GRID / 2:
        raise CellError(f"ug_tap: its substrate tie's pSD reaches {psd_top:.3f} um, past the well edge")
    contact_bottom = nwell_tie_bottom + ACTIV_OVER_CONT

    return width, [
        *frame_boxes(canvas, width),
        (ACTIV, (left, tie_bottom, left + tie, tie_bottom + tie_height)),
        (CONTACT, (left + ACTIV_OVER_CONT, tie_bottom + ACTIV_OVER_CONT,
                   left + ACTIV_OVER_CONT + CONT, tie_bottom + ACTIV_OVER_CONT + CONT)),
        (PSD, (left - PSD_OVER_TIE, psd_bottom, width - left + PSD_OVER_TIE, psd_top)),
        (ACTIV, (left, nwell_tie_bottom, left + tie, nwell_tie_top)),
        (CONTACT, (left + ACTIV_OVER_CONT, contact_bottom, left + ACTIV_OVER_CONT + CONT, contact_bottom + CONT)),
        (METAL1, (left, contact_bottom - METAL1_END, left + tie, height - rail)),
        (PSD, (-band_side, band_bottom, width + band_side, band_top)),
    ]


def frame_boxes(canvas, width):
    """Rails and NWell of a cell drawn with klayout.db, where the tapless frame puts them."""
    height, rail = canvas.row_height, canvas.rail_width
    return [
        (METAL1, (0, 0, width, rail)),
        (METAL1, (0, height - rail, width, height)),
        (NWELL, (-NWELL_OVER_ROW, canvas.well_edge, width + NWELL_OVER_ROW, height + NWELL_OVER_ROW)),
    ]


def generate_tap(canvas, length, gds_path, sites=2):
    """Draw ug_tap with klayout.db and return its size."""
    width, boxes = tap_geometry(canvas, device_band(canvas, length), sites)
    layout, top = frame_layout(TAP.name, canvas, width, boxes)
    write_atomic(gds_path, lambda partial: layout.write(str(partial)))
    return width, canvas.row_height


def frame_layout(name, canvas, width, boxes):
    """A klayout.db cell of the boxes, with labelled rail pins and the cell boundary."""
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, box in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))

    # rail pins
    for net, box in (("VSS", (0, 0, width, canvas.rail_width)),
                     ("VDD", (0, canvas.row_height - canvas.rail_width, width, canvas.row_height))):
        shape = db.DBox(*box)
        top.shapes(layout.layer(*METAL1_PIN)).insert(shape)
        top.shapes(layout.layer(*METAL1_TEXT)).insert(db.DText(net, db.DTrans(shape.center() - db.DPoint())))
    top.shapes(layout.layer(*PR_BOUNDARY)).insert(db.DBox(0, 0, width, canvas.row_height))
    return layout, top


def build_tap(canvas, length, gds_path, schematic_path, lef_path, work):
    """ug_tap's GDS, schematic and LEF, as the other cells get theirs."""
    from ugvale.cells.lef import write_lef
    from ugvale.cells.schematic import tap_schematic

    size = generate_tap(canvas, length, gds_path)
    write_atomic(schematic_path, tap_schematic())
    write_lef(TAP, canvas, size, gds_path, lef_path, work, "CORE WELLTAP")
    return size
