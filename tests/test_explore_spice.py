import multiprocessing
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor

import pytest

from conftest import CASES
from ugvale.explore import gates, spice
from ugvale.explore.gates import Condition, Pair
from ugvale.explore.spice import kit_cells, parse
from ugvale.spice import SpiceError, run_folder
from ugvale.params import ParamsError

TT = Condition("tt", 0.65, 25)
SWEEP_PAIR = Pair(0.78, 1.10)


# LOG PARSING
def test_parse_reads_measures_and_failed_ones():
    log = "\n".join([
        "Stack = 0 bytes.",
        "  Measurements for Transient Analysis",
        "d_a_fall            =  2.856370e-10 targ=  1.465664e-09 trig=  1.180027e-09",
        " .meas tran y_end find v(y) at=    9.0e-09    failed!",
        "q_a_rise            =   -1.11334e-14 from=  5.00000e-09 to=  9.00000e-09",
        "Total analysis time (seconds) = 0.57",
        "Stack = 0 bytes.",
    ])
    figures, missed = parse(log)
    assert figures == {"d_a_fall": 2.856370e-10, "q_a_rise": -1.11334e-14}
    assert missed == {"y_end"}


def test_parse_of_a_log_without_measures_finds_none():
    assert parse("garbled\x00 output = ten\n") == ({}, set())


# FAILED RUNS
def test_garbled_netlist_fails():
    with pytest.raises(SpiceError, match="ngspice failed"):
        spice.run(CASES / "garbled.sp", spice.corner_lines("tt", 25) + [".param vdd=0.65"])


def test_crashed_ngspice_fails(tmp_path, monkeypatch):
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'segmentation fault'\nexit 139\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}{os.pathsep}{os.environ['PATH']}")
    with pytest.raises(SpiceError, match="exit 139"):
        gates.measure("inv", TT, 0.13, SWEEP_PAIR, 5e-9)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SpiceError, match="ngspice is not on PATH"):
        gates.measure("inv", TT, 0.13, SWEEP_PAIR, 5e-9)


def test_missing_model_set_up_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SpiceError, match="no ngspice set-up"):
        gates.measure("inv", TT, 0.13, SWEEP_PAIR, 5e-9)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ParamsError, match="not found under PDK_ROOT"):
        gates.measure("inv", TT, 0.13, SWEEP_PAIR, 5e-9)


def test_missing_bench_fails(tmp_path):
    with pytest.raises(SpiceError, match="no bench"):
        spice.run(tmp_path / "none.sp", [])


def test_kit_cells_take_the_length():
    text = kit_cells(["sg13g2_buf_1"], 0.18)
    assert text.count(" l=180.0n") == 4
    assert "130.00n" not in text
    with pytest.raises(SpiceError, match="no subcircuit sg13g2_nothing_1"):
        kit_cells(["sg13g2_nothing_1"], 0.13)


# SETTLING
def levels(final, early, driven, edge="a_rise"):
    settled = {"d_a_fall": 1e-10, "y_a_fall": 0.0, "y_a_fall_early": 0.0, "in_a_fall": 1.0}
    return gates._levels("inv", {**settled, f"d_{edge}": 1e-10, f"y_{edge}": final,
                                 f"y_{edge}_early": early, f"in_{edge}": driven}, 1.0)[0]


@pytest.mark.parametrize("final, early, driven, state", [
    (0.95, 0.95, 0.0, "settled"),
    (0.89, 0.89, 0.0, "wrong"),
    (0.95, 0.93, 0.0, "moving"),
    (0.95, 0.95, 0.11, "wrong"),
])
def test_settling_states(final, early, driven, state):
    assert levels(final, early, driven) == state


def test_settling_without_its_measures_fails():
    with pytest.raises(SpiceError, match="printed no y_a_fall_early"):
        gates._levels("inv", {"d_a_fall": 1e-10, "y_a_fall": 0.0, "in_a_fall": 1.0,
                              "d_a_rise": 1e-10, "y_a_rise": 0.9, "y_a_rise_early": 0.9, "in_a_rise": 0.0}, 1.0)


def test_edge_that_never_crossed_is_still_moving():
    figures = {"d_a_fall": 1e-10, "y_a_fall": 0.0, "y_a_fall_early": 0.0, "in_a_fall": 1.0,
               "y_a_rise": 0.0, "y_a_rise_early": 0.0, "in_a_rise": 0.0}
    assert gates._levels("inv", figures, 1.0) == ("moving", "a_rise: output never crossed mid-supply in its phase")


# CROSS-CHECKS
def test_energy_against_c_v_squared():
    """Rising output of the inverter into a 20 fF capacitor.

    The inverter's own output capacitance is taken by hand from the kit's model cards at zero
    bias: drain area and sidewall junctions 0.78 fF, and gate-drain overlap 0.88 fF, counted
    twice because the input swings against the output. That is 22.5 fF in all.
    """
    result = gates.measure("inv", TT, 0.13, SWEEP_PAIR, 5e-9, deck=CASES / "inv_cload.sp")
    assert result.functional
    hand = 22.5e-15 * 0.65 ** 2
    assert result.energies["a_rise"] == pytest.approx(hand, rel=0.12)
    assert abs(result.energies["a_fall"]) < 0.1 * hand


def test_delay_against_a_second_simulation(tmp_path):
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    shutil.copy(os.path.join(kit, "libs.tech", "ngspice", ".spiceinit"), tmp_path / ".spiceinit")
    shutil.copy(CASES / "inv_fo4_second.sp", tmp_path)
    output = subprocess.run(["ngspice", "-b", "inv_fo4_second.sp"], cwd=tmp_path, capture_output=True,
                            text=True, env=dict(os.environ, PDK="ihp-sg13g2"), timeout=600).stdout
    second = {line.split()[0]: float(line.split()[2]) for line in output.splitlines()
              if line.startswith(("fall ", "rise "))}
    assert set(second) == {"fall", "rise"}
    result = gates.measure("inv", TT, 0.13, SWEEP_PAIR, 5e-9)
    assert result.delays["a_fall"] == pytest.approx(second["fall"], rel=0.03)
    assert result.delays["a_rise"] == pytest.approx(second["rise"], rel=0.03)


# RUN FOLDERS
def _child_folder():
    return str(run_folder())


def test_forked_worker_gets_a_run_folder_of_its_own():
    parent = run_folder()
    with ProcessPoolExecutor(max_workers=1, mp_context=multiprocessing.get_context("fork")) as pool:
        child = pool.submit(_child_folder).result()
    assert child != str(parent)
    assert run_folder() == parent
