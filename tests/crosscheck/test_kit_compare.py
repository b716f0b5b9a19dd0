import json
import re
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


# Only the library's driver edge is read, which the bench puts on the pin of its device-under-test part
ITEM = re.compile(r"the table gives [\d.]+ ps at slew ([\d.]+) (ps|ns) \(models\.waveform\), load ([\d.]+) fF; "
                  r"ngspice ([\d.]+) ps$")


def arcs_items(report_path):
    """Output edge, slew, load and ngspice delay of every delay item of ug_inv_1 at tt in signoff's arcs check."""
    if not report_path.is_file():
        pytest.fail(f"{report_path} missing; run signoff run signoff/ugvale.toml --only arcs after make lib",
                    pytrace=False)
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        pytest.fail(f"{report_path}: not JSON ({error})", pytrace=False)
    checks = report.get("checks")
    if not isinstance(checks, dict) or "arcs" not in checks:
        pytest.fail(f"{report_path}: no arcs check", pytrace=False)
    items = []
    for item in checks["arcs"].get("items", []):
        name = str(item.get("name", ""))
        if not name.startswith("ug_inv_1/tt/delay/"):
            continue
        match = ITEM.search(str(item.get("text", "")))
        if not match:
            pytest.fail(f"{report_path}: arcs item {name} has no slew, load and ngspice delay: "
                        f"{item.get('text')!r}", pytrace=False)
        slew, unit, load_ff, ngspice_ps = match.groups()
        slew_ns = float(slew) * (1e-3 if unit == "ps" else 1.0)
        edge = name.split("/")[4] if len(name.split("/")) > 4 else ""
        if edge not in ("rise", "fall"):
            pytest.fail(f"{report_path}: arcs item {name} names no output edge", pytrace=False)
        items.append((name, edge, slew_ns, float(load_ff) * 1e-3, float(ngspice_ps)))
    if not items:
        pytest.fail(f"{report_path}: no delay item of ug_inv_1 at tt in the arcs check", pytrace=False)
    return items


def test_inverter_delay_against_signoff_arcs(setting):
    misses = []
    for name, edge, slew_ns, load_pf, signoff_ps in arcs_items(REPORT):
        found = run_inverter(setting, f"kit_compare/arcs_{slew_ns:g}_{load_pf:g}", drive="edge", load=load_pf,
                             slew_ns=slew_ns)
        bench_ps = found[edge]["delay"]
        print(f"{name}: slew {slew_ns * 1e3:g} ps, load {load_pf * 1e3:g} fF, signoff {signoff_ps:.1f} ps, "
              f"bench {bench_ps:.1f} ps")
        if abs(bench_ps - signoff_ps) > max(DELAY_SHARE * signoff_ps, DELAY_PS):
            misses.append(name)
    assert not misses


def test_missing_report_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="missing"):
        arcs_items(tmp_path / "report.json")


def test_report_without_inverter_items_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"checks": {"arcs": {"items": [{"name": "ug_mux2_1/tt/delay/A0-X/rise", "text": ""}]}}}))
    with pytest.raises(pytest.fail.Exception, match="no delay item of ug_inv_1"):
        arcs_items(path)


def test_item_without_figures_fails(tmp_path):
    path = tmp_path / "report.json"
    text = "the table gives 328 ps at slew 20 ps (a measured edge), load 16 fF; ngspice 328.6 ps"
    path.write_text(json.dumps({"checks": {"arcs": {"items": [{"name": "ug_inv_1/tt/delay/A-Y/fall", "text": text}]}}}))
    with pytest.raises(pytest.fail.Exception, match="has no slew, load and ngspice delay"):
        arcs_items(path)
