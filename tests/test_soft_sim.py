import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from ugvale.soft.sim import SAMPLES, check, check_prbs, expected, parse, run_checks, simulate
from ugvale.soft.prbs import prbs7
from ugvale.soft.synth import SoftError, synthesise


def lines(prbs, serial, parallel):
    return "\n".join(f"sample {index} {bits[0]} {bits[1]} {bits[2]}"
                     for index, bits in enumerate(zip(prbs, serial, parallel)))


# GATE-LEVEL SIMULATION
def test_synthesised_block_matches_at_every_sample(tmp_path):
    netlist = tmp_path / "ug_frame_soft.v"
    synthesise(netlist, work=tmp_path / "synth")
    run_checks(netlist, work=tmp_path / "sim")
    text = (tmp_path / "sim" / "bench.out").read_text()
    assert "sample 0 1 0 00000000" in text
    assert "sample 8 0 0 11000101" in text


def test_feedback_from_stage_5_is_found(tmp_path):
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(CASES / "prbs_stage5_feedback.patch")],
                   check=True)
    netlist = tmp_path / "ug_frame_soft.v"
    synthesise(netlist, rtl=[tmp_path / "rtl" / "ug_frame_soft.v"], work=tmp_path / "synth")
    with pytest.raises(SoftError, match=r"PRBS differs from the reference .* first at bit 12.*"
                                        r"y\[n\] \^ y\[n-6\] \^ y\[n-7\] is 1"):
        run_checks(netlist, work=tmp_path / "sim")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SoftError, match="no netlist at"):
        simulate(tmp_path / "none.v", work=tmp_path / "sim")


def test_netlist_with_an_unknown_cell_fails(tmp_path):
    netlist = tmp_path / "ug_frame_soft.v"
    netlist.write_text("module ug_frame_soft(CLK);\n  input CLK;\n  ug_nand2_1 gate (.A(CLK));\nendmodule\n")
    with pytest.raises(SoftError, match="iverilog failed"):
        simulate(netlist, work=tmp_path / "sim")


# CHECKS
def test_expected_outputs_pass():
    prbs, serial, parallel = expected()
    assert check(parse(lines(prbs, serial, parallel))) == []


@pytest.mark.parametrize("position, output, message", [
    (40, 0, "PRBS differs from the reference at 1 of 134 bits, first at bit 40"),
    (SAMPLES - 1, 0, "PRBS differs from the reference at 1 of 134 bits, first at bit 133"),
    (3, 1, "PISO_SO differs at 1 samples, first at sample 3"),
    (8, 2, "SIPO_Q differs at 1 samples, first at sample 8"),
])
def test_one_wrong_bit_is_found(position, output, message):
    columns = [list(column) for column in expected()]
    value = columns[output][position]
    columns[output][position] = 1 - value if output < 2 else value[::-1]
    failures = check(parse(lines(*columns)))
    assert any(failure.startswith(message) for failure in failures), failures


def test_recurrence_is_checked_apart_from_the_reference():
    reference = expected()[0]
    failures = check_prbs(prbs7(SAMPLES + 1)[1:], reference)
    assert len(failures) == 1 and failures[0].startswith("PRBS differs")
    inverted = [1 - bit for bit in reference]
    failures = check_prbs(inverted, inverted)
    assert len(failures) == 1 and failures[0].startswith("y[n] ^ y[n-6] ^ y[n-7] is 1 at 127 of 127")


def test_short_stream_fails():
    reference = expected()[0]
    failures = check_prbs(reference[:133], reference)
    assert "PRBS stream has 133 bits, the reference 134" in failures
    assert "PRBS recurrence checked over 126 positions, less than the period 127" in failures
    assert check_prbs(reference[:134], reference[:134]) == []


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("sample 5 1 0", "sample 5 x 0", 1), "unreadable or unknown sample line"),
    (lambda text: text.rsplit("\n", 1)[0], "gave 133 samples, not 134"),
    (lambda text: text.replace("sample 7 ", "sample 70 ", 1), "sample 70 out of order after 7"),
    (lambda text: "", "gave 0 samples"),
])
def test_garbled_simulation_output_fails(damage, message):
    text = lines(*expected())
    with pytest.raises(SoftError, match=message):
        parse(damage(text))
