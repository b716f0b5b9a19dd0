import klayout.db as db
import pytest

from conftest import CASES
from test_generator import BODY_LABELS, PIN_LAYER, boxes, labels
from ugvale.cells.fill import (RAIL_CAP_TOLERANCE, check_rail_capacitance, fill_geometry, fill_schematic,
                               generate_fill, rail_capacitance)
from ugvale.cells.generate import PR_BOUNDARY, device_band, generate
from ugvale.cells.table import CENTRAL_CELLS, FILL_SITES, FILLS, CellError
from ugvale.cells.tap import ACTIV, CONTACT, NWELL, PSD
from ugvale.params import load_canvas, load_sizing
from ugvale.views.verilog import write_verilog

GATPOLY = (5, 0)
LIBERTY = CASES / "specify_tt.lib"
RAILS_FF = (3.55e-18 + 3.91e-18 + 5.553e-17) * 1e15


@pytest.fixture(scope="module", params=sorted(FILLS))
def fill(request, tmp_path_factory):
    gds = tmp_path_factory.mktemp("fill") / f"{request.param}.gds"
    size = generate_fill(request.param, load_canvas(), load_sizing().l, gds)
    return request.param, size, gds


@pytest.fixture(scope="module", params=sorted(CENTRAL_CELLS))
def row_cell(request, tmp_path_factory):
    gds = tmp_path_factory.mktemp("row") / f"{request.param}.gds"
    size = generate(CENTRAL_CELLS[request.param], load_canvas(), load_sizing(), gds)
    return size[0], gds


def merged(gds, layer):
    region = db.Region()
    for box in boxes(gds, layer):
        region.insert(box.to_itype(0.001))
    return [polygon.bbox().to_dtype(0.001) for polygon in region.merged().each()]


def reach(box, width):
    """Bottom, top and reach past the left and the right side of a box, in um."""
    return tuple(round(value, 4) for value in (box.bottom, box.top, -box.left, box.right - width))


# DRAWING
def test_labels_match_pin_table(fill):
    name, _, gds = fill
    top, found = labels(gds)
    assert top == name
    assert found == {(pin.name, PIN_LAYER) for pin in FILLS[name].pins} | BODY_LABELS


def test_width_in_sites(fill):
    name, size, gds = fill
    canvas = load_canvas()
    assert size == (pytest.approx(FILL_SITES[name] * canvas.site), canvas.row_height)
    assert [(box.left, box.bottom, box.right, box.top) for box in boxes(gds, PR_BOUNDARY)] == [
        (0, 0, pytest.approx(FILL_SITES[name] * canvas.site), pytest.approx(canvas.row_height))]


def test_no_devices(fill):
    _, _, gds = fill
    for layer in (ACTIV, GATPOLY, CONTACT):
        assert boxes(gds, layer) == []
    assert fill_schematic(fill[0]).splitlines()[1:] == [f".subckt {fill[0]} VDD VSS", ".ends"]


def test_wells_and_psd_equal_a_row_cell(fill, row_cell):
    _, size, gds = fill
    row_width, row_gds = row_cell
    for layer in (NWELL, PSD):
        # the row cell's band is the piece of its layer that reaches the row's top edge
        row_band = max(merged(row_gds, layer), key=lambda box: box.top)
        fill_bands = merged(gds, layer)
        assert len(fill_bands) == 1
        assert reach(fill_bands[0], size[0]) == reach(row_band, row_width)


def test_rails_span_the_cell(fill):
    _, size, gds = fill
    canvas = load_canvas()
    rails = sorted((box.left, box.bottom, box.right, box.top) for box in boxes(gds, (8, 0)))
    assert rails == [(0, 0, pytest.approx(size[0]), pytest.approx(canvas.rail_width)),
                     (0, pytest.approx(canvas.row_height - canvas.rail_width), pytest.approx(size[0]),
                      pytest.approx(canvas.row_height))]


@pytest.mark.parametrize("sites", [0, 3, 5, 8])
def test_other_widths_are_refused(sites):
    canvas = load_canvas()
    band = (0.29, 4.33, 4.63, 0.075)
    with pytest.raises(CellError, match=f"no fill cell is {sites} sites wide"):
        fill_geometry(canvas, band, sites)


