from dataclasses import dataclass
from pathlib import Path

from ugvale.cells.table import CELLS, FILLS, TAP
from ugvale.params import ROOT, ParamsError, load_canvas, number, read_table

FLIPS = ("N", "FS", "FN", "S")
LAYERS = ("Metal2", "Metal3")
GRID = 0.005
SLOT_DEFAULT = "default"


@dataclass(frozen=True)
class Ties:
    tap_cell: str
    tap_sites: int
    end_cell: str


@dataclass(frozen=True)
class Wiring:
    metal2_width: float
    metal3_width: float
    metal_space: float
    track_step: float
    via: float
    via_end: float
    drop_length: float


@dataclass(frozen=True)
class Row:
    flip: str
    cells: tuple
    slot_sites: int     # sites after the fixed cells for the bit's own gates, 0 for none


@dataclass(frozen=True)
class Track:
    net: str
    layer: str
    offset: float       # centre above the slice's bottom edge, um
    width: float
    drops: tuple        # (cell, pin)


@dataclass(frozen=True)
class Macro:
    name: str
    bits: int
    pitch: float        # um
    pitch_sites: int
    ties_every: int     # N, the bits between ties
    rows: tuple
    tracks: tuple
    slot: dict          # bit number or "default": cells of the slot

    def slot_cells(self, bit):
        return self.slot.get(str(bit), self.slot.get(SLOT_DEFAULT, ()))


@dataclass(frozen=True)
class SliceTemplate:
    canvas: object
    ties: Ties
    wiring: Wiring
    macros: dict        # name: Macro


def whole(table, key, where, least=1):
    if key not in table:
        raise ParamsError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParamsError(f"{where}: '{key}' must be a whole number, not {value!r}")
    if value < least:
        raise ParamsError(f"{where}: '{key}' must be at least {least}, not {value}")
    return value


def text(table, key, where, choices=None):
    if key not in table:
        raise ParamsError(f"{where}: '{key}' is missing")
    value = table[key]
    if not isinstance(value, str) or not value:
        raise ParamsError(f"{where}: '{key}' must be a name, not {value!r}")
    if choices is not None and value not in choices:
        raise ParamsError(f"{where}: '{key}' must be one of {', '.join(choices)}, not {value!r}")
    return value


def cell_names(table, key, where, allow_empty=False):
    if key not in table:
        raise ParamsError(f"{where}: '{key}' is missing")
    values = table[key]
    if not isinstance(values, list) or (not values and not allow_empty):
        raise ParamsError(f"{where}: '{key}' must be a list of cell names")
    for value in values:
        if value not in CELLS and value not in FILLS:
            raise ParamsError(f"{where}: '{key}' names an unknown cell {value!r}")
    return tuple(values)


def sites_of(length, site, where, key):
    count = length / site
    if abs(count - round(count)) > 1e-6:
        raise ParamsError(f"{where}: '{key}' of {length:g} um is not a whole number of {site:g} um sites")
    return round(count)


def on_grid(value, where, key):
    if abs(value / GRID - round(value / GRID)) > 1e-6:
        raise ParamsError(f"{where}: '{key}' of {value:g} um is off the {GRID} um grid")
    return value


def load_ties(table, where):
    entry = table.get("ties")
    if not isinstance(entry, dict):
        raise ParamsError(f"{where}: [ties] table is missing")
    place = f"{where}: [ties]"
    tap_cell = text(entry, "tap_cell", place, (TAP.name,))
    return Ties(tap_cell, whole(entry, "tap_sites", place), text(entry, "end_cell", place))


def load_wiring(table, where):
    entry = table.get("wiring")
    if not isinstance(entry, dict):
        raise ParamsError(f"{where}: [wiring] table is missing")
    place = f"{where}: [wiring]"
    wiring = Wiring(*(number(entry, key, place) for key in (
        "metal2_width_um", "metal3_width_um", "metal_space_um", "track_step_um", "via_um", "via_end_um",
        "drop_length_um")))
    for layer, width in (("Metal2", wiring.metal2_width), ("Metal3", wiring.metal3_width)):
        if width < wiring.via + 2 * 0.005 - 1e-9:
            raise ParamsError(f"{place}: {layer} width {width:g} um cannot enclose a {wiring.via:g} um via")
    if wiring.track_step < wiring.metal3_width + wiring.metal_space - 1e-9:
        raise ParamsError(f"{place}: 'track_step_um' {wiring.track_step:g} um is below width plus space")
    return wiring


def load_row(entry, place):
    if not isinstance(entry, dict):
        raise ParamsError(f"{place} must be a table")
    slot_sites = whole(entry, "slot_sites", place, least=0) if "slot_sites" in entry else 0
    return Row(text(entry, "flip", place, FLIPS), cell_names(entry, "cells", place), slot_sites)


