import json

from conftest import ROOT
from ugvale.explore import report
from ugvale.explore.gates import Condition, GateResult, Pair
from ugvale.explore.path import PathEdge
from ugvale.explore.search import Bounds, Search, Step

CIRCUITS = ("inv", "nand2", "nor2")


def gate(circuit, vdd, delay, functional=True):
    result = GateResult(circuit, Condition("tt", vdd, 25.0), 0.13, Pair(0.78, 0.88), functional)
    if functional:
        result.delays = {"a_rise": delay, "a_fall": delay * 0.9}
        result.energies = {"a_rise": 5e-15 * vdd ** 2, "a_fall": -1e-17}
    else:
        result.reason = "a_rise: output settled at 0.300 V, more than 10% from its rail"
    return result


def edges(path_s):
    return [PathEdge(True, path_s=path_s, launch_s=path_s / 3, mux_s=path_s / 6),
            PathEdge(False, path_s=path_s * 0.9, launch_s=path_s / 3, mux_s=path_s / 6)]


def records():
    grid = (0.70, 0.65, 0.60)
    chains = {}
    for process, temp in (("tt", 25.0), ("ss", -40.0), ("ss", 125.0)):
        for circuit in CIRCUITS:
            chain = [(vdd, gate(circuit, vdd, 3e-10 / vdd)) for vdd in grid]
            chain.append((0.55, gate(circuit, 0.55, 6e-10, functional=process == "tt")))
            chains[(process, temp, circuit)] = chain
    paths = {vdd: {-40.0: edges(30e-9 / vdd), 125.0: edges(8e-9 / vdd)} for vdd in grid}
    found = Search("nor2", Bounds(0.78, {"nmos": 1.53, "pmos": 1.53}, True, ("ug_inv_1",)), "count",
                   "the iteration limit of 2 was reached",
                   [Step(Pair(0.78, 0.78), 1.5e-9, 1e-9), Step(Pair(0.78, 0.83), 1.4e-9, 1e-9, "note")])
    widths = {circuit: found for circuit in CIRCUITS}
    entry = {"wn_um": 0.78, "wp_um": 0.83, "fingers": 1, "rise_over_fall": 1.4, "search": "count"}
    return {
        "sweep": {"chains": chains, "floor": 0.60, "floor_is_bound": False, "paths": paths},
        "lengths": {0.13: {circuit: gate(circuit, 0.65, 4e-10) for circuit in CIRCUITS}},
        "length_paths": {0.13: paths[0.65]},
        "widths": widths, "fast_paths": paths[0.70], "runs": 42, "revision": "abc1234", "seconds": 12.0, "budget_ns": 50.0,
        "choice": {"vdd": 0.65, "l_um": 0.13, "widths": {circuit: entry for circuit in CIRCUITS},
                   "corners": {"tt": ("tt", 0.65, 25.0), "ss": ("ss", 0.585, -40.0), "ff": ("ff", 0.715, 125.0)},
                   "supply": {"rule": "sweep", "functional_floor_v": 0.60, "path_ns": {"ss_m40C": 46.2}},
                   "length_scores": {"0.13": 1.0}},
    }


def test_figures_name_the_run_and_the_choice():
    text = report.figures_text(records())
    assert text.startswith(".. Written by ugvale explore")
    assert "at revision abc1234, 42 ngspice runs" in text
    assert "The functional floor is 0.60 V." in text
    assert "NAND2 stops" in text
    assert "V_C is 0.65 V, chosen by the sweep." in text
    assert "the iteration limit of 2 was reached" in text
    assert "   * - 0.65\n" in text


def test_records_are_plain_json():
    text = json.dumps(report.plain(records()))
    assert '"ss -40.0 inv"' in text
    assert '"worst_delay"' in text


def test_plot_is_written(tmp_path):
    report.plot(records(), tmp_path / "sweep.png")
    assert (tmp_path / "sweep.png").read_bytes()[:4] == b"\x89PNG"


def test_revision_is_text():
    found = report.revision()
    assert isinstance(found, str)
    if (ROOT / ".git").exists():
        assert found and not found.startswith(("b'", 'b"')) and found != "no git revision"


def test_figures_name_the_revision_as_text():
    found = report.revision()
    first = report.figures_text({**records(), "revision": found}).splitlines()[0]
    assert isinstance(found, str)
    assert first == f".. Written by ugvale explore (make explore) at revision {found}, do not edit"
    assert "b'" not in first
