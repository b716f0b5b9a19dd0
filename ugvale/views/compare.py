from ugvale.views.verilog import ViewError, _delay, _rows, _single, _templates, _text, read_liberty, table_value

COLUMNS = ("area (um2)", "input (fF)", "rise (ps)", "fall (ps)", "energy (fJ)", "leakage (pW)")


def _cell(library, name):
    for group in library.get_groups("cell"):
        if group.args and _text(group.args[0]) == name:
            return group
    raise ViewError(f"Liberty {_text(library.args[0])} has no cell {name}")


def _energy(group, name, slew, load, where):
    table = group.get_groups(name)
    if len(table) != 1:
        raise ViewError(f"{where}: expected one {name} table, found {len(table)}")
    index = [[number for row in _rows(_single(table[0], key, where), where) for number in row]
             for key in ("index_1", "index_2")]
    return table_value(*index, _rows(_single(table[0], "values", where), where), slew, load)


def figures(library, name, slew, load):
    """Area, largest input capacitance, slowest delays, mean internal energy and mean leakage of a cell."""
    cell = _cell(library, name)
    templates = _templates(library)
    pins = cell.get_groups("pin")
    capacitances = [float(pin["capacitance"]) for pin in pins if _text(pin["direction"]) == "input"]
    timings = [timing for pin in pins for timing in pin.get_groups("timing")]
    powers = [power for pin in pins for power in pin.get_groups("internal_power")]
    if not capacitances or not timings or not powers:
        raise ViewError(f"{name}: the Liberty lacks input capacitance, timing or internal power")
    rise = max(_delay(timing, "cell_rise", templates, slew, load, name) for timing in timings)
    fall = max(_delay(timing, "cell_fall", templates, slew, load, name) for timing in timings)
    energy = sum(_energy(power, "rise_power", slew, load, name) + _energy(power, "fall_power", slew, load, name)
                 for power in powers) / len(powers)
    return (float(cell["area"]), max(capacitances) * 1e3, rise * 1e3, fall * 1e3, energy * 1e3,
            float(cell["cell_leakage_power"]))


def comparison(ours_path, kit_path, pairs, slew, load):
    ours = read_liberty(ours_path)
    kit = read_liberty(kit_path)
    rows = []
    for name, counterpart in pairs.items():
        mine = figures(ours, name, slew, load)
        theirs = figures(kit, counterpart, slew, load)
        rows.append((name, mine))
        rows.append((counterpart, theirs))
        rows.append(("ratio", tuple(a / b for a, b in zip(mine, theirs))))
    return _text(ours.args[0]), _text(kit.args[0]), rows


def write_comparison(ours_path, kit_path, pairs, slew, load):
    ours, kit, rows = comparison(ours_path, kit_path, pairs, slew, load)
    widths = [14] + [max(12, len(column)) for column in COLUMNS]
    rule = " ".join("=" * width for width in widths)
    lines = [
        f".. Written by ugvale.views.compare from Liberty {ours} and {kit}, do not edit",
        "",
        f"Delays and energy are read from the tables at an input slew of {slew * 1e3:g} ps and a load of "
        f"{load * 1e3:g} fF. Energy is the internal energy of a rising and a falling output together, "
        "leakage is the mean over the input states, and the ratio row divides ugvale's figure by the kit's.",
        "",
        rule,
        " ".join(title.ljust(width) for title, width in zip(("cell", *COLUMNS), widths)),
        rule,
    ]
    for name, values in rows:
        cells = [name.ljust(widths[0])] + [f"{value:.3g}".ljust(width) for value, width in zip(values, widths[1:])]
        lines.append(" ".join(cells).rstrip())
    lines += [rule, ""]
    return "\n".join(lines)
