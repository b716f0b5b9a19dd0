import pytest

from .conftest import FAILED, ROOT, figures
from ugvale.cells.fill import check_rail_capacitance, rail_capacitance
from ugvale.cells.table import FILL_SITES, CellError
from ugvale.params import load_sizing
from ugvale.spice import simulate

BENCH = ROOT / "benches" / "fill_ties.sp"


@pytest.fixture(scope="module")
def netlists():
    found = {}
    for name in FILL_SITES:
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        if not path.is_file():
            pytest.fail(f"{path.relative_to(ROOT)} missing; run make lib first", pytrace=False)
        found[name] = path.read_text()
    return found


@pytest.fixture(scope="module")
def bench(netlists):
    """The sign-off bench of the fills at tt, run on their extracted netlists."""
    title, *body = BENCH.read_text().splitlines()
    vdd = load_sizing().corners["tt"].vdd
    deck = "\n".join([title, f".param vdd={vdd:g}", *(f".include {name}.spice" for name in netlists), *body, ""])
    log = simulate(deck, {f"{name}.spice": text for name, text in netlists.items()}, FAILED, "fill_ties")
    return figures(log, [f"fill_{sites}_rail_cap_ff" for sites in FILL_SITES.values()])


@pytest.mark.parametrize("name", sorted(FILL_SITES))
def test_bench_rail_capacitance_is_the_netlist_s(name, netlists, bench):
    bench_ff = bench[f"fill_{FILL_SITES[name]}_rail_cap_ff"]
    try:
        netlist_ff = rail_capacitance(netlists[name], name)
        check_rail_capacitance(name, bench_ff, netlist_ff)
    except CellError as error:
        pytest.fail(str(error), pytrace=False)
    print(f"{name}: {bench_ff:.4f} fF from the bench, {netlist_ff:.4f} fF in the extracted netlist")
