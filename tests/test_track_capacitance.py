import pytest

from conftest import CASES
from ugvale.tiler.array import METAL2, METAL3, VIA1, VIA2
from ugvale.tiler.track_capacitance import (Coefficients, NetFigure, TrackCapacitanceError, capacitors, compare,
                                            hand_capacitance, kit_capacitance, link_nets, longest,
                                            net_capacitance, net_shapes, sidewall_capacitance, track_share)

TECH = CASES / "track_cap_extract.tech"
RULE = Coefficients(area=12.0, perimeter=30.0, sidewall=38.0, offset=-0.04)


# EXTRACTED NETLIST
def test_written_netlist_gives_its_sum():
    caps = capacitors((CASES / "track_cap_array.spice").read_text(), "ug_sipo_array")
    # VSS, VDD, RESET_B both ways, and the internal node on a continued line
    assert net_capacitance(caps, "Q0", "ug_sipo_array") == pytest.approx(0.40 + 0.30 + 0.50 + 0.10 + 0.25)
    assert net_capacitance(caps, "Q1", "ug_sipo_array") == pytest.approx(0.90)


def test_share_is_the_array_net_less_both_pins():
    array = capacitors((CASES / "track_cap_array.spice").read_text(), "ug_sipo_array")
    cell = capacitors((CASES / "track_cap_cell.spice").read_text(), "ug_dfrq_1")
    share = track_share(array, cell, "Q0", [("bit0", "Q"), ("bit1", "D")])
    assert share == pytest.approx(1.55 - (0.15 + 0.15 + 0.25) - (0.10 + 0.20))


def test_share_to_the_rails_alone():
    array = capacitors((CASES / "track_cap_array.spice").read_text(), "ug_sipo_array")
    cell = capacitors((CASES / "track_cap_cell.spice").read_text(), "ug_dfrq_1")
    share = track_share(array, cell, "Q0", [("bit0", "Q"), ("bit1", "D")], only=("VDD", "VSS"))
    assert share == pytest.approx(0.40 + 0.30 - (0.15 + 0.15) - 0.10)


def test_net_missing_from_the_netlist_fails():
    caps = capacitors((CASES / "track_cap_array.spice").read_text(), "ug_sipo_array")
    with pytest.raises(TrackCapacitanceError, match="no capacitor on net Q3"):
        net_capacitance(caps, "Q3", "ug_sipo_array")


def test_garbled_value_fails():
    with pytest.raises(TrackCapacitanceError, match="line 4 has no value"):
        capacitors((CASES / "track_cap_garbled.spice").read_text(), "ug_dfrq_1")


def test_capacitor_with_a_third_node_fails():
    text = ".subckt ug_dfrq_1 D Q\nC0 D Q VSS 1e-16\n.ends\n"
    with pytest.raises(TrackCapacitanceError, match="not a two-node capacitor"):
        capacitors(text, "ug_dfrq_1")


def test_other_subcircuit_fails():
    with pytest.raises(TrackCapacitanceError, match="no complete subcircuit"):
        capacitors((CASES / "track_cap_cell.spice").read_text(), "ug_sipo_array")


# KIT CAPACITANCE
def test_nominal_variant_is_read():
    coefficients, halo = kit_capacitance(TECH)
    assert coefficients[METAL2] == Coefficients(20.0, 35.0, 40.0, -0.03)
    assert coefficients[METAL3] == Coefficients(12.0, 30.0, 38.0, -0.04)
    assert halo == 8.0


def test_tech_file_without_metal3_fails():
    with pytest.raises(TrackCapacitanceError, match="no defaultareacap, defaultperimeter, defaultsidewall for Metal3"):
        kit_capacitance(CASES / "track_cap_no_metal3.tech")


def test_tech_file_in_lambda_fails(tmp_path):
    path = tmp_path / "lambda.tech"
    path.write_text(TECH.read_text().replace("units\tmicrons", "units\tlambda"))
    with pytest.raises(TrackCapacitanceError, match="units lambda"):
        kit_capacitance(path)


def test_garbled_tech_value_fails(tmp_path):
    path = tmp_path / "garbled.tech"
    path.write_text(TECH.read_text().replace("allm3 metal3 12.0", "allm3 metal3 1z.0"))
    with pytest.raises(TrackCapacitanceError, match="'1z.0' is not a number"):
        kit_capacitance(path)


def test_second_style_fails(tmp_path):
    path = tmp_path / "styles.tech"
    path.write_text(TECH.read_text().replace(" cscale 1\n", " cscale 1\n style other\n"))
    with pytest.raises(TrackCapacitanceError, match="a second extraction style"):
        kit_capacitance(path)


def test_missing_tech_file_fails(tmp_path):
    with pytest.raises(TrackCapacitanceError, match="no such file"):
        kit_capacitance(tmp_path / "absent.tech")


