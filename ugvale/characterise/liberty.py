from ugvale.characterise.arcs import when
from ugvale.characterise.constraints import GLITCH_SHARE, PUSH_OUT
from ugvale.characterise.decks import DELAY_PCT, SLEW_HIGH_PCT, SLEW_LOW_PCT
from ugvale.characterise.register import CONSTRAINT_POINTS, RegisterResult

WORDS = {"rise": "rising", "fall": "falling"}


def corner_tag(corner):
    """Corner name with its supply and temperature, as in tt_0p65V_25C."""
    volts = f"{corner.vdd:g}".replace(".", "p")
    temp = f"{corner.temp:g}".replace("-", "m")
    return f"{corner.name}_{volts}V_{temp}C"


def _numbers(values):
    return ", ".join(f"{value:.6g}" for value in values)


def _table(name, template, table, indent):
    """A table of one row of values for each index_1 entry, or of one row alone without index_2."""
    pad = " " * indent
    rows = ", \\\n".join(f'{pad}    "{_numbers(row)}"' for row in table.values)
    second = [f'{pad}  index_2 ("{_numbers(table.loads)}");'] if table.loads is not None else []
    return [
        f"{pad}{name} ({template}) {{",
        f'{pad}  index_1 ("{_numbers(table.slews)}");',
        *second,
        f"{pad}  values ( \\",
        f"{rows} \\",
        f"{pad}  );",
        f"{pad}}}",
    ]


def _templates(grid):
    size = f"{len(grid['slew_ns'])}x{len(grid['load_pf'])}"
    lines = []
    for group, name, first in (("lu_table_template", f"delay_{size}", "input_net_transition"),
                               ("power_lut_template", f"energy_{size}", "input_transition_time")):
        lines += [
            f"  {group} ({name}) {{",
            f"    variable_1 : {first};",
            "    variable_2 : total_output_net_capacitance;",
            f'    index_1 ("{_numbers(grid["slew_ns"])}");',
            f'    index_2 ("{_numbers(grid["load_pf"])}");',
            "  }",
        ]
    return f"delay_{size}", f"energy_{size}", lines


def _register_templates(grid):
    """Templates of constraint, pulse-width and pin-energy tables, named by their size."""
    picked = [grid["slew_ns"][index] for index in CONSTRAINT_POINTS]
    size, slews = len(picked), len(grid["slew_ns"])
    names = {"constraint": f"constraint_{size}x{size}", "width": f"width_{size}", "energy_1d": f"energy_{slews}"}
    lines = [
        f"  lu_table_template ({names['constraint']}) {{",
        "    variable_1 : constrained_pin_transition;",
        "    variable_2 : related_pin_transition;",
        f'    index_1 ("{_numbers(picked)}");',
        f'    index_2 ("{_numbers(picked)}");',
        "  }",
        f"  lu_table_template ({names['width']}) {{",
        "    variable_1 : constrained_pin_transition;",
        f'    index_1 ("{_numbers(picked)}");',
        "  }",
        f"  power_lut_template ({names['energy_1d']}) {{",
        "    variable_1 : input_transition_time;",
        f'    index_1 ("{_numbers(grid["slew_ns"])}");',
        "  }",
    ]
    return names, lines


def _cell_head(result):
    """The cell group's opening: area, mean leakage and the leakage of each state."""
    powers = [power for _, power in result.leakage]
    lines = [
        f"  cell ({result.cell.name}) {{",
        f"    area : {result.area:.6g};",
        f"    cell_leakage_power : {sum(powers) / len(powers):.6g};",
    ]
    for state, power in result.leakage:
        lines += ["    leakage_power () {", f"      value : {power:.6g};", f'      when : "{when(state)}";', "    }"]
    return lines


def _input_pin(capacitance, grid):
    rise, fall = capacitance
    return [
        f"      capacitance : {(rise + fall) / 2:.6g};",
        f"      rise_capacitance : {rise:.6g};",
        f"      fall_capacitance : {fall:.6g};",
        f"      max_transition : {grid['slew_ns'][-1]:.6g};",
    ]


