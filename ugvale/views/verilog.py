import math
import re
from bisect import bisect_left
from pathlib import Path

from ugvale.cells.table import CELLS, ENDCAP, FILLS, TAP, lookup

AXES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_AXES = ("constrained_pin_transition", "related_pin_transition")
WIDTH_AXES = ("constrained_pin_transition", "")


class ViewError(Exception):
    pass


def verilog_expression(function):
    """Turn a Liberty function into a Verilog expression."""
    if not re.fullmatch(r"[A-Za-z0-9_ !()*&+|^]+", function):
        raise ValueError(f"Liberty function '{function}' has a character ugvale cannot translate")
    expression = function.replace("!", "~").replace("*", "&").replace("+", "|")
    return re.sub(r"\s+", " ", expression).strip()


def _bracket(index, x, name):
    if not index or any(upper <= lower for lower, upper in zip(index, index[1:])):
        raise ViewError(f"{name} must rise strictly, not {list(index)}")
    if not index[0] <= x <= index[-1]:
        raise ViewError(f"{x:g} lies outside {name}, which runs from {index[0]:g} to {index[-1]:g}")
    if len(index) == 1:
        return 0, 0, 0.0
    upper = max(1, bisect_left(index, x))
    lower = upper - 1
    return lower, upper, (x - index[lower]) / (index[upper] - index[lower])


def table_value(index_1, index_2, values, x1, x2):
    """Bilinear interpolation in a Liberty table, refusing any point outside its index."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        lengths = ", ".join(str(len(row)) for row in values)
        raise ViewError(f"values in {len(values)} rows of {lengths or 'no'} entries do not match "
                        f"the index of {len(index_1)} x {len(index_2)}")
    low_1, high_1, weight_1 = _bracket(index_1, x1, "index_1")
    low_2, high_2, weight_2 = _bracket(index_2, x2, "index_2")
    return ((1 - weight_1) * (1 - weight_2) * values[low_1][low_2]
            + (1 - weight_1) * weight_2 * values[low_1][high_2]
            + weight_1 * (1 - weight_2) * values[high_1][low_2]
            + weight_1 * weight_2 * values[high_1][high_2])


# LIBERTY READING
def liberty_text(value):
    from liberty.types import EscapedString, WithUnit

    if isinstance(value, EscapedString):
        return value.value.strip()
    if isinstance(value, WithUnit):
        return f"{value.value:g}{value.unit}"
    return str(value).strip()


def _single(group, key, where):
    entries = group.get_attributes(key)
    if len(entries) != 1:
        raise ViewError(f"{where}: expected one '{key}', found {len(entries)}")
    return entries[0]


def _optional(group, key, where, default=""):
    return _single(group, key, where) if key in group else default


def _rows(entry, where):
    rows = []
    for item in entry if isinstance(entry, list) else [entry]:
        try:
            row = [float(number) for number in liberty_text(item).replace("\\\n", "").split(",")]
        except ValueError:
            raise ViewError(f"{where}: '{liberty_text(item)}' is not a list of numbers") from None
        if not all(math.isfinite(number) for number in row):
            raise ViewError(f"{where}: '{liberty_text(item)}' holds a number that is not finite")
        rows.append(row)
    return rows


def table_index(table, template, key, where):
    for group in (table, template):
        if key in group:
            return [number for row in _rows(_single(group, key, where), f"{where} {key}")
                    for number in row]
    raise ViewError(f"{where}: no {key} in the table or its template")


def table_templates(library):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        name = liberty_text(group.args[0]) if group.args else ""
        where = f"lu_table_template {name}"
        axes = tuple(liberty_text(_optional(group, f"variable_{axis}", where)) for axis in (1, 2))
        templates[name] = (group, axes)
    return templates


def _check_units(library, path):
    time_unit = liberty_text(_optional(library, "time_unit", path)).lower()
    load_unit = [liberty_text(part).lower() for part in _optional(library, "capacitive_load_unit", path, [])]
    if time_unit != "1ns":
        raise ViewError(f"{path}: time_unit must be 1ns, not '{time_unit or 'missing'}'")
    if load_unit not in (["1", "pf"], ["1.0", "pf"]):
        raise ViewError(f"{path}: capacitive_load_unit must be (1, pf), not {load_unit or 'missing'}")


def read_liberty(path):
    # liberty-parser loads sympy, about a second, so only the verilog command imports it
    from liberty.parser import LibertyParserError, parse_liberty

    path = Path(path)
    try:
        library = parse_liberty(path.read_text())
    except FileNotFoundError:
        raise ViewError(f"{path}: no such Liberty file") from None
    except (OSError, UnicodeDecodeError, LibertyParserError) as error:
        raise ViewError(f"{path}: cannot be read as Liberty ({error})") from None
    if library.group_name != "library" or not library.args:
        raise ViewError(f"{path}: the top group must be a named library, not '{library.group_name}'")
    _check_units(library, path)
    return library


def _lookup(timing, name, templates, x1, x2, where, expected=AXES):
    """A table's value at a point, interpolated; a table without index_2 is read along index_1."""
    tables = timing.get_groups(name)
    if len(tables) != 1:
        raise ViewError(f"{where}: expected one {name} table, found {len(tables)}")
    table = tables[0]
    where = f"{where} {name}"
    template_name = liberty_text(table.args[0]) if table.args else ""
    if template_name not in templates:
        raise ViewError(f"{where}: no lu_table_template '{template_name}'")
    template, axes = templates[template_name]
    if axes != expected:
        raise ViewError(f"{where}: template '{template_name}' has variables {axes}, "
                        f"ugvale needs {expected}")
    index_1 = table_index(table, template, "index_1", where)
    values = _rows(_single(table, "values", where), f"{where} values")
    if expected[1]:
        index_2 = table_index(table, template, "index_2", where)
    else:
        if len(values) != 1:
            raise ViewError(f"{where}: a table along index_1 alone must hold one row, not {len(values)}")
        index_2, x2, values = [0.0], 0.0, [[value] for value in values[0]]
    try:
        return table_value(index_1, index_2, values, x1, x2)
    except ViewError as error:
        raise ViewError(f"{where}: {error}") from None


