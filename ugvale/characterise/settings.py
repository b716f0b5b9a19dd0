import re
from dataclasses import dataclass
from pathlib import Path

from ugvale.params import ROOT, ParamsError, load_corners, number, read_table

GRID_KEYS = ("slew_ns", "load_pf")


@dataclass(frozen=True)
class Nominal:
    slew: float         # ns
    load: float         # pF


def load_nominal(path=ROOT / "params" / "characterise.toml"):
    """Input slew and output load at which the Verilog models take their delays."""
    table = read_table(path)
    where = f"{path}: [nominal]"
    nominal = table.get("nominal")
    if not isinstance(nominal, dict):
        raise ParamsError(f"{where} table is missing")
    return Nominal(slew=number(nominal, "slew_ns", where), load=number(nominal, "load_pf", where))


def _index(table, key, where):
    values = table.get(key)
    if not isinstance(values, list) or len(values) < 2:
        raise ParamsError(f"{where}: '{key}' must be a list of at least two numbers")
    numbers = [number({key: value}, key, where) for value in values]
    if any(later <= earlier for earlier, later in zip(numbers, numbers[1:])):
        raise ParamsError(f"{where}: '{key}' must rise from point to point, not {values}")
    return numbers


def _grid(table, where):
    if not isinstance(table, dict):
        raise ParamsError(f"{where} table is missing")
    grid = {key: _index(table, key, where) for key in GRID_KEYS}
    grid["settle_ns"] = number(table, "settle_ns", where)
    grid["settle_ns_per_pf"] = number(table, "settle_ns_per_pf", where)
    # Only registers need it, and the glue library has none
    if "register_settle_ns" in table:
        grid["register_settle_ns"] = number(table, "register_settle_ns", where)
    return grid


def load_grids(names, path=ROOT / "params" / "characterise.toml", section=None):
    """Grid of each named corner, from [grid.NAME] or [SECTION.grid.NAME]."""
    table = read_table(path)
    if section:
        table = table.get(section, {})
    grids = table.get("grid", {})
    prefix = f"{section}.grid" if section else "grid"
    return {name: _grid(grids.get(name), f"{path}: [{prefix}.{name}]") for name in names}


def load_glue(path=ROOT / "params" / "characterise.toml"):
    """Kit cells and extra corners of the glue characterisation."""
    table = read_table(path).get("glue")
    where = f"{path}: [glue]"
    if not isinstance(table, dict):
        raise ParamsError(f"{where} table is missing")
    cells = table.get("cells")
    if not isinstance(cells, list) or not cells or not all(isinstance(name, str) for name in cells):
        raise ParamsError(f"{where}: 'cells' must list the kit cells")
    return cells, load_corners(table, where)


def lef_area(path, cell):
    """Width times height from the SIZE of a cell's MACRO in a LEF file."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no LEF for {cell}")
    text = path.read_text()
    macro = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    size = macro and re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", macro.group(1), re.MULTILINE)
    if not size:
        raise ParamsError(f"{path}: no SIZE for {cell}")
    return float(size.group(1)) * float(size.group(2))
