import pytest

from conftest import CASES, ROOT
from ugvale.__main__ import main
from ugvale.characterise.glue import COUNTERPARTS
from ugvale.params import Corner
from ugvale.views import kit_compare
from ugvale.views.kit_compare import (PAIRS, PARTS, KitCompareError, fill, gate_arcs, gate_deck, gate_summary,
                                      leakage_summary, parse_gate, parse_register_leakage, parse_search,
                                      parse_timing, ratio, read_netlists, read_results, table, write_results)

VDD = 0.65
TT = Corner("tt", "tt", VDD, 25)
GRID = {"slew_ns": [0.02, 0.06, 0.18, 0.5, 1.4], "load_pf": [0.0005, 0.04], "settle_ns": 1.0,
        "settle_ns_per_pf": 250, "register_settle_ns": 2.5}
XOR_A = dict(gate_arcs(PARTS["ug_xor2_1"]))["A"]


def case(name):
    return (CASES / name).read_text()


def test_pairs_follow_the_counterparts():
    assert {ours.name: kit.name for ours, kit in PAIRS} == COUNTERPARTS


# PARSING
def test_gate_log_parses():
    found = parse_gate(case("kit_compare_gate.txt"), XOR_A, VDD, "case")
    assert found[0]["rise"]["delay"] == pytest.approx(1596.67)
    assert found[1]["fall"]["slew"] == pytest.approx(952.212)
    assert found[0]["rise"]["energy"] == pytest.approx(0.65 * 18.6673)
    assert found[0]["rise"]["pin"] == pytest.approx(4.1928 / 0.65)


def test_garbled_gate_line_fails():
    text = case("kit_compare_gate.txt").replace("1.59667E-09", "delay1")
    with pytest.raises(KitCompareError, match="unparsed line"):
        parse_gate(text, XOR_A, VDD, "case")


def test_short_gate_line_fails():
    text = case("kit_compare_gate.txt").replace(" 4.1928E-15 fall", " fall")
    with pytest.raises(KitCompareError, match="unparsed line"):
        parse_gate(text, XOR_A, VDD, "case")


def test_missing_side_state_fails():
    text = "\n".join(line for line in case("kit_compare_gate.txt").splitlines() if not line.startswith("RUN 1"))
    with pytest.raises(KitCompareError, match="1 side states have no RUN line"):
        parse_gate(text, XOR_A, VDD, "case")


@pytest.mark.parametrize("level, settled", [("0.6371", True), ("0.6369", False)])
def test_output_just_past_the_settling_band_fails(level, settled):
    # The band is 2% of 0.65 V, 13 mV
    text = case("kit_compare_gate.txt").replace(" 0.65 ", f" {level} ")
    if settled:
        parse_gate(text, XOR_A, VDD, "case")
    else:
        with pytest.raises(KitCompareError, match="not settled"):
            parse_gate(text, XOR_A, VDD, "case")


def test_register_timing_parses():
    figures = parse_timing(case("kit_compare_timing.txt"), VDD, "case")
    assert figures["clk_q_rise"][0] == pytest.approx(1734.56)
    assert figures["clk_q_fall"][0] == pytest.approx(1392.03)
    assert figures["cap_RESET_B"][0] == pytest.approx((3.17179 + 3.36098) / 2 / 0.65)


def test_register_timing_without_pins_fails():
    text = "\n".join(line for line in case("kit_compare_timing.txt").splitlines() if not line.startswith("PINS"))
    with pytest.raises(KitCompareError, match="no PINS line"):
        parse_timing(text, VDD, "case")


def test_garbled_register_timing_fails():
    with pytest.raises(KitCompareError, match="unparsed line"):
        parse_timing(case("kit_compare_timing.txt").replace("5.32091E-10", "failed"), VDD, "case")


def test_search_parses_the_pin_margin():
    assert parse_search(case("kit_compare_search.txt"), "setup_rise", "case") == pytest.approx((736.94, 1734.89))


def test_unmeasured_search_fails():
    text = case("kit_compare_search.txt") + "UNMEASURED the register still captures at a margin of -3e-9 s\n"
    with pytest.raises(KitCompareError, match="still captures"):
        parse_search(text, "setup_rise", "case")


def test_search_of_another_kind_fails():
    with pytest.raises(KitCompareError, match="unparsed line"):
        parse_search(case("kit_compare_search.txt"), "hold_rise", "case")


def test_search_without_result_fails():
    with pytest.raises(KitCompareError, match="no SEARCH line"):
        parse_search("Circuit: * nothing\n", "setup_rise", "case")


def test_register_leakage_parses_every_state():
    powers = parse_register_leakage(case("kit_compare_leakage.txt"), VDD, "case")
    assert len(powers) == 12
    assert powers["D=0 CLK=0 RESET_B=0 Q=0"] == pytest.approx(0.65 * 121.368 - 0.65 * 2.91706e-3 * 0, rel=1e-3)


def test_register_state_that_lost_its_bit_fails():
    text = case("kit_compare_leakage.txt").replace("STATE 2 0.65 ", "STATE 2 0.1 ")
    with pytest.raises(KitCompareError, match="state 2 settled with Q"):
        parse_register_leakage(text, VDD, "case")


def test_missing_register_state_fails():
    text = "\n".join(line for line in case("kit_compare_leakage.txt").splitlines() if not line.startswith("STATE 11"))
    with pytest.raises(KitCompareError, match="1 states have no STATE line"):
        parse_register_leakage(text, VDD, "case")