def test_unknown_fill_is_refused(tmp_path):
    with pytest.raises(CellError, match="unknown fill cell 'ug_fill_3'"):
        generate_fill("ug_fill_3", load_canvas(), load_sizing().l, tmp_path / "ug_fill_3.gds")
    assert not (tmp_path / "ug_fill_3.gds").exists()


def test_psd_band_follows_the_frame():
    canvas = load_canvas()
    band = device_band(canvas, load_sizing().l)
    width, found = fill_geometry(canvas, band, 2)
    psd = [box for layer, box in found if layer == PSD]
    assert psd == [(-band[3], canvas.well_edge, width + band[3], band[2])]


# OTHER VIEWS
def test_verilog_has_an_empty_module_for_each_fill():
    text = write_verilog(LIBERTY, 0.1, 0.005)
    for name in FILLS:
        assert f"module {name} ();\nendmodule\n" in text


# RAIL CAPACITANCE
def test_rail_capacitance_sums_both_orders():
    assert rail_capacitance((CASES / "fill_rails.spice").read_text(), "ug_fill_1") == pytest.approx(RAILS_FF)


def test_garbled_capacitor_fails():
    with pytest.raises(CellError, match="line 3 is not a capacitor"):
        rail_capacitance((CASES / "fill_garbled.spice").read_text(), "ug_fill_1")
    text = (CASES / "fill_garbled.spice").read_text().replace("Cw0 VDD VSS\n", "")
    with pytest.raises(CellError, match="no value in farads"):
        rail_capacitance(text, "ug_fill_1")


def test_missing_or_unended_subcircuit_fails():
    text = (CASES / "fill_rails.spice").read_text()
    with pytest.raises(CellError, match="no complete subcircuit"):
        rail_capacitance(text, "ug_fill_2")
    with pytest.raises(CellError, match="no complete subcircuit"):
        rail_capacitance(text.replace(".ends ug_fill_1", ""), "ug_fill_1")
    with pytest.raises(CellError, match="no complete subcircuit"):
        rail_capacitance("", "ug_fill_1")


def test_device_or_missing_rail_fails():
    text = (CASES / "fill_rails.spice").read_text()
    with pytest.raises(CellError, match="not a capacitor"):
        rail_capacitance(text.replace("Cw2 VDD VSS", "Rw2 VDD VSS"), "ug_fill_1")
    with pytest.raises(CellError, match="not VDD and VSS"):
        rail_capacitance(text.replace(".subckt ug_fill_1 VDD VSS", ".subckt ug_fill_1 VDD"), "ug_fill_1")
    with pytest.raises(CellError, match="no capacitance between VDD and VSS"):
        rail_capacitance(".subckt ug_fill_1 VDD VSS\nCw0 VDD VDD 1e-17\n.ends\n", "ug_fill_1")


@pytest.mark.parametrize("ratio", [1 / (1 + RAIL_CAP_TOLERANCE - 0.001), 1.0, 1 + RAIL_CAP_TOLERANCE - 0.001])
def test_rail_capacitance_within_tolerance_passes(ratio):
    check_rail_capacitance("ug_fill_1", ratio * RAILS_FF, RAILS_FF)
    check_rail_capacitance("ug_fill_1", RAILS_FF, ratio * RAILS_FF)


@pytest.mark.parametrize("ratio", [0.5, 1 / (1 + RAIL_CAP_TOLERANCE + 0.001), 1 + RAIL_CAP_TOLERANCE + 0.001, 2.0])
def test_rail_capacitance_past_tolerance_fails(ratio):
    with pytest.raises(CellError, match="apart"):
        check_rail_capacitance("ug_fill_1", ratio * RAILS_FF, RAILS_FF)
    with pytest.raises(CellError, match="apart"):
        check_rail_capacitance("ug_fill_1", RAILS_FF, ratio * RAILS_FF)


def test_rail_capacitance_against_none_fails():
    for bench_ff, netlist_ff in ((RAILS_FF, 0.0), (0.0, RAILS_FF), (float("nan"), RAILS_FF), (RAILS_FF, float("nan"))):
        with pytest.raises(CellError, match="apart"):
            check_rail_capacitance("ug_fill_1", bench_ff, netlist_ff)
