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
class Register:
    clock: str          # rising edge
    data: str
    clear: str          # active low, asynchronous
    output: str


@dataclass(frozen=True)
class Cell:
    name: str
    flexcell: str       # flexcell class that draws it
    pin_map: dict       # flexcell net: ugvale pin
    pins: tuple
    function: dict      # output pin: Liberty function, for combinational outputs
    devices: tuple
    register: Register = None

    @property
    def ports(self):
        return tuple(pin.name for pin in self.pins)

    @property
    def combinational(self):
        return self.register is None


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
    # Clocked inverters carry NAND2 widths in their NMOS stack and NOR2 widths in their
    # PMOS stack. The slave takes M_N through a transmission gate while CLK is high.
    Cell(
        name="ug_dfrq_1",
        flexcell="dffnr",
        pin_map={"i": "D", "clk": "CLK", "nrst": "RESET_B", "q": "Q", **SUPPLY_MAP},
        pins=(Pin("D", "input", "signal"), Pin("CLK", "input", "signal"),
              Pin("RESET_B", "input", "signal"), Pin("Q", "output", "signal"), *SUPPLY),
        function={},
        register=Register(clock="CLK", data="D", clear="RESET_B", output="Q"),
        devices=(
            # clock inverters
            Device("clk_nmos", "nmos", "CLK_N", "CLK", "VSS", "inv"),
            Device("clk_pmos", "pmos", "CLK_N", "CLK", "VDD", "inv"),
            Device("clk_n_nmos0", "nmos", "CLK_P", "CLK_N", "VSS", "inv"),
            Device("clk_n_pmos0", "pmos", "CLK_P", "CLK_N", "VDD", "inv"),
            # data inverter
            Device("i_nmos", "nmos", "D_N", "D", "VSS", "inv"),
            Device("i_pmos", "pmos", "D_N", "D", "VDD", "inv"),
            # master input, open while CLK is low
            Device("u_nmos", "nmos", "n0", "D_N", "VSS", "nand2"),
            Device("clk_n_nmos1", "nmos", "M", "CLK_N", "n0", "nand2"),
            Device("u_pmos", "pmos", "n1", "D_N", "VDD", "nor2"),
            Device("clk_buf_pmos0", "pmos", "M", "CLK_P", "n1", "nor2"),
            # master NAND with the reset
            Device("dff_m_nmos", "nmos", "n6", "M", "VSS", "nand2"),
            Device("nrst_nmos0", "nmos", "M_N", "RESET_B", "n6", "nand2"),
            Device("dff_m_pmos", "pmos", "M_N", "M", "VDD", "nand2"),
            Device("nrst_pmos0", "pmos", "M_N", "RESET_B", "VDD", "nand2"),
            # master feedback, closed while CLK is high
            Device("y_nmos", "nmos", "n2", "M_N", "VSS", "nand2"),
            Device("clk_buf_nmos0", "nmos", "M", "CLK_P", "n2", "nand2"),
            Device("y_pmos", "pmos", "n3", "M_N", "VDD", "nor2"),
            Device("clk_n_pmos1", "pmos", "M", "CLK_N", "n3", "nor2"),
            # slave transmission gate
            Device("clk_buf_nmos1", "nmos", "S", "CLK_P", "M_N", "inv"),
            Device("clk_n_pmos2", "pmos", "S", "CLK_N", "M_N", "inv"),
            # slave feedback NAND with the reset, closed while CLK is low
            Device("clk_n_nmos2", "nmos", "S", "CLK_N", "n7", "nand2"),
            Device("nrst_nmos1", "nmos", "n7", "RESET_B", "n4", "nand2"),
            Device("q_nmos", "nmos", "n4", "Q", "VSS", "nand2"),
            Device("clk_buf_pmos1", "pmos", "S", "CLK_P", "n5", "nor2"),
            Device("q_pmos", "pmos", "n5", "Q", "VDD", "nor2"),
            Device("nrst_pmos1", "pmos", "n5", "RESET_B", "VDD", "nor2"),
            # output inverter
            Device("dff_s_nmos", "nmos", "Q", "S", "VSS", "inv"),
            Device("dff_s_pmos", "pmos", "Q", "S", "VDD", "inv"),
        ),
    ),
    # Select inverter, two clocked inverters onto X_N and the output inverter. flexcell's
    # cmd passes i1 when high, which a generator test checks in ngspice.
    Cell(
        name="ug_mux2_1",
        flexcell="mux2",
        pin_map={"i0": "A0", "i1": "A1", "cmd": "S", "q": "X", **SUPPLY_MAP},
        pins=(Pin("A0", "input", "signal"), Pin("A1", "input", "signal"),
              Pin("S", "input", "signal"), Pin("X", "output", "signal"), *SUPPLY),
        function={"X": "(A0&!S)|(A1&S)"},
        devices=(
            Device("cmd_inv_nmos", "nmos", "S_N", "S", "VSS", "inv"),
            Device("cmd_inv_pmos", "pmos", "S_N", "S", "VDD", "inv"),
            Device("i0_nmos", "nmos", "n0", "A0", "VSS", "nand2"),
            Device("i0_pmos", "pmos", "n1", "A0", "VDD", "nor2"),
            Device("cmd_n_npass", "nmos", "X_N", "S_N", "n0", "nand2"),
            Device("cmd_ppass", "pmos", "X_N", "S", "n1", "nor2"),
            Device("cmd_npass", "nmos", "X_N", "S", "n2", "nand2"),
            Device("cmd_n_ppass", "pmos", "X_N", "S_N", "n3", "nor2"),
            Device("i1_nmos", "nmos", "n2", "A1", "VSS", "nand2"),
            Device("i1_pmos", "pmos", "n3", "A1", "VDD", "nor2"),
            Device("q_n_inv_nmos", "nmos", "X", "X_N", "VSS", "inv"),
            Device("q_n_inv_pmos", "pmos", "X", "X_N", "VDD", "inv"),
        ),
    ),
    # input inverters and a two-high complex gate onto X, sized like clocked inverters
    Cell(
        name="ug_xor2_1",
        flexcell="xor2",
        pin_map={"i0": "A", "i1": "B", "q": "X", **SUPPLY_MAP},
        pins=(Pin("A", "input", "signal"), Pin("B", "input", "signal"),
              Pin("X", "output", "signal"), *SUPPLY),
        function={"X": "A^B"},
        devices=(
            Device("i0_nmos0", "nmos", "A_N", "A", "VSS", "inv"),
            Device("i0_pmos0", "pmos", "A_N", "A", "VDD", "inv"),
            Device("i0_nmos1", "nmos", "n0", "A", "VSS", "nand2"),
            Device("i0_pmos1", "pmos", "n1", "A", "VDD", "nor2"),
            Device("i1_nmos0", "nmos", "X", "B", "n0", "nand2"),
            Device("i1_n_pmos", "pmos", "X", "B_N", "n1", "nor2"),
            Device("i0_n_nmos", "nmos", "X", "A_N", "n2", "nand2"),
            Device("i0_n_pmos", "pmos", "X", "A_N", "n1", "nor2"),
            Device("i1_n_nmos", "nmos", "n2", "B_N", "VSS", "nand2"),
            Device("i1_pmos0", "pmos", "n1", "B", "VDD", "nor2"),
            Device("i1_nmos1", "nmos", "B_N", "B", "VSS", "inv"),
            Device("i1_pmos1", "pmos", "B_N", "B", "VDD", "inv"),
        ),
    ),
)}


