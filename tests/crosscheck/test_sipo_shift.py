import re

import pytest

from ugvale.tiler import shift
from ugvale.tiler.shift import ShiftError

from .conftest import ROOT

EXTRACTED = ROOT / "build" / "extracted"
COMMITTED_LIBERTY = ROOT / "lib" / "ugvale_tt.lib"
CLOCK_NETS = ("CLK", *(f"xbit{bit}_clk_{phase}" for bit in range(shift.BITS) for phase in "np"))
BUFFER_NET = "a_n"      # the clock buffer's inner node
CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.MULTILINE)
DEVICE = re.compile(r"^X\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+sg13_lv_[np]mos\b.*\bw=([\d.]+)u", re.MULTILINE)
TOLERANCE = 0.30


def netlist(cell):
    path = EXTRACTED / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} missing; run make sipo-shift first", pytrace=False)
    return path.read_text()


def wiring_f(text, nets):
    """Extracted capacitance that touches any of the nets, each capacitor once, in fF."""
    return sum(float(value) for first, second, value in CAPACITOR.findall(text)
               if first in nets or second in nets) * 1e15


def gate_um(text, nets):
    return sum(float(width) for gate, width in DEVICE.findall(text) if gate in nets)


def liberty_pin_f(cell, pin):
    text = COMMITTED_LIBERTY.read_text()
    match = re.search(rf"cell \({cell}\) {{.*?pin \({pin}\) {{.*?\bcapacitance : ([\d.eE+-]+);", text, re.DOTALL)
    if not match:
        pytest.fail(f"{COMMITTED_LIBERTY}: no capacitance of {cell} {pin}", pytrace=False)
    return float(match.group(1)) * 1e3


@pytest.fixture(scope="module")
def run():
    try:
        corner, slew, values, figures, seconds = shift.run(ROOT / "params", ROOT / "build")
    except ShiftError as error:
        pytest.fail(str(error), pytrace=False)
    print(f"\nshift run at {corner.name}, {seconds:.1f} s of ngspice")
    print("\n".join(shift.states_text(values, corner.vdd)))
    return corner, figures


def test_shift(run):
    corner, figures = run
    for bit in range(shift.BITS):
        falls = (f", Q{bit} falls {figures[f'fall_delay{bit + 1}']:.0f} ps at the next edge"
                 if bit + 1 < shift.BITS else "")
        print(f"Q{bit} rises {figures[f'rise_delay{bit}']:.0f} ps after its edge, slew "
              f"{figures[f'rise_slew{bit}']:.0f} ps{falls}")
    print(f"RESET_B to Q4 {figures['reset_delay']:.0f} ps, CLK slew {figures['clock_slew']:.0f} ps")
    assert all(figures[f"rise_delay{bit}"] > 0 for bit in range(shift.BITS))


def test_idle_cycle_energy_by_hand(run):
    """One idle clock cycle charges every clock net once from the supply, so E = C V^2.

    C is the extracted wiring on CLK, on each bit's two inner clock phases and on the clock buffer's inner
    node, and the gates on those nets at the committed Liberty's input capacitance of ug_inv_1 per um of
    gate width, less that cell's own extracted wiring on A. Drain junctions and crowbar current are left
    out, so the hand figure is expected to be somewhat low.
    """
    corner, figures = run
    array, buffer, inverter = (netlist(cell) for cell in ("ug_sipo_array", "ug_bufclk_1", "ug_inv_1"))
    per_um = (liberty_pin_f("ug_inv_1", "A") - wiring_f(inverter, {"A"})) / gate_um(inverter, {"A"})
    wiring = wiring_f(array, set(CLOCK_NETS)) + wiring_f(buffer, {BUFFER_NET})
    gates = gate_um(array, set(CLOCK_NETS)) + gate_um(buffer, {BUFFER_NET})
    hand = (wiring + per_um * gates) * corner.vdd ** 2
    simulated = figures["energy_idle0"]
    print(f"\nidle cycle {simulated:.2f} fJ against {hand:.2f} fJ by hand ({wiring:.1f} fF of wiring, "
          f"{gates:.2f} um of gates at {per_um:.3f} fF/um)")
    assert abs(simulated / hand - 1) <= TOLERANCE
