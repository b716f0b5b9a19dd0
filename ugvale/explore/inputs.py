from dataclasses import dataclass

from ugvale.explore.choose import on_grid
from ugvale.explore.gates import Pair
from ugvale.params import CIRCUITS, ParamsError, number, numbers, read_table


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
    path_floor_v = None
    if "path_floor_v" in table:
        path_floor_v = number(table, "path_floor_v", where)
        if not on_grid(path_floor_v, top_v, step_v):
            raise ParamsError(f"{where}: 'path_floor_v' {path_floor_v} V is not a point of the grid")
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
        sweep=sweep,
    )