# HAND FIGURE
def test_lone_rectangle_is_area_and_perimeter():
    box = (0.0, 0.0, 4.0, 0.2)
    terms = hand_capacitance({METAL3: [box]}, {}, {METAL3: RULE}, 8.0)
    assert terms["Metal3", "area"] == pytest.approx(4.0 * 0.2 * 12.0)
    assert terms["Metal3", "perimeter"] == pytest.approx(2 * (4.0 + 0.2) * 30.0)
    assert terms["Metal3", "sidewall"] == 0.0


def test_parallel_neighbour_couples_over_the_shared_length():
    box, neighbour = (0.0, 0.0, 4.0, 0.2), (-1.0, 0.42, 3.0, 0.62)
    assert sidewall_capacitance(box, [neighbour], RULE, 8.0) == pytest.approx(38.0 * 3.0 / (0.22 - 0.04))


@pytest.mark.parametrize("order", [1, -1])
def test_nearer_neighbour_hides_the_farther(order):
    box = (0.0, 0.0, 4.0, 0.2)
    near, far = (1.0, 0.42, 2.0, 0.62), (0.0, 0.84, 4.0, 1.04)
    expected = 38.0 * 1.0 / (0.22 - 0.04) + 38.0 * 3.0 / (0.64 - 0.04)
    assert sidewall_capacitance(box, [near, far][::order], RULE, 8.0) == pytest.approx(expected)


def test_neighbour_beyond_the_halo_is_left_out():
    box = (0.0, 0.0, 4.0, 0.2)
    assert sidewall_capacitance(box, [(0.0, 8.3, 4.0, 8.5)], RULE, 8.0) == 0.0


def test_overlapping_boxes_of_one_net_fail():
    with pytest.raises(TrackCapacitanceError, match="overlap"):
        hand_capacitance({METAL3: [(0.0, 0.0, 4.0, 0.2), (3.0, 0.0, 6.0, 0.2)]}, {}, {METAL3: RULE}, 8.0)


def test_layer_without_kit_capacitance_fails():
    with pytest.raises(TrackCapacitanceError, match="no kit capacitance"):
        hand_capacitance({METAL2: [(0.0, 0.0, 0.2, 0.73)]}, {}, {METAL3: RULE}, 8.0)


# SHAPES OF ONE NET
def drop_shapes(x, track):
    return [(VIA1, (x - 0.095, track - 0.095, x + 0.095, track + 0.095)),
            (METAL2, (x - 0.1, track - 0.365, x + 0.1, track + 0.365)),
            (VIA2, (x - 0.095, track - 0.095, x + 0.095, track + 0.095))]


def test_shapes_take_the_net_of_their_pins():
    link = drop_shapes(1.0, 1.47) + drop_shapes(5.0, 1.47) + [(METAL3, (0.855, 1.37, 5.145, 1.57))]
    spine = drop_shapes(3.0, 1.89) + [(METAL3, (0.0, 1.79, 8.0, 1.99))]
    pins = {"Q0": [(0.9, 0.7, 1.1, 3.9), (4.9, 1.2, 5.1, 3.4)], "RESET_B": [(2.9, 1.2, 3.1, 3.4)]}
    by_net = net_shapes(spine + link, pins)
    assert sorted(by_net["Q0"]) == sorted(link)
    assert sorted(by_net["RESET_B"]) == sorted(spine)


def test_shapes_on_no_pin_fail():
    with pytest.raises(TrackCapacitanceError, match="no pin"):
        net_shapes(drop_shapes(1.0, 1.47), {"Q0": [(4.9, 1.2, 5.1, 3.4)]})


def test_link_nets_are_q_to_d():
    table = [("bit0", "D", "D"), ("bit0", "Q", "Q0"), ("bit1", "D", "Q0"), ("bit1", "Q", "Q1"),
             ("bit0", "CLK", "CLK"), ("bit1", "CLK", "CLK"), ("tap0", "VDD", "VDD")]
    assert link_nets(table) == {"Q0": [("bit0", "Q"), ("bit1", "D")]}


# COMPARISON
@pytest.mark.parametrize("extracted", [1.99, 0.51])
def test_ratio_inside_the_factor_passes(extracted):
    assert compare(1.0, extracted) == pytest.approx(extracted)


@pytest.mark.parametrize("extracted", [2.01, 0.49])
def test_ratio_past_the_factor_fails(extracted):
    with pytest.raises(TrackCapacitanceError, match="outside a factor of 2"):
        compare(1.0, extracted)


def test_negative_share_fails():
    with pytest.raises(TrackCapacitanceError, match="must both be positive"):
        compare(1.0, -0.2)


@pytest.mark.parametrize("order", [1, -1])
def test_longest_run_is_picked_in_either_order(order):
    short = NetFigure("Q0", ((0.0, 0.0, 3.41, 0.2),), (), {}, 1.0)
    long = NetFigure("Q3", ((0.0, 0.0, 4.37, 0.2),), (), {}, 1.0)
    assert longest([short, long][::order]).net == "Q3"
