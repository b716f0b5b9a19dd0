import math

from ugvale.params import CIRCUITS, ParamsError, load_sizing, read_table

HEADER = "# Written by ugvale explore from params/explore.toml and params/canvas.toml"
CHOSEN = ("vdd", "l_um")
PAIR_KEYS = ("wn_um", "wp_um", "fingers", "search")
FIGURE_TOLERANCE = 0.01


def _value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, float):
        return f"{value:.6g}" if math.isfinite(value) else "inf"
    return str(value)


def render(choice):
    lines = [HEADER, f"vdd = {_value(choice['vdd'])}", f"l_um = {_value(choice['l_um'])}", "",
             "# TEST CIRCUIT WIDTHS"]
    for circuit in CIRCUITS:
        lines.append(f"[{circuit}]")
        lines += [f"{key} = {_value(value)}" for key, value in choice["widths"][circuit].items()]
        lines.append("")
    lines.append("# CORNERS")
    for name, (process, vdd, temp) in choice["corners"].items():
        lines += [f"[corner.{name}]", f'process = "{process}"', f"vdd = {_value(vdd)}",
                  f"temp = {temp:g}", ""]
    lines.append("# FIGURES THAT CHOSE THEM")
    supply = choice["supply"]
    lines += ["[supply]", f"rule = {_value(supply['rule'])}",
              f"functional_floor_v = {_value(supply['functional_floor_v'])}", "",
              "[supply.path_ns]"]
    lines += [f"{key} = {_value(value)}" for key, value in supply["path_ns"].items()]
    lines += ["", "[length_scores]"]
    lines += [f'"{key}" = {_value(value)}' for key, value in choice["length_scores"].items()]
    return "\n".join(lines) + "\n"


def read_committed(path):
    """The committed file as a table, with the figures that the check compares against."""
    load_sizing(path)
    table = read_table(path)
    floor = table.get("supply", {}).get("functional_floor_v")
    if isinstance(floor, bool) or not isinstance(floor, (int, float)) or floor <= 0:
        raise ParamsError(f"{path}: [supply] functional_floor_v is missing or not a voltage")
    if not isinstance(table.get("length_scores"), dict):
        raise ParamsError(f"{path}: [length_scores] is missing")
    return table


def _close(left, right):
    if left == right:
        return True
    if not all(isinstance(value, (int, float)) for value in (left, right)):
        return False
    return abs(left - right) <= FIGURE_TOLERANCE * max(abs(left), abs(right))


def differences(committed, rebuilt):
    """What a fresh exploration would write differently: choices exactly, figures within 1%."""
    found = []
    for key in CHOSEN:
        if committed.get(key) != rebuilt[key]:
            found.append(f"{key}: committed {committed.get(key)}, now {rebuilt[key]}")
    for circuit in CIRCUITS:
        old, new = committed.get(circuit, {}), rebuilt["widths"][circuit]
        for key in PAIR_KEYS:
            if old.get(key) != new[key]:
                found.append(f"[{circuit}] {key}: committed {old.get(key)}, now {new[key]}")
        if not _close(old.get("rise_over_fall"), new["rise_over_fall"]):
            found.append(f"[{circuit}] rise_over_fall: committed {old.get('rise_over_fall')}, "
                         f"now {new['rise_over_fall']}")
    for name, (process, vdd, temp) in rebuilt["corners"].items():
        old = committed.get("corner", {}).get(name, {})
        if (old.get("process"), old.get("vdd"), old.get("temp")) != (process, vdd, temp):
            found.append(f"corner.{name}: committed {old}, now {process} {vdd} V {temp:g} C")
    if committed.get("supply", {}).get("rule") != rebuilt["supply"]["rule"]:
        found.append(f"supply rule: committed {committed.get('supply', {}).get('rule')}, "
                     f"now {rebuilt['supply']['rule']}")
    old_paths = committed.get("supply", {}).get("path_ns", {})
    for key, value in rebuilt["supply"]["path_ns"].items():
        if not _close(old_paths.get(key), value):
            found.append(f"path_ns.{key}: committed {old_paths.get(key)}, now {value}")
    return found