def _delay(timing, name, templates, slew, load, where):
    value = _lookup(timing, name, templates, slew, load, where)
    if value <= 0:
        raise ViewError(f"{where} {name}: delay of {value:g} ns at the nominal point is not positive")
    return value


def _cell_group(library, cell):
    groups = [group for group in library.get_groups("cell")
              if group.args and liberty_text(group.args[0]) == cell.name]
    if not groups:
        raise ViewError(f"Liberty {liberty_text(library.args[0])} has no cell {cell.name}")
    if len(groups) > 1:
        raise ViewError(f"Liberty {liberty_text(library.args[0])} has {len(groups)} cells {cell.name}")
    return groups[0]


def _pin_group(cell_group, pin, where):
    pins = [group for group in cell_group.get_groups("pin") if pin in (liberty_text(arg) for arg in group.args)]
    if len(pins) != 1:
        raise ViewError(f"{where}: expected one pin group {pin} in the Liberty, found {len(pins)}")
    return pins[0]


def cell_arcs(library, cell, slew, load, templates):
    """Rise and fall delay of every timing arc of the cell's outputs, in ns."""
    group = _cell_group(library, cell)
    inputs = [pin.name for pin in cell.pins if pin.direction == "input" and pin.use == "signal"]
    arcs = []
    for output, function in cell.function.items():
        where = f"{cell.name} pin {output}"
        related = []
        for timing in _pin_group(group, output, where).get_groups("timing"):
            names = liberty_text(_optional(timing, "related_pin", where)).split()
            if not names:
                raise ViewError(f"{where}: timing group without related_pin")
            related += [(name, timing) for name in names]

        # Arcs the function needs
        used = set(re.findall(r"[A-Za-z_]\w*", function))
        missing = [name for name in inputs if name in used and
                   name not in (pin for pin, _ in related)]
        if missing:
            raise ViewError(f"{where}: no timing arc from {', '.join(missing)}")

        seen = set()
        for name, timing in related:
            arc = f"{where} from {name}"
            if name not in inputs:
                raise ViewError(f"{arc}: {name} is not an input of the cell")
            if name in seen:
                raise ViewError(f"{arc}: more than one timing arc, state-dependent arcs "
                                f"cannot be written as one path")
            seen.add(name)
            kind = liberty_text(_optional(timing, "timing_type", arc, "combinational"))
            if kind != "combinational":
                raise ViewError(f"{arc}: timing_type {kind} is not written to Verilog")
            arcs.append((name, output,
                         _delay(timing, "cell_rise", templates, slew, load, arc),
                         _delay(timing, "cell_fall", templates, slew, load, arc)))
    return arcs


def _timings(cell_group, pin, related, timing_type, where):
    found = [timing for timing in _pin_group(cell_group, pin, where).get_groups("timing")
             if liberty_text(_optional(timing, "related_pin", where)) == related
             and liberty_text(_optional(timing, "timing_type", where, "combinational")) == timing_type]
    if len(found) != 1:
        raise ViewError(f"{where}: expected one {timing_type} timing of pin {pin} from {related}, "
                        f"found {len(found)}")
    return found[0]