# CENTRAL CELLS
# The five whose rooms the canvas study records
CENTRAL_CELLS = {name: CELLS[name] for name in ("ug_inv_1", "ug_bufclk_1", "ug_dfrq_1", "ug_mux2_1", "ug_xor2_1")}


# TAP CELL
# Ties the substrate and the NWell of its row, for the tapless cells on either side
TAP = Cell(name="ug_tap", flexcell=None, pin_map=dict(SUPPLY_MAP), pins=SUPPLY, function={}, devices=())


# END CAP
# Closes a macro row with ug_tap's ties, and ends the NWell and the PMOS pSD band at its outer side
ENDCAP = Cell(name="ug_endcap", flexcell=None, pin_map=dict(SUPPLY_MAP), pins=SUPPLY, function={}, devices=())


# FILL CELLS
# The rails, NWell and PMOS pSD band of a row cell over empty sites, with no devices and no tie
FILL_SITES = {"ug_fill_1": 1, "ug_fill_2": 2, "ug_fill_4": 4}
FILLS = {name: Cell(name=name, flexcell=None, pin_map=dict(SUPPLY_MAP), pins=SUPPLY, function={}, devices=())
         for name in FILL_SITES}


def lookup(name):
    if name not in CELLS:
        raise CellError(f"unknown cell '{name}'; the cell table has {', '.join(CELLS)}")
    return CELLS[name]


def finger_capable(circuit):
    """True when every device sized from the circuit's pair can be drawn as two fingers."""
    if circuit not in CIRCUITS:
        raise CellError(f"unknown test circuit '{circuit}'; the sizing has {', '.join(CIRCUITS)}")
    return all(device.fingers for cell in CENTRAL_CELLS.values() for device in cell.devices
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
