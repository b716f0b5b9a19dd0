from ugvale.params import write_atomic
from ugvale.cells.generate import _body_labels, device_band
from ugvale.cells.table import FILL_SITES, FILLS, CellError
from ugvale.cells.tap import PSD, frame_boxes, frame_layout


def fill_geometry(canvas, band, sites):
    """Boxes of the fill cell of this many sites, as (layer, (left, bottom, right, top)) in um.

    The PMOS pSD band starts at the well edge and takes its top and its reach past each side from
    band[2] and band[3], as the tapless frame draws it in every row cell.
    """
    if sites not in FILL_SITES.values():
        widths = ", ".join(str(count) for count in sorted(FILL_SITES.values()))
        raise CellError(f"no fill cell is {sites} sites wide; the library has {widths}")
    _, _, band_top, band_side = band
    width = round(sites * canvas.site, 4)
    return width, [*frame_boxes(canvas, width),
                   (PSD, (-band_side, canvas.well_edge, width + band_side, band_top))]


def generate_fill(name, canvas, length, gds_path):
    """Draw one fill cell with klayout.db and return its size."""
    if name not in FILLS:
        raise CellError(f"unknown fill cell '{name}'; the library has {', '.join(FILLS)}")
    width, boxes = fill_geometry(canvas, device_band(canvas, length), FILL_SITES[name])
    layout, top = frame_layout(name, canvas, width, boxes)
    _body_labels(layout, top, width, canvas)
    write_atomic(gds_path, lambda partial: layout.write(str(partial)))
    return width, canvas.row_height


def fill_schematic(name):
    """A fill cell has no devices, only its two rails."""
    cell = FILLS[name]
    return "\n".join([f"* {name}, written by ugvale.cells.fill", f".subckt {name} {' '.join(cell.ports)}",
                      ".ends", ""])


def build_fill(name, canvas, length, gds_path, schematic_path, lef_path, work):
    """GDS, schematic and LEF of one fill cell, as the other cells get theirs."""
    from ugvale.cells.lef import write_lef

    size = generate_fill(name, canvas, length, gds_path)
    write_atomic(schematic_path, fill_schematic(name))
    write_lef(FILLS[name], canvas, size, gds_path, lef_path, work, "CORE SPACER")
    return size


# RAIL CAPACITANCE
RAIL_CAP_TOLERANCE = 0.05   # bench against netlist, far inside the factor of 2 of a rail extracted twice or lost


def rail_capacitance(netlist, name):
    """Sum of the capacitors between VDD and VSS in the fill's extracted subcircuit, in fF.

    Any other element, or a line that does not read as a capacitor, stops the sum, because an
    extracted fill holds capacitors alone.
    """
    body = None
    for number, line in enumerate(netlist.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == name:
            if sorted(words[2:]) != ["VDD", "VSS"]:
                raise CellError(f"{name}: subcircuit ports are {' '.join(words[2:])}, not VDD and VSS")
            body = []
        elif body is not None and keyword.startswith(".ends"):
            break
        elif body is not None:
            body.append((number, words))
    else:
        raise CellError(f"{name}: no complete subcircuit in the netlist")

    total = 0.0
    for number, words in body:
        if not words[0].upper().startswith("C") or len(words) != 4:
            raise CellError(f"{name}: line {number} is not a capacitor: {' '.join(words)}")
        try:
            farads = float(words[3])
        except ValueError:
            raise CellError(f"{name}: line {number} has no value in farads: {' '.join(words)}") from None
        if sorted(words[1:3]) == ["VDD", "VSS"]:
            total += farads
    if total <= 0:
        raise CellError(f"{name}: no capacitance between VDD and VSS")
    return total * 1e15


def check_rail_capacitance(name, bench_ff, netlist_ff):
    """Stop when the two figures differ by more than the tolerance of the smaller."""
    smaller = min(bench_ff, netlist_ff)
    if not (bench_ff > 0 and netlist_ff > 0 and abs(bench_ff - netlist_ff) <= RAIL_CAP_TOLERANCE * smaller):
        raise CellError(f"{name}: the bench gives {bench_ff:.4g} fF between the rails and the extracted "
                        f"netlist {netlist_ff:.4g} fF, more than {RAIL_CAP_TOLERANCE:.0%} apart")
