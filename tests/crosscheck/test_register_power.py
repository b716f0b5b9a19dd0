import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from .conftest import FAILED, ROOT, single
from ugvale.characterise.settings import load_grids
from ugvale.spice import simulate

NETLIST = ROOT / "build" / "extracted" / "ug_dfrq_1.spice"
SLEW_NS = load_grids(["tt"])["tt"]["slew_ns"][2]    # the grid's middle slew at tt
RAMP_NS = SLEW_NS / 0.6
LOAD_PF = 0.006
LEAKAGE_SHARE = 0.10
ENERGY_SHARE = 0.05
ENERGY_FLOOR_FJ = 0.2


@pytest.fixture(scope="module")
def flop(built):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} missing; run make extract first", pytrace=False)
    return NETLIST.read_text()


@pytest.fixture(scope="module")
def register(library):
    return single(library, "cell", "ug_dfrq_1")


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {level:.6g}" for time, level in points) + ")"


def run(corner, flop, title, sources, lines, label):
    deck = "\n".join([f"* {title}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
                      ".include cell.spice", f"vsupply VDD 0 {corner.vdd:g}",
                      *(f"v{pin} {pin} 0 {wave}" for pin, wave in sources.items()),
                      "xflop D CLK RESET_B Q VDD 0 ug_dfrq_1", f"cload Q 0 {LOAD_PF:g}p", *lines, ".end", ""])
    log = simulate(deck, {"cell.spice": flop}, FAILED, label)
    return {name.lower(): float(value) for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)", log, re.MULTILINE)
            if re.fullmatch(r"[-+.\deE]+", value)}


def table_entry(group, table, slew_ns, load_pf=None):
    """A Liberty table's entry on its index, by the index values."""
    found = single(group, table)
    index_1 = list(found.get_array("index_1")[0])
    values = found.get_array("values")
    if load_pf is None:
        return float(values[0][index_1.index(slew_ns)])
    return float(values[index_1.index(slew_ns)][list(found.get_array("index_2")[0]).index(load_pf)])


def test_leakage_of_a_stored_bit_by_transient(corner, flop, register):
    """The Liberty's operating points against the settled current of a transient that stored each bit."""
    vdd = corner.vdd
    liberty_pw = {str(group["when"]).strip('"'): float(group["value"]) for group in register.get_groups("leakage_power")}
    # Stored by a clock edge, then D low and CLK low. The stack nodes between series devices that are both
    # off keep the charge of the last clock edge for microseconds (at 50 ns the supply still drew 3 nA), so
    # the run holds the state for 200 us in steps of up to 2 us and reads the current over the last 50 us
    states = {"!D & !CLK & RESET_B & Q": 1, "!D & !CLK & RESET_B & !Q": 0}

    def settled(stored):
        sources = {"RESET_B": pwl([(0, 0), (1, 0), (1.05, vdd)]),
                   "D": pwl([(0, 0), (2, 0), (2.05, vdd * stored), (6, vdd * stored), (6.05, 0)]),
                   "CLK": pwl([(0, 0), (3, 0), (3.05, vdd), (5, vdd), (5.05, 0)])}
        lines = [".tran 0.05n 200u 0 2u", ".meas tran i_supply avg i(vsupply) from=150u to=200u",
                 ".meas tran i_reset avg i(vRESET_B) from=150u to=200u", ".meas tran q_end find v(Q) at=200u"]
        return run(corner, flop, f"ug_dfrq_1 holding {stored}", sources, lines, f"register_leakage_{stored}")

    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(states, pool.map(settled, states.values())))
    for state, stored in states.items():
        figures = found[state]
        assert abs(figures["q_end"] - vdd * stored) < 0.02 * vdd, f"{state}: Q did not hold its bit"
        measured_pw = -vdd * (figures["i_supply"] + figures["i_reset"]) * 1e12
        print(f"{state}: Liberty {liberty_pw[state]:.3f} pW, transient {measured_pw:.3f} pW")
        assert measured_pw == pytest.approx(liberty_pw[state], rel=LEAKAGE_SHARE)
    # The two states differ by more than the bound, so a swapped stored bit fails
    ratio = liberty_pw["!D & !CLK & RESET_B & Q"] / liberty_pw["!D & !CLK & RESET_B & !Q"]
    assert ratio > 1 + 2 * LEAKAGE_SHARE


def test_capture_energy_is_the_q_arc_plus_the_clock_edge(corner, flop, register):
    """One capturing edge from the supply against rise_power of Q from CLK plus CLK's own rise_power."""
    vdd = corner.vdd
    slew = SLEW_NS
    output = single(register, "pin", "Q")
    q_power = [group for group in output.get_groups("internal_power") if str(group["related_pin"]).strip('"') == "CLK"]
    assert len(q_power) == 1
    q_rise_fj = table_entry(q_power[0], "rise_power", slew, LOAD_PF) * 1e3
    clock_rise_fj = table_entry(single(single(register, "pin", "CLK"), "internal_power"), "rise_power", slew) * 1e3

    # Q cleared, D high from 2 ns, CLK rises at 5 ns: the window runs from 5 ns for 10 ns, and the settled
    # current of its last nanosecond stands for leakage
    sources = {"RESET_B": pwl([(0, 0), (1, 0), (1.05, vdd)]), "D": pwl([(0, 0), (2, 0), (2.05, vdd)]),
               "CLK": pwl([(0, 0), (5, 0), (5 + RAMP_NS, vdd)])}
    lines = [".tran 0.002n 15n 0 0.005n", ".meas tran charge integ i(vsupply) from=5n to=15n",
             ".meas tran tail avg i(vsupply) from=14n to=15n", ".meas tran q_end find v(Q) at=15n"]
    figures = run(corner, flop, "ug_dfrq_1 capturing a 1", sources, lines, "register_energy")
    assert abs(figures["q_end"] - vdd) < 0.02 * vdd
    # By hand, the load alone takes C_L * V^2 = 6 fF * (0.65 V)^2 = 2.54 fJ from the supply on Q's rise
    load_fj = LOAD_PF * vdd ** 2 * 1e3
    measured_fj = (-vdd * figures["charge"] + vdd * figures["tail"] * 10e-9) * 1e15 - load_fj
    liberty_fj = q_rise_fj + clock_rise_fj
    print(f"capturing edge: transient {measured_fj:.3f} fJ beyond leakage and load ({load_fj:.3f} fJ), Liberty "
          f"{q_rise_fj:.3f} fJ for Q plus {clock_rise_fj:.3f} fJ for CLK = {liberty_fj:.3f} fJ")
    assert abs(measured_fj - liberty_fj) <= ENERGY_SHARE * liberty_fj + ENERGY_FLOOR_FJ
    # Q alone, or the clock counted twice, lies outside the bound
    assert abs(measured_fj - q_rise_fj) > ENERGY_SHARE * liberty_fj + ENERGY_FLOOR_FJ
    assert abs(measured_fj - (q_rise_fj + 2 * clock_rise_fj)) > ENERGY_SHARE * liberty_fj + ENERGY_FLOOR_FJ