def load_track(entry, place, wiring, height, rows):
    if not isinstance(entry, dict):
        raise ParamsError(f"{place} must be a table")
    layer = text(entry, "layer", place, LAYERS)
    offset = on_grid(number(entry, "offset_um", place), place, "offset_um")
    width = on_grid(number(entry, "width_um", place), place, "width_um")
    least = wiring.metal2_width if layer == "Metal2" else wiring.metal3_width
    if width < least - 1e-9:
        raise ParamsError(f"{place}: 'width_um' {width:g} um is below the {layer} minimum of {least:g} um")
    if offset - width / 2 < 0 or offset + width / 2 > height + 1e-9:
        raise ParamsError(f"{place}: 'offset_um' {offset:g} um puts the track outside the slice")
    drops = entry.get("drops")
    if not isinstance(drops, list) or not drops:
        raise ParamsError(f"{place}: 'drops' must list the pins as CELL.PIN")
    pairs = []
    for drop in drops:
        cell, _, pin = drop.partition(".") if isinstance(drop, str) else ("", "", "")
        if not any(cell in row.cells for row in rows):
            raise ParamsError(f"{place}: drop {drop!r} is not on a cell of the slice")
        if pin not in CELLS[cell].ports:
            raise ParamsError(f"{place}: drop {drop!r} names no pin of {cell}")
        pairs.append((cell, pin))
    return Track(text(entry, "net", place), layer, offset, width, tuple(pairs))


def check_spacing(tracks, wiring, where):
    for layer in LAYERS:
        same = sorted((track for track in tracks if track.layer == layer), key=lambda track: track.offset)
        for low, high in zip(same, same[1:]):
            gap = high.offset - high.width / 2 - (low.offset + low.width / 2)
            if gap < wiring.metal_space - 1e-9:
                raise ParamsError(f"{where}: {layer} tracks {low.net} and {high.net} are {gap:.3f} um apart, "
                                  f"below {wiring.metal_space:g} um")


def load_macro(name, entry, where, canvas, wiring):
    place = f"{where}: macro.{name}"
    if not isinstance(entry, dict):
        raise ParamsError(f"{place} must be a table")
    pitch = number(entry, "pitch_um", place)
    pitch_sites = sites_of(pitch, canvas.site, place, "pitch_um")
    row_count = whole(entry, "rows", place)
    row_entries = entry.get("row")
    if not isinstance(row_entries, list) or len(row_entries) != row_count:
        raise ParamsError(f"{place}: 'rows' is {row_count} but {len(row_entries or [])} [[row]] tables are given")
    rows = tuple(load_row(row, f"{place}.row[{index}]") for index, row in enumerate(row_entries))
    track_entries = entry.get("track")
    if not isinstance(track_entries, list) or not track_entries:
        raise ParamsError(f"{place}: [[track]] tables are missing")
    height = row_count * canvas.row_height
    tracks = tuple(load_track(track, f"{place}.track[{index}]", wiring, height, rows)
                   for index, track in enumerate(track_entries))
    check_spacing(tracks, wiring, place)

    bits = whole(entry, "bits", place)
    slot = {}
    slotted = any(row.slot_sites for row in rows)
    slot_entry = entry.get("slot", {})
    if not isinstance(slot_entry, dict):
        raise ParamsError(f"{place}.slot must be a table")
    if slotted and SLOT_DEFAULT not in slot_entry:
        raise ParamsError(f"{place}.slot: '{SLOT_DEFAULT}' is missing")
    if slot_entry and not slotted:
        raise ParamsError(f"{place}.slot is given but no row has 'slot_sites'")
    for key in slot_entry:
        if key != SLOT_DEFAULT and not (key.isdigit() and int(key) < bits):
            raise ParamsError(f"{place}.slot: '{key}' is not a bit of {name}")
        slot[key] = cell_names(slot_entry, key, f"{place}.slot")

    ties_every = whole(entry, "ties_every", place)
    return Macro(name, bits, pitch, pitch_sites, ties_every, rows, tracks, slot)


def load_slices(path=ROOT / "params" / "slice.toml"):
    path = Path(path)
    table = read_table(path)
    where = str(path)
    canvas_name = text(table, "canvas", where)
    canvas = load_canvas(path.parent / canvas_name)
    ties = load_ties(table, where)
    wiring = load_wiring(table, where)
    macros = table.get("macro")
    if not isinstance(macros, dict) or not macros:
        raise ParamsError(f"{where}: no [macro.NAME] tables")
    loaded = {name: load_macro(name, entry, where, canvas, wiring) for name, entry in macros.items()}
    return SliceTemplate(canvas, ties, wiring, loaded)
