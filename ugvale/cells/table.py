import re
from dataclasses import dataclass

from ugvale.params import CIRCUITS

GRID = 0.005

class CellError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str           # flexcell's device name, also the schematic instance
    kind: str           # nmos or pmos
    drain: str
    gate: str
    source: str
    circuit: str        # test circuit whose width pair sizes this device
    fingers: bool = False   # flexcell can draw it as two parallel fingers


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str      # input, output or inout
    use: str            # signal, power or ground


@dataclass(frozen=True)
class Cell:
    name: str
    flexcell: str       # flexcell class that draws it
    pin_map: dict       # flexcell net: ugvale pin
    pins: tuple
    function: dict      # output pin: Liberty function
    devices: tuple

    @property
    def ports(self):
        return tuple(pin.name for pin in self.pins)


SUPPLY = (Pin("VDD", "inout", "power"), Pin("VSS", "inout", "ground"))
SUPPLY_MAP = {"vdd": "VDD", "vss": "VSS"}

# CELL TABLE
CELLS = {cell.name: cell for cell in (
    Cell(
        name="ug_inv_1",
        flexcell="inv",
        pin_map={"i": "A", "nq": "Y", **SUPPLY_MAP},
        pins=(Pin("A", "input", "signal"), Pin("Y", "output", "signal"), *SUPPLY),
        function={"Y": "!A"},
        devices=(
            Device("nmos", "nmos", "Y", "A", "VSS", "inv", fingers=True),
            Device("pmos", "pmos", "Y", "A", "VDD", "inv", fingers=True),
        ),
    ),
    Cell(
        name="ug_bufclk_1",
        flexcell="buf",
        pin_map={"i": "A", "q": "X", **SUPPLY_MAP},
        pins=(Pin("A", "input", "signal"), Pin("X", "output", "signal"), *SUPPLY),
        function={"X": "A"},
        devices=(
            Device("stage0_nmos", "nmos", "A_N", "A", "VSS", "inv"),
            Device("stage0_pmos", "pmos", "A_N", "A", "VDD", "inv"),
            Device("nmos", "nmos", "X", "A_N", "VSS", "inv", fingers=True),
            Device("pmos", "pmos", "X", "A_N", "VDD", "inv", fingers=True),
        ),
    ),
)}


def lookup(name):
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}'; the cell table has {', '.join(CELLS)}")
    return CELLS[name]


def finger_capable(circuit):
    """True when every device sized from the circuit's pair can be drawn as two fingers."""
    if circuit not in CIRCUITS:
        raise CellError(f"unknown test circuit '{circuit}'; the sizing has {', '.join(CIRCUITS)}")
    return all(device.fingers for cell in CELLS.values() for device in cell.devices
               if device.circuit == circuit)


def device_fingers(cell, sizing):
    """Finger count and width of one finger for each device, on the drawing grid."""
    result = {}
    for device in cell.devices:
        total = sizing.widths[device.circuit][device.kind]
        count = sizing.fingers[device.circuit]
        if count > 1 and not device.fingers:
            raise CellError(
                f"{cell.name}: {device.kind} '{device.name}' cannot be drawn as {count} fingers, "
                f"but its '{device.circuit}' pair asks for {count}")
        steps = total / count / GRID
        if count > 1 and abs(steps - round(steps)) > 1e-6:
            raise CellError(
                f"{cell.name}: {device.kind} '{device.name}' total of {total:.4f} um does not split "
                f"into {count} fingers on the {GRID * 1000:.0f} nm grid")
        result[device.name] = (count, round(steps) * GRID)
    return result


def finger_of(name):
    """Table device and finger index behind a flexcell device name such as 'nmos[1]'."""
    match = re.fullmatch(r"(.+)\[(\d+)\]", name)
    return (match[1], int(match[2])) if match else (name, None)
