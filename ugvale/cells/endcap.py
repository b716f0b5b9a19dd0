from ugvale.params import write_atomic
from ugvale.cells.generate import device_band
from ugvale.cells.table import ENDCAP, CellError
from ugvale.cells.tap import NWELL, PSD, frame_layout, tap_geometry

MOST_SITES = 4
# LEF needs a kind after ENDCAP, and PRE is the left end of a core row, where the cell is drawn to sit
LEF_CLASS = "ENDCAP PRE"


def endcap_geometry(canvas, band, sites):
    """Boxes of ug_endcap at this many sites, as (layer, (left, bottom, right, top)) in um.

    The end cap holds ug_tap's two ties, and its outer side lies at x = 0, where its NWell and the
    PMOS pSD band end. Its inner side carries them past the edge as every row cell does, so the cell
    abuts a row cell there. At the end of a row the placer flips it about its vertical axis.
    """
    width, boxes = tap_geometry(canvas, band, sites)
    ended = []
    for layer, (left, bottom, right, top) in boxes:
        if layer in (NWELL, PSD) and left < 0:
            left = 0.0
        ended.append((layer, (left, bottom, right, top)))
    return width, ended


def endcap_sites(canvas, band, most=MOST_SITES):
    """Fewest sites that hold both ties with their pSD kept from the cell's sides."""
    reasons = []
    for sites in range(1, most + 1):
        try:
            endcap_geometry(canvas, band, sites)
        except CellError as error:
            reasons.append(str(error))
            continue
        return sites
    raise CellError(f"{ENDCAP.name}: no width up to {most} sites holds both ties ({'; '.join(reasons)})")


def generate_endcap(canvas, length, gds_path):
    """Draw ug_endcap with klayout.db and return its size."""
    band = device_band(canvas, length)
    width, boxes = endcap_geometry(canvas, band, endcap_sites(canvas, band))
    layout, _ = frame_layout(ENDCAP.name, canvas, width, boxes)
    write_atomic(gds_path, lambda partial: layout.write(str(partial)))
    return width, canvas.row_height


def endcap_schematic():
    """No devices, because LVS takes the ties as wires."""
    return "\n".join([f"* {ENDCAP.name}, written by ugvale.cells.endcap",
                      f".subckt {ENDCAP.name} {' '.join(ENDCAP.ports)}", ".ends", ""])


def build_endcap(canvas, length, gds_path, schematic_path, lef_path, work):
    """ug_endcap's GDS, schematic and LEF, as the other cells get theirs."""
    from ugvale.cells.lef import write_lef

    size = generate_endcap(canvas, length, gds_path)
    write_atomic(schematic_path, endcap_schematic())
    write_lef(ENDCAP, canvas, size, gds_path, lef_path, work, LEF_CLASS)
    return size