def register_timing(library, cell, slew, load, templates):
    """Delays, constraints and pulse widths of a register in ns, at the nominal slew and load.

    A constraint is read with the constrained and the related pin both at the nominal slew."""
    register = cell.register
    clock, data, clear, output = register.clock, register.data, register.clear, register.output
    group = _cell_group(library, cell)
    where = f"{cell.name}"

    def timing(pin, related, timing_type):
        return _timings(group, pin, related, timing_type, f"{where} {timing_type} of {pin}")

    capture = timing(output, clock, "rising_edge")
    cleared = timing(output, clear, "clear")
    setup = timing(data, clock, "setup_rising")
    hold = timing(data, clock, "hold_rising")
    recovery = timing(clear, clock, "recovery_rising")
    removal = timing(clear, clock, "removal_rising")
    clock_width = timing(clock, clock, "min_pulse_width")
    clear_width = timing(clear, clear, "min_pulse_width")

    def constraint(item, name, label):
        return _lookup(item, name, templates, slew, slew, f"{where} {label}", CONSTRAINT_AXES)

    def width(item, name, label):
        value = _lookup(item, name, templates, slew, None, f"{where} {label}", WIDTH_AXES)
        if value <= 0:
            raise ViewError(f"{where} {label} {name}: pulse width of {value:g} ns is not positive")
        return value

    return {
        "capture": (_delay(capture, "cell_rise", templates, slew, load, f"{where} {clock} to {output}"),
                    _delay(capture, "cell_fall", templates, slew, load, f"{where} {clock} to {output}")),
        "clear": _delay(cleared, "cell_fall", templates, slew, load, f"{where} {clear} to {output}"),
        "setup": (constraint(setup, "rise_constraint", "setup"), constraint(setup, "fall_constraint", "setup")),
        "hold": (constraint(hold, "rise_constraint", "hold"), constraint(hold, "fall_constraint", "hold")),
        "recovery": constraint(recovery, "rise_constraint", "recovery"),
        "removal": constraint(removal, "rise_constraint", "removal"),
        "width": (width(clock_width, "rise_constraint", f"{clock} width"),
                  width(clock_width, "fall_constraint", f"{clock} width"),
                  width(clear_width, "fall_constraint", f"{clear} width")),
    }


# VERILOG WRITING
TIMING_DEFINE = "UGVALE_TIMING"     # set beside -gspecify by a simulation with delays


def _ns(value):
    return f"{value:.4g}"


