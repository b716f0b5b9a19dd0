import re

import pytest

from .conftest import FAILED, ROOT, figures
from ugvale.cells.fill import check_rail_capacitance, rail_capacitance
from ugvale.cells.table import CellError
from ugvale.params import load_sizing
from ugvale.spice import simulate

BENCH = ROOT / "benches" / "tap_ties.sp"
NETLIST = ROOT / "build" / "extracted" / "ug_tap.spice"
NAME = "ug_tap"


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST.relative_to(ROOT)} missing; run make extract first", pytrace=False)
    return NETLIST.read_text()


def run(bench_text, netlist, label):
    """The sign-off bench of the tap at tt on one netlist, and its rail capacitance in fF."""
    title, *body = bench_text.splitlines()
    vdd = load_sizing().corners["tt"].vdd
    deck = "\n".join([title, f".param vdd={vdd:g}", f".include {NAME}.spice", *body, ""])
    log = simulate(deck, {f"{NAME}.spice": netlist}, FAILED, label)
    return figures(log, ["rail_cap_ff"])["rail_cap_ff"]


def changed(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def test_bench_rail_capacitance_equals_the_netlist(netlist):
    bench_ff = run(BENCH.read_text(), netlist, "tap_ties")
    try:
        netlist_ff = rail_capacitance(netlist, NAME)
        check_rail_capacitance(NAME, bench_ff, netlist_ff)
    except CellError as error:
        pytest.fail(str(error), pytrace=False)
    print(f"{NAME}: {bench_ff:.4f} fF from the bench, {netlist_ff:.4f} fF in the extracted netlist")


# MUTANTS
def test_bench_with_the_rail_capacitance_doubled_fails(netlist):
    netlist_ff = rail_capacitance(netlist, NAME)
    doubled = re.sub(r"^(C\S*\s+\S+\s+\S+\s+)(\S+)$", lambda match: f"{match.group(1)}{2 * float(match.group(2)):g}",
                     netlist, flags=re.MULTILINE)
    bench_ff = run(BENCH.read_text(), doubled, "tap_ties_doubled")
    print(f"{NAME} with every capacitor doubled: {bench_ff:.4f} fF from the bench")
    with pytest.raises(CellError, match="apart"):
        check_rail_capacitance(NAME, bench_ff, netlist_ff)


def test_bench_that_averages_the_charge_fails(netlist):
    bench = changed(BENCH.read_text(), "meas tran charge integ", "meas tran charge avg")
    bench_ff = run(bench, netlist, "tap_ties_averaged")
    print(f"{NAME} with the charge averaged: {bench_ff:.4g} fF from the bench")
    with pytest.raises(CellError, match="apart"):
        check_rail_capacitance(NAME, bench_ff, rail_capacitance(netlist, NAME))
