from dataclasses import dataclass

from ugvale.cells.table import GRID
from ugvale.explore.choose import on_grid
from ugvale.explore.gates import Pair
from ugvale.params import CIRCUITS, ParamsError, number, numbers, read_table


@dataclass(frozen=True)
class Measured:
    row_height: float
    rail_width: float
    widths: dict        # test circuit: {"nmos": um, "pmos": um}, as in params/sizing.toml


@dataclass(frozen=True)
class Inputs:
    top_v: float
    step_v: float
    lowest_v: float
    budget_s: float
    margin_v: float
    slow_factor: float
    fast_factor: float
    temperatures: tuple
    lengths: tuple
    width_step: float
    nmos_factor: float
    balance: float
    iterations: int
    path_floor_v: object        # None, or a grid point
    path_floor_on: object       # None, or the Measured cells of the path floor
    sweep: dict                 # test circuit: Pair

    def grid(self):
        """Grid points from the top down to the lowest point, by count."""
        count = round((self.top_v - self.lowest_v) / self.step_v) + 1
        return [round(self.top_v - index * self.step_v, 6) for index in range(count)]


def load_inputs(path):
    table = read_table(path)
    where = str(path)
    step_v = number(table, "grid_step_v", where)
    top_v = number(table, "top_v", where)
    iterations = table.get("iterations")
    if isinstance(iterations, bool) or not isinstance(iterations, int) or iterations < 1:
        raise ParamsError(f"{where}: 'iterations' must be a whole number above 0, not {iterations!r}")
    path_floor_v, path_floor_on = _path_floor(table, where, top_v, step_v)
    lengths = numbers(table, "lengths_um", where, positive=False)
    if min(lengths) <= 0 or list(lengths) != sorted(lengths):
        raise ParamsError(f"{where}: 'lengths_um' must rise from a positive first length")
    sweep = {}
    for circuit in CIRCUITS:
        entry = table.get("sweep", {}).get(circuit)
        if not isinstance(entry, dict):
            raise ParamsError(f"{where}: [sweep.{circuit}] is missing")
        sweep[circuit] = Pair(number(entry, "wn_um", f"{where}: [sweep.{circuit}]"),
                              number(entry, "wp_um", f"{where}: [sweep.{circuit}]"))
    balance = number(table, "balance", where)
    if balance >= 1:
        raise ParamsError(f"{where}: 'balance' must be a fraction below 1, not {balance}")
    return Inputs(
        top_v=top_v, step_v=step_v,
        lowest_v=number(table, "lowest_v", where),
        budget_s=number(table, "path_budget_ns", where) * 1e-9,
        margin_v=number(table, "floor_margin_v", where, positive=False),
        slow_factor=number(table, "slow_factor", where),
        fast_factor=number(table, "fast_factor", where),
        temperatures=numbers(table, "temperatures", where, positive=False),
        lengths=lengths,
        width_step=number(table, "width_step_um", where),
        nmos_factor=number(table, "nmos_factor", where),
        balance=balance,
        iterations=iterations,
        path_floor_v=path_floor_v,
        path_floor_on=path_floor_on,
        sweep=sweep,
    )


# PATH FLOOR
def _path_floor(table, where, top_v, step_v):
    """The floor of [path_floor] with the row, rails and widths it was measured on, or None, None."""
    if "path_floor_v" in table:
        raise ParamsError(f"{where}: 'path_floor_v' must be 'vdd_v' in [path_floor], "
                          "beside the row, rails and widths it was measured on")
    if "path_floor" not in table:
        return None, None
    entry = table["path_floor"]
    place = f"{where}: [path_floor]"
    if not isinstance(entry, dict):
        raise ParamsError(f"{place} must be a table")
    vdd = number(entry, "vdd_v", place)
    if not on_grid(vdd, top_v, step_v):
        raise ParamsError(f"{place}: 'vdd_v' {vdd} V is not a point of the grid")
    row_height = number(entry, "row_height_um", place)
    rail_width = number(entry, "rail_width_um", place)
    widths = {}
    for circuit in CIRCUITS:
        pair = entry.get(circuit)
        if not isinstance(pair, dict):
            raise ParamsError(f"{place}: the {circuit} widths that the floor was measured on are missing")
        widths[circuit] = {"nmos": number(pair, "wn_um", f"{place} {circuit}"),
                           "pmos": number(pair, "wp_um", f"{place} {circuit}")}
    return vdd, Measured(row_height, rail_width, widths)


def floor_differences(measured, canvas, sizing, canvas_name, sizing_name):
    """Where the cells of the path floor differ from today's canvas and sizing by more than half a grid step."""
    found = []
    if abs(measured.row_height - canvas.row_height) > GRID / 2:
        found.append(f"a {measured.row_height:g} um row ({canvas_name} has {canvas.row_height:g} um)")
    if abs(measured.rail_width - canvas.rail_width) > GRID / 2:
        found.append(f"{measured.rail_width:g} um rails ({canvas_name} has {canvas.rail_width:g} um)")
    for circuit in CIRCUITS:
        for kind in ("nmos", "pmos"):
            then, now = measured.widths[circuit][kind], sizing.widths[circuit][kind]
            if abs(then - now) > GRID / 2:
                found.append(f"{circuit} {kind.upper()} {then:g} um ({sizing_name} has {now:g} um)")
    return found