def register_group(result, grid, templates):
    """A register's cell group: leakage of every state, its ff group, and each pin's groups."""
    cell = result.cell
    register = cell.register
    lines = _cell_head(result)
    lines += [
        "    ff (IQ, IQN) {",
        f'      clocked_on : "{register.clock}";',
        f'      next_state : "{register.data}";',
        f'      clear : "!{register.clear}";',
        "    }",
    ]
    for pin in cell.pins:
        if pin.use != "signal":
            continue
        lines += [f"    pin ({pin.name}) {{", f'      direction : "{pin.direction}";']
        if pin.direction == "input":
            if pin.name == register.clock:
                lines.append("      clock : true;")
            lines += _input_pin(result.capacitance[pin.name], grid)
        else:
            lines += ['      function : "IQ";', f"      max_capacitance : {grid['load_pf'][-1]:.6g};"]
        for group in result.groups[pin.name]:
            lines.append(f"      {group.kind} () {{")
            lines += [f"        {key} : {value};" for key, value in group.attributes]
            for name, template, table in group.tables:
                lines += _table(name, templates[template], table, 8)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def cell_group(result, grid, delay, energy):
    cell = result.cell
    lines = _cell_head(result)

    for pin in cell.pins:
        if pin.use != "signal":
            continue
        lines.append(f"    pin ({pin.name}) {{")
        lines.append(f'      direction : "{pin.direction}";')
        if pin.direction == "input":
            lines += _input_pin(result.capacitance[pin.name], grid)
        else:
            lines += [
                f'      function : "{cell.function[pin.name]}";',
                f"      max_capacitance : {grid['load_pf'][-1]:.6g};",
            ]
            for arc_result in result.arcs:
                arc = arc_result.arc
                if arc.output != pin.name:
                    continue
                tables = arc_result.tables
                lines += ["      timing () {", f'        related_pin : "{arc.pin}";',
                          f"        timing_sense : {arc.sense};", "        timing_type : combinational;"]
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                    lines += _table(name, delay, tables[name], 8)
                lines += ["      }", "      internal_power () {", f'        related_pin : "{arc.pin}";']
                for name in ("rise_power", "fall_power"):
                    lines += _table(name, energy, tables[name], 8)
                lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return lines


def physical_group(name, area, footprint):
    """A cell with no logic, such as the tap or a fill, which only placement uses."""
    return [f"  cell ({name}) {{", f"    area : {area:.6g};", f'    cell_footprint : "{footprint}";',
            "    dont_touch : true;", "    dont_use : true;", "  }"]


def library(name, corner, grid, results, generator, edge, physical=()):
    delay, energy, templates = _templates(grid)
    registers = any(isinstance(result, RegisterResult) for result in results)
    comment = (f"Delays at {DELAY_PCT}% of the supply, slews from {SLEW_LOW_PCT}% to {SLEW_HIGH_PCT}%, "
               f"each input driven by the edge of params/characterise.toml [edge.{edge.name}], the "
               f"{WORDS[edge.direction]} output of {edge.cell} into {edge.load} at {edge.corner}, mirrored for "
               f"the other direction and "
               f"scaled so that its {SLEW_LOW_PCT}% to {SLEW_HIGH_PCT}% time is the index slew. "
               f"Internal energy is the supply energy less leakage and, on a rising output, the load charge.")
    if registers:
        names, more = _register_templates(grid)
        names.update(delay=delay, energy=energy)
        templates += more
        comment += (f" Setup, hold, recovery and pulse widths are the least margins at which the clock-to-Q "
                    f"delay stays within {PUSH_OUT:.0%} of its delay at a wide margin, found by bisection; "
                    f"removal is the least at which Q stays within {GLITCH_SHARE:.0%} of the supply of its "
                    f"cleared level. Internal energy of Q from CLK is that of the capturing edge less the "
                    f"energy of the same clock edge with D equal to Q, which pin CLK carries, and from "
                    f"RESET_B likewise.")
    tag = corner_tag(corner)
    lines = [
        f"/* {name} at {tag}, written by {generator} */",
        f"library ({name}_{tag}) {{",
        f'  comment : "{comment}";',
        "  delay_model : table_lookup;",
        "  capacitive_load_unit (1,pf);",
        '  current_unit : "1uA";',
        '  leakage_power_unit : "1pW";',
        '  pulling_resistance_unit : "1kohm";',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        "  nom_process : 1;",
        f"  nom_temperature : {corner.temp:g};",
        f"  nom_voltage : {corner.vdd:g};",
        *(f"  input_threshold_pct_{edge} : {DELAY_PCT};" for edge in ("rise", "fall")),
        *(f"  output_threshold_pct_{edge} : {DELAY_PCT};" for edge in ("rise", "fall")),
        *(f"  slew_lower_threshold_pct_{edge} : {SLEW_LOW_PCT};" for edge in ("rise", "fall")),
        *(f"  slew_upper_threshold_pct_{edge} : {SLEW_HIGH_PCT};" for edge in ("rise", "fall")),
        "  slew_derate_from_library : 1;",
        f"  default_max_transition : {grid['slew_ns'][-1]:.6g};",
        f"  operating_conditions ({tag}) {{",
        "    process : 1;",
        f"    temperature : {corner.temp:g};",
        f"    voltage : {corner.vdd:g};",
        "  }",
        f"  default_operating_conditions : {tag};",
        *templates,
    ]
    for result in results:
        if isinstance(result, RegisterResult):
            lines += register_group(result, grid, names)
        else:
            lines += cell_group(result, grid, delay, energy)
    for cell_name, area, footprint in physical:
        lines += physical_group(cell_name, area, footprint)
    lines += ["}", ""]
    return "\n".join(lines)