def _register_body(register, timing):
    """Storage, specify block and the same checks in procedural code for Icarus, which runs no timing check."""
    clock, data, clear, q = register.clock, register.data, register.clear, register.output
    lines = [
        "  reg notifier;",
        f"  wire {data}_d, {clock}_d, {clear}_d;",
        f"  always @(posedge {clock}_d or negedge {clear}_d)",
        f"    if (!{clear}_d)",
        f"      {q} <= 1'b0;",
        "    else",
        f"      {q} <= {data}_d;",
        "  // A violated check leaves the stored bit unknown",
        "  always @(notifier)",
        f"    {q} <= 1'bx;",
    ]
    rise, fall = timing["capture"]
    setup_rise, setup_fall = timing["setup"]
    hold_rise, hold_fall = timing["hold"]
    high, low, cleared = timing["width"]
    recovery, removal = timing["recovery"], timing["removal"]
    lines += [
        "",
        "  specify",
        f"    (posedge {clock} => ({q} +: {data})) = ({_ns(rise)}, {_ns(fall)});",
        f"    (negedge {clear} => ({q} +: 1'b0)) = ({_ns(timing['clear'])}, {_ns(timing['clear'])});",
        f"    $setuphold(posedge {clock}, posedge {data}, {_ns(setup_rise)}, {_ns(hold_rise)}, notifier,,, "
        f"{clock}_d, {data}_d);",
        f"    $setuphold(posedge {clock}, negedge {data}, {_ns(setup_fall)}, {_ns(hold_fall)}, notifier,,, "
        f"{clock}_d, {data}_d);",
        f"    $recrem(posedge {clear}, posedge {clock}, {_ns(recovery)}, {_ns(removal)}, notifier,,, "
        f"{clear}_d, {clock}_d);",
        f"    $width(posedge {clock}, {_ns(high)}, 0, notifier);",
        f"    $width(negedge {clock}, {_ns(low)}, 0, notifier);",
        f"    $width(negedge {clear}, {_ns(cleared)}, 0, notifier);",
        "  endspecify",
        "",
        f"`ifdef {TIMING_DEFINE}",
        "`ifdef __ICARUS__",
        "  // Icarus reads the timing checks above without running them, so the same limits are",
        "  // checked here. An offset is a data or reset edge's time less the clock edge's, and a",
        "  // check is violated when the offset lies between minus the setup (lead) and the hold (lag).",
        "  // Only a timing run compiles them: with zero delays Q of one register moves in the time",
        "  // step of the clock edge and would fail the hold check of the next.",
        "  realtime clock_rise = -1.0e9, clock_fall = -1.0e9, data_rise = -1.0e9, data_fall = -1.0e9;",
        "  realtime clear_rise = -1.0e9, clear_fall = -1.0e9;",
        "  function in_window(input real offset, input real lead, input real lag);",
        "    in_window = offset > -lead && offset < lag;",
        "  endfunction",
        "  task violated;",
        "    notifier = notifier === 1'b0;",
        "  endtask",
        f"  always @(posedge {clock}) begin",
        f"    if ({clear} && (in_window(data_rise - $realtime, {_ns(setup_rise)}, {_ns(hold_rise)})",
        f"        || in_window(data_fall - $realtime, {_ns(setup_fall)}, {_ns(hold_fall)})))",
        "      violated;",
        f"    if (in_window(clear_rise - $realtime, {_ns(recovery)}, {_ns(removal)})"
        f" || $realtime - clock_fall < {_ns(low)})",
        "      violated;",
        "    clock_rise = $realtime;",
        "  end",
        f"  always @(negedge {clock}) begin",
        f"    if ($realtime - clock_rise < {_ns(high)})",
        "      violated;",
        "    clock_fall = $realtime;",
        "  end",
        f"  always @(posedge {data}) begin",
        f"    if ({clear} && in_window($realtime - clock_rise, {_ns(setup_rise)}, {_ns(hold_rise)}))",
        "      violated;",
        "    data_rise = $realtime;",
        "  end",
        f"  always @(negedge {data}) begin",
        f"    if ({clear} && in_window($realtime - clock_rise, {_ns(setup_fall)}, {_ns(hold_fall)}))",
        "      violated;",
        "    data_fall = $realtime;",
        "  end",
        f"  always @(posedge {clear}) begin",
        f"    if (in_window($realtime - clock_rise, {_ns(recovery)}, {_ns(removal)})"
        f" || $realtime - clear_fall < {_ns(cleared)})",
        "      violated;",
        "    clear_rise = $realtime;",
        "  end",
        f"  always @(negedge {clear})",
        "    clear_fall = $realtime;",
        "`endif",
        "`endif",
    ]
    return lines


def module(cell, arcs=(), timing=None):
    """A cell's model; a register needs its timing, whose checks drive the delayed signals."""
    signals = [pin for pin in cell.pins if pin.use == "signal"]
    register = cell.register
    ports = ", ".join(f"{pin.direction}{' reg' if register and pin.name == register.output else ''} {pin.name}"
                      for pin in signals)
    lines = [f"module {cell.name} ({ports});"]
    for output, function in cell.function.items():
        lines.append(f"  assign {output} = {verilog_expression(function)};")
    if register:
        if timing is None:
            raise ViewError(f"{cell.name}: a register's model needs its delays and checks")
        lines += _register_body(register, timing)
    if arcs:
        lines += ["", "  specify"]
        lines += [f"    ({source} => {output}) = ({_ns(rise)}, {_ns(fall)});"
                  for source, output, rise, fall in arcs]
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines)


def write_verilog(liberty_path, slew_ns, load_pf, cells=None):
    library = read_liberty(liberty_path)
    templates = table_templates(library)
    name = liberty_text(library.args[0])
    parts = [f"// ugvale cell models, written by ugvale.views.verilog from the cell table, with the "
             f"delays and checks of Liberty {name} at the nominal slew of {slew_ns:g} ns and load of "
             f"{load_pf:g} pF",
             "`timescale 1ns/1ps", ""]
    for cell in [lookup(cell_name) for cell_name in (cells or CELLS)]:
        if cell.combinational:
            parts += [module(cell, cell_arcs(library, cell, slew_ns, load_pf, templates)), ""]
        else:
            parts += [module(cell, timing=register_timing(library, cell, slew_ns, load_pf, templates)), ""]
    if cells is None:
        for name in (TAP.name, ENDCAP.name, *FILLS):
            parts += [f"module {name} ();", "endmodule", ""]
    return "\n".join(parts)
