import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KITS = ("ihp-sg13g2",)
CIRCUITS = ("inv", "nand2", "nor2")
PROCESSES = ("tt", "ss", "ff")


class ParamsError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Canvas:
    kit: str
    site: float
    row_height: float
    rail_width: float
    well_edge: float
    min_width: float
    tap_distance: float     # most from any diffusion to a tie of its well
    room: dict          # cell name: {"nmos": um, "pmos": um}


@dataclass(frozen=True)
class Sizing:
    provisional: bool
    vdd: float
    l: float
    widths: dict        # test circuit: {"nmos": um, "pmos": um}, each the total of its fingers
    fingers: dict       # test circuit: 1 or 2, the same for both devices of the pair
    corners: dict       # corner name: Corner


def read_table(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ParamsError(f"{path}: no such parameter file") from None
    except tomllib.TOMLDecodeError as error:
        raise ParamsError(f"{path}: not valid TOML ({error})") from None


def number(table, key, where, positive=True):
    if key not in table:
        raise ParamsError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamsError(f"{where}: '{key}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise ParamsError(f"{where}: '{key}' must be positive, not {value}")
    return float(value)


def numbers(table, key, where, positive=True):
    values = table.get(key)
    if not isinstance(values, list) or not values:
        raise ParamsError(f"{where}: '{key}' must be a list of numbers")
    return tuple(number({key: value}, key, where, positive) for value in values)


def check_kit(kit, where="kit"):
    if kit not in KITS:
        raise ParamsError(f"{where}: unknown kit '{kit}'; ugvale supports {', '.join(KITS)}")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not pdk_root or not (Path(pdk_root) / kit).is_dir():
        raise ParamsError(f"{where}: kit '{kit}' not found under PDK_ROOT ({pdk_root or 'unset'})")
    return Path(pdk_root) / kit


def load_corners(table, where):
    """Corners of a [corner.NAME] table, each with process, vdd and temp."""
    corners = {}
    for name, entry in table.get("corner", {}).items():
        place = f"{where}: corner.{name}"
        if not isinstance(entry, dict):
            raise ParamsError(f"{place} must be a table")
        process = entry.get("process")
        if process not in PROCESSES:
            raise ParamsError(f"{place}: process must be one of {', '.join(PROCESSES)}, not {process!r}")
        corners[name] = Corner(name, process, number(entry, "vdd", place),
                               number(entry, "temp", place, positive=False))
    return corners


def load_canvas(path=ROOT / "params" / "canvas.toml"):
    table = read_table(path)
    where = str(path)
    kit = table.get("kit")
    if not isinstance(kit, str):
        raise ParamsError(f"{where}: 'kit' must name the process kit")
    check_kit(kit, f"{where}: kit")
    room = {}
    for cell, devices in table.get("room", {}).items():
        if not isinstance(devices, dict):
            raise ParamsError(f"{where}: room.{cell} must be a table")
        room[cell] = {kind: number(devices, f"{kind}_um", f"{where}: room.{cell}")
                      for kind in ("nmos", "pmos")}
    return Canvas(
        kit=kit,
        site=number(table, "site_um", where),
        row_height=number(table, "row_height_um", where),
        rail_width=number(table, "rail_width_um", where),
        well_edge=number(table, "well_edge_um", where),
        min_width=number(table, "min_width_um", where),
        tap_distance=number(table, "tap_distance_um", where),
        room=room,
    )


def load_sizing(path=ROOT / "params" / "sizing.toml"):
    table = read_table(path)
    where = str(path)
    widths = {}
    fingers = {}
    for circuit in CIRCUITS:
        pair = table.get(circuit)
        if not isinstance(pair, dict):
            raise ParamsError(f"{where}: [{circuit}] widths are missing")
        widths[circuit] = {
            "nmos": number(pair, "wn_um", f"{where}: [{circuit}]"),
            "pmos": number(pair, "wp_um", f"{where}: [{circuit}]"),
        }
        count = pair.get("fingers")
        if count not in (1, 2) or isinstance(count, bool):
            raise ParamsError(f"{where}: [{circuit}] 'fingers' must be 1 or 2, not {count!r}")
        fingers[circuit] = count
    corners = load_corners(table, where)
    if set(corners) != {"tt", "ss", "ff"}:
        raise ParamsError(f"{where}: corners tt, ss and ff are needed, found {sorted(corners)}")
    provisional = table.get("provisional", False)
    if not isinstance(provisional, bool):
        raise ParamsError(f"{where}: 'provisional' must be true or false")
    return Sizing(
        provisional=provisional,
        vdd=number(table, "vdd", where),
        l=number(table, "l_um", where),
        widths=widths,
        fingers=fingers,
        corners=corners,
    )


def write_atomic(path, content):
    """Write text, or call a writer with a scratch path, and put the file in place only when whole."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f"{path.stem}.partial{path.suffix}")
    try:
        if callable(content):
            content(partial)
        else:
            partial.write_text(content)
        os.replace(partial, path)
    finally:
        partial.unlink(missing_ok=True)
