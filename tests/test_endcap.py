import os
import re
import subprocess

import pytest

from test_fill import GATPOLY, LIBERTY, merged, reach, row_cell  # noqa: F401
from test_generator import PIN_LAYER, boxes, labels
from ugvale.cells.endcap import endcap_geometry, endcap_schematic, endcap_sites, generate_endcap
from ugvale.cells.generate import PR_BOUNDARY, device_band
from ugvale.cells.table import ENDCAP, CellError
from ugvale.cells.tap import ACTIV, CONTACT, NWELL, PSD, tap_geometry
from ugvale.params import ROOT, load_canvas, load_sizing
from ugvale.soft.platform import TapSpacing, tapcell_script
from ugvale.views.verilog import write_verilog


@pytest.fixture(scope="module")
def endcap(tmp_path_factory):
    gds = tmp_path_factory.mktemp("endcap") / f"{ENDCAP.name}.gds"
    size = generate_endcap(load_canvas(), load_sizing().l, gds)
    return size, gds


@pytest.fixture(scope="module")
def band():
    return device_band(load_canvas(), load_sizing().l)


# DRAWING
def test_labels_are_the_rails_alone(endcap):
    _, gds = endcap
    top, found = labels(gds)
    assert top == ENDCAP.name
    assert found == {("VDD", PIN_LAYER), ("VSS", PIN_LAYER)}


def test_two_sites_wide(endcap):
    size, gds = endcap
    canvas = load_canvas()
    assert size == (pytest.approx(2 * canvas.site), canvas.row_height)
    assert [(box.left, box.bottom, box.right, box.top) for box in boxes(gds, PR_BOUNDARY)] == [
        (0, 0, pytest.approx(2 * canvas.site), pytest.approx(canvas.row_height))]


def test_one_site_cannot_hold_the_ties(band):
    with pytest.raises(CellError, match="pSD.j"):
        endcap_geometry(load_canvas(), band, 1)
    assert endcap_sites(load_canvas(), band) == 2


def test_no_width_that_holds_the_ties_fails(band):
    with pytest.raises(CellError, match="no width up to 1 sites"):
        endcap_sites(load_canvas(), band, most=1)


def test_no_devices(endcap):
    _, gds = endcap
    assert boxes(gds, GATPOLY) == []
    assert endcap_schematic().splitlines()[1:] == [f".subckt {ENDCAP.name} VDD VSS", ".ends"]


def test_both_ties_inside_the_edges(endcap):
    size, gds = endcap
    canvas = load_canvas()
    ties = sorted(boxes(gds, ACTIV), key=lambda box: box.bottom)
    assert len(ties) == 2 and len(boxes(gds, CONTACT)) == 2
    substrate, nwell = ties
    assert substrate.top < canvas.well_edge < nwell.bottom
    for tie in ties:
        assert 0 < tie.left and tie.right < size[0]


def test_wells_end_at_the_outer_side_and_match_a_row_cell_at_the_inner(endcap, row_cell):  # noqa: F811
    size, gds = endcap
    row_width, row_gds = row_cell
    for layer in (NWELL, PSD):
        row_band = max(merged(row_gds, layer), key=lambda box: box.top)
        end_band = max(merged(gds, layer), key=lambda box: box.top)
        row_bottom, row_top, _, row_right = reach(row_band, row_width)
        bottom, top, left, right = reach(end_band, size[0])
        assert left == 0
        assert (top, right) == (row_top, row_right)
        # the tap's band starts above its NWell tie, so only the NWell starts where a row cell's does
        if layer == NWELL:
            assert bottom == row_bottom


def test_nothing_reaches_past_the_outer_side(endcap):
    _, gds = endcap
    for layer in (ACTIV, CONTACT, NWELL, PSD, (8, 0)):
        assert min(box.left for box in boxes(gds, layer)) >= 0


# OTHER VIEWS
def test_verilog_has_an_empty_module():
    assert f"module {ENDCAP.name} ();\nendmodule\n" in write_verilog(LIBERTY, 0.1, 0.005)


def test_tapcell_script_names_the_endcap():
    text = tapcell_script(TapSpacing(19.2, 19.63, "ug_inv_1", "nwell"))
    assert "cut_rows -endcap_master ug_endcap" in text
    assert "tapcell -distance 19.2 -tapcell_master ug_tap -endcap_master ug_endcap" in text


def test_tapcell_puts_an_endcap_at_both_ends_of_every_row(tmp_path):
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set"
    script = tmp_path / "endcap.tcl"
    script.write_text("\n".join([
        f"read_lef {home}/platforms/ihp-sg13g2/lef/sg13g2_tech.lef",
        *(f"read_lef {ROOT / 'lef' / name}.lef" for name in ("ugvale_site", "ug_tap", "ug_endcap", "ug_inv_1")),
        f"read_verilog {ROOT / 'tests' / 'cases' / 'flow_one_inverter.v'}",
        "link_design one_inverter",
        'initialize_floorplan -die_area "0 0 100 40" -core_area "0 0 98.9 37" -site ugvale_site',
        tapcell_script(TapSpacing(19.2, 19.63, "ug_inv_1", "nwell")),
        "foreach inst [[ord::get_db_block] getInsts] {",
        "  puts \"[[$inst getMaster] getName] [join [$inst getLocation]] [$inst getOrient]\"",
        "}",
    ]) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    rows = {}
    taps = {}
    for x, y, orient in re.findall(r"^ug_endcap (\d+) (\d+) (\w+)$", result.stdout, re.MULTILINE):
        rows.setdefault(int(y), []).append((int(x) / 1000, orient))
    for x, y in re.findall(r"^ug_tap (\d+) (\d+) \w+$", result.stdout, re.MULTILINE):
        taps.setdefault(int(y), []).append(int(x) / 1000)
    assert len(rows) == 8
    for y, ends in rows.items():
        (start, start_orient), (end, end_orient) = sorted(ends)
        assert start == 0 and start_orient in ("R0", "MX")
        assert end + 0.96 == pytest.approx(98.88) and end_orient in ("MY", "R180")

        # the tap distance assumes the end cap within one distance and a tap's width of the last tap
        # of the row or of a row that shares a well with it
        for partner in (y - 4620, y + 4620):
            if partner in rows:
                last = max(taps[y] + taps[partner])
                assert end - last <= 19.2 + 0.96 + 1e-6


def test_ties_are_the_taps(band):
    canvas = load_canvas()
    tap_width, tap_boxes = tap_geometry(canvas, band, 2)
    width, boxes = endcap_geometry(canvas, band, 2)
    assert width == tap_width
    assert [box for box in boxes if box[0] in (ACTIV, CONTACT)] == [box for box in tap_boxes
                                                                   if box[0] in (ACTIV, CONTACT)]
