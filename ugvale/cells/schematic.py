from ugvale.cells.table import TAP, device_fingers

MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
BULK = {"nmos": "VSS", "pmos": "VDD"}


def write_schematic(cell, sizing):
    fingers = device_fingers(cell, sizing)
    lines = [
        f"* {cell.name}, written by ugvale.cells.schematic from the cell table and params/sizing.toml",
        f".subckt {cell.name} {' '.join(cell.ports)}",
    ]
    # Fingers are one instance with m, because LVS merges the drawn parallel devices
    for device in cell.devices:
        count, width = fingers[device.name]
        lines.append(
            f"XM{device.name} {device.drain} {device.gate} {device.source} {BULK[device.kind]} "
            f"{MODELS[device.kind]} w={round(width, 3):g}u l={sizing.l:g}u ng=1 m={count}")
    lines += [".ends", ""]
    return "\n".join(lines)


def tap_schematic():
    """ug_tap has no devices, because LVS takes its ties as wires."""
    return "\n".join([f"* {TAP.name}, written by ugvale.cells.schematic", f".subckt {TAP.name} {' '.join(TAP.ports)}",
                      ".ends", ""])