# WORST OF EVERY ARC
def _edges(rise_delay, fall_delay):
    edge = {"delay": 0.0, "slew": 1.0, "energy": 1.0, "pin": 2.0}
    return {"rise": {**edge, "delay": rise_delay}, "fall": {**edge, "delay": fall_delay}}


@pytest.mark.parametrize("first, second, arc", [(300.0, 200.0, "A0 (A1=0 S=0)"), (200.0, 300.0, "S (A0=1 A1=0)")])
def test_worst_delay_names_its_arc_in_either_order(first, second, arc):
    runs = {"A0": {(("A1", 0), ("S", 0)): _edges(first, 100.0)},
            "S": {(("A0", 1), ("A1", 0)): _edges(second, 100.0)}}
    figures = gate_summary(PARTS["ug_mux2_1"], runs)
    assert figures["delay_rise"] == (300.0, arc)


@pytest.mark.parametrize("powers, state", [({"A=0": 12.0, "A=1": 15.0}, "A=1"), ({"A=0": 15.0, "A=1": 12.0}, "A=0")])
def test_worst_leakage_state_in_either_order(powers, state):
    figures = leakage_summary(powers, "case")
    assert figures["leakage_worst"] == (15.0, state)
    assert figures["leakage_mean"][0] == pytest.approx(13.5)


def test_no_leakage_state_fails():
    with pytest.raises(KitCompareError, match="no leakage state"):
        leakage_summary({}, "case")


# DECKS
def test_missing_netlist_fails(tmp_path):
    with pytest.raises(KitCompareError, match="no extracted netlist"):
        read_netlists(tmp_path, [PARTS["ug_inv_1"]])


def test_netlist_without_the_cell_fails():
    netlists = {"ug_inv_1": (CASES / "garbled_mux2.spice").read_text()}
    with pytest.raises(KitCompareError, match="no subcircuit ug_inv_1"):
        gate_deck(PARTS["ug_inv_1"], "A", ((),), TT, GRID, netlists, drive="ramp", load=0.01)


def test_template_value_missing_fails():
    with pytest.raises(KitCompareError, match="no value for load"):
        fill("cload out 0 {{load}}", {})


def test_gate_deck_drives_the_pin_and_loads_four_copies():
    netlist = ".subckt ug_inv_1 A Y VDD VSS\n.ends\n"
    deck, files, _ = gate_deck(PARTS["ug_inv_1"], "A", ((),), TT, GRID, {"ug_inv_1": netlist})
    assert "xdut in out vdd_dut 0 ug_inv_1" in deck
    assert "xdriver ramp drive vdd 0 ug_inv_1" in deck
    assert sum(line.startswith("xload") for line in deck.splitlines()) == 4
    assert "{{" not in deck and list(files) == ["ug_inv_1.spice"]


# TABLES
RESULTS = {("tt", "ug_inv_1", "area"): (6.65, "LEF"), ("tt", "sg13g2_inv_1", "area"): (5.44, "LEF")}


def test_ratio_against_zero_or_negative_is_left_out():
    assert ratio(2.0, 1.0) == "2.00"
    assert ratio(1.0, 2.0) == "0.50"
    assert ratio(1.0, 0.0) == "--"
    assert ratio(0.0, 1.0) == "--"
    assert ratio(-0.1, -0.2) == "--"


def test_missing_kit_figure_fails():
    with pytest.raises(KitCompareError, match="no cap_A of sg13g2_inv_1 at tt"):
        table({**RESULTS, ("tt", "ug_inv_1", "cap_A"): (3.66, "A")}, *PAIRS[0], corners=("tt",))


def test_missing_own_figure_fails():
    with pytest.raises(KitCompareError, match="no area of ug_inv_1 at tt"):
        table({("tt", "sg13g2_inv_1", "area"): (5.44, "LEF")}, *PAIRS[0], corners=("tt",))


def test_results_round_trip(tmp_path):
    rows = [{"corner": "tt", "cell": "ug_inv_1", "figure": "area", "value": 6.6528, "arc": "LEF"}]
    path = tmp_path / "results.csv"
    path.write_text(write_results(rows, "abc1234", {"decks": 1, "seconds": 2.0, "workers": 3}))
    header, results = read_results(path)
    assert "abc1234" in header
    assert results[("tt", "ug_inv_1", "area")] == (6.6528, "LEF")


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("# Written by ugvale.views.kit_compare\ncorner,cell,figure,value,arc\ntt,ug_inv_1,area,six,LEF\n")
    with pytest.raises(KitCompareError, match="line 3 is garbled"):
        read_results(path)


def test_results_without_generator_line_fail(tmp_path):
    path = tmp_path / "results.csv"
    path.write_text("corner,cell,figure,value,arc\n")
    with pytest.raises(KitCompareError, match="does not name its generator"):
        read_results(path)


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(KitCompareError, match="no results file"):
        read_results(tmp_path / "kit_comparison.csv")


def test_document_follows_the_committed_results(tmp_path):
    (tmp_path / "kit_comparison.csv").write_text((ROOT / "doc" / "kit_comparison.csv").read_text())
    assert main(["compare", "--doc-only", "--doc", str(tmp_path)]) == 0
    assert (tmp_path / "kit_comparison.rst").read_text() == (ROOT / "doc" / "kit_comparison.rst").read_text()


def test_document_without_results_fails(tmp_path):
    assert main(["compare", "--doc-only", "--doc", str(tmp_path)]) == 2
    assert not (tmp_path / "kit_comparison.rst").exists()
    assert kit_compare.WORKERS <= 3
