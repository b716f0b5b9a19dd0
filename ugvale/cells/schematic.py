from ugvale.cells.table import device_widths

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BULK = {"nmos": "VSS", "pmos": "VDD"}


def write_schematic(cell, sizing):
    widths = device_widths(cell, sizing)
    lines = [
        f"* {cell.name}, written by ugvale.cells.schematic from the cell table and params/sizing.toml",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    for device in cell.devices:
        width = round(widths[device.name], 3)
        lines.append(
            f"XM{device.name} {device.drain} {device.gate} {device.source} {BULK[device.kind]} "
            f"{MODELS[device.kind]} w={width:g}u l={sizing.l:g}u ng=1 m=1")
    lines += [".ends", ""]
    return "\n".join(lines)
