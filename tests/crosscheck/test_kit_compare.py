import json
from pathlib import Path

import pytest

from ugvale.characterise.settings import load_grids
from ugvale.params import load_sizing
from ugvale.spice import simulate
from ugvale.views.kit_compare import PARTS, KitCompareError, gate_arcs, gate_deck, parse_gate, read_netlists

ROOT = Path(__file__).resolve().parents[2]
REPORT = ROOT / "build" / "signoff" / "ugvale" / "report.json"
FAILED = ROOT / "build" / "crosscheck" / "failed"
EXTRA_PF = 0.010        # 10 fF, about two and a half inverter inputs
ENERGY_SHARE = 0.15     # a factor of 2 or the other edge's energy falls far outside
DELAY_SHARE = 0.05
DELAY_PS = 2.0


@pytest.fixture(scope="module")
def setting():
    corner = load_sizing().corners["tt"]
    grid = load_grids(["tt"])["tt"]
    inverter = PARTS["ug_inv_1"]
    try:
        netlists = read_netlists(ROOT / "build" / "extracted", [inverter])
    except KitCompareError as error:
        pytest.fail(str(error), pytrace=False)
    return inverter, corner, grid, netlists


def run_inverter(setting, label, **options):
    inverter, corner, grid, netlists = setting
    states = dict(gate_arcs(inverter))["A"]
    deck, files, _ = gate_deck(inverter, "A", states, corner, grid, netlists, **options)
    return parse_gate(simulate(deck, files, FAILED, label), states, corner.vdd, label)[0]


def test_energy_grows_by_the_extra_load(setting):
    vdd = setting[1].vdd
    plain = run_inverter(setting, "kit_compare/energy_plain")
    loaded = run_inverter(setting, "kit_compare/energy_loaded", extra_pf=EXTRA_PF)

    # By hand: C V^2 = 10 fF * (0.65 V)^2 = 4.225 fJ, drawn from the supply only when Y rises
    expected_fj = EXTRA_PF * 1e3 * vdd ** 2
    rise_fj = loaded["rise"]["energy"] - plain["rise"]["energy"]
    fall_fj = loaded["fall"]["energy"] - plain["fall"]["energy"]
    print(f"supply energy growth with {EXTRA_PF * 1e3:g} fF: rise {rise_fj:.3f} fJ, fall {fall_fj:.3f} fJ, "
          f"C V^2 {expected_fj:.3f} fJ")
    assert abs(rise_fj - expected_fj) <= ENERGY_SHARE * expected_fj
    assert abs(fall_fj) <= ENERGY_SHARE * expected_fj


def arcs_items(report_path):
    """Slew, load and ngspice delay of every delay item of ug_inv_1 in signoff's arcs check."""
    if not report_path.is_file():
        pytest.fail(f"{report_path} missing; run signoff run signoff/ugvale.toml --only arcs after make lib",
                    pytrace=False)
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"{report_path}: not JSON ({error})", pytrace=False)
    checks = [check for check in report.get("checks", []) if check.get("name") == "arcs"]
    if len(checks) != 1:
        pytest.fail(f"{report_path}: {len(checks)} arcs checks, not one", pytrace=False)
    items = []
    for item in checks[0].get("items", []):
        name = str(item.get("item", item.get("name", "")))
        if not name.startswith("ug_inv_1/tt/") or "cell_" not in name:
            continue
        try:
            items.append((name, float(item["slew_ns"]), float(item["load_pf"]), float(item["ngspice_ps"])))
        except (KeyError, TypeError, ValueError):
            pytest.fail(f"{report_path}: arcs item {name} lacks slew_ns, load_pf or ngspice_ps", pytrace=False)
    if not items:
        pytest.fail(f"{report_path}: no delay item of ug_inv_1 at tt in the arcs check", pytrace=False)
    return items


def test_inverter_delay_against_signoff_arcs(setting):
    for name, slew_ns, load_pf, signoff_ps in arcs_items(REPORT):
        found = run_inverter(setting, f"kit_compare/arcs_{slew_ns:g}_{load_pf:g}", drive="ramp", load=load_pf,
                             slew_ns=slew_ns)
        edge = "rise" if "cell_rise" in name else "fall"
        ours_ps = found[edge]["delay"]
        print(f"{name}: slew {slew_ns:g} ns, load {load_pf:g} pF, signoff {signoff_ps:.1f} ps, bench {ours_ps:.1f} ps")
        assert abs(ours_ps - signoff_ps) <= max(DELAY_SHARE * signoff_ps, DELAY_PS)


def test_missing_report_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        arcs_items(tmp_path / "report.json")


def test_report_without_inverter_items_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": [{"name": "arcs", "items": [{"item": "ug_mux2_1/tt/cell_rise"}]}]}))
    with pytest.raises(pytest.fail.Exception, match="no delay item of ug_inv_1"):
        arcs_items(path)
