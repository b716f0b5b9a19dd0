from dataclasses import dataclass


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
            Device("nmos", "nmos", "Y", "A", "VSS", "inv"),
            Device("pmos", "pmos", "Y", "A", "VDD", "inv"),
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
            Device("nmos", "nmos", "X", "A_N", "VSS", "inv"),
            Device("pmos", "pmos", "X", "A_N", "VDD", "inv"),
        ),
    ),
)}


def lookup(name):
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}'; the cell table has {', '.join(CELLS)}")
    return CELLS[name]


def device_widths(cell, sizing):
    return {device.name: sizing.widths[device.circuit][device.kind] for device in cell.devices}
