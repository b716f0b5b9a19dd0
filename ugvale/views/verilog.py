import re

from ugvale.cells.table import CELLS


def verilog_expression(function):
    """Turn a Liberty function into a Verilog expression."""
    if not re.fullmatch(r"[A-Za-z0-9_ !()*&+|^]+", function):
        raise ValueError(f"Liberty function '{function}' has a character ugvale cannot translate")
    expression = function.replace("!", "~").replace("*", "&").replace("+", "|")
    return re.sub(r"\s+", " ", expression).strip()


def module(cell):
    signals = [pin for pin in cell.pins if pin.use == "signal"]
    ports = ", ".join(f"{pin.direction} {pin.name}" for pin in signals)
    lines = [f"module {cell.name} ({ports});"]
    for output, function in cell.function.items():
        lines.append(f"  assign {output} = {verilog_expression(function)};")
    lines.append("endmodule")
    return "\n".join(lines)


def write_verilog(cells=None):
    cells = [CELLS[name] for name in (cells or CELLS)]
    parts = ["// ugvale cell models, written by ugvale.views.verilog from the cell table",
             "`timescale 1ns/1ps", ""]
    for cell in cells:
        parts += [module(cell), ""]
    return "\n".join(parts)
