import dataclasses

import klayout.db as db
import pytest

from conftest import set_value
from ugvale.cells.generate import device_band, generate
from ugvale.cells.table import CELLS, CENTRAL_CELLS, CellError, finger_capable, lookup
from ugvale.cells.tap import ACTIV, CONTACT, PSD, generate_tap, tap_geometry
from ugvale.params import load_canvas, load_sizing

PIN_LAYER = (8, 25)
NWELL_PIN = (31, 2)
SUBSTRATE = (40, 0)
SUBSTRATE_TEXT = (40, 25)
BODY_LABELS = {("VDD", NWELL_PIN), ("VSS", SUBSTRATE_TEXT)}


def labels(gds):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    found = set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.add((shape.text_string, (info.layer, info.datatype)))
    return top.name, found


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request, tmp_path_factory):
    cell = lookup(request.param)
    gds = tmp_path_factory.mktemp("drawn") / f"{cell.name}.gds"
    generate(cell, load_canvas(), load_sizing(), gds)
    return cell, gds


def test_labels_match_pin_table(drawn):
    cell, gds = drawn
    top, found = labels(gds)
    assert top == cell.name
    assert found == {(pin.name, PIN_LAYER) for pin in cell.pins} | BODY_LABELS
    assert {"VDD", "VSS"} <= {text for text, _ in found}


def _sized(params, circuit, key, value):
    set_value(params / "sizing.toml", circuit, key, value)
    return load_canvas(params / "canvas.toml"), load_sizing(params / "sizing.toml")


def _fingered(params, wn, wp):
    for key, value in (("wn_um", wn), ("wp_um", wp), ("fingers", "2")):
        set_value(params / "sizing.toml", "inv", key, value)
    return load_canvas(params / "canvas.toml"), load_sizing(params / "sizing.toml")


def gate_widths(gds):
    """Width of each drawn gate, read from Activ under GatPoly, split by NWell."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()

    def region(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, 0)))

    gates = region(1) & region(5)
    well = region(31)
    return {
        "pmos": sorted(round(box.bbox().height() * layout.dbu, 3) for box in (gates & well).each()),
        "nmos": sorted(round(box.bbox().height() * layout.dbu, 3) for box in (gates - well).each()),
    }


def test_width_at_room_is_drawn(params, tmp_path):
    room = load_canvas().room["ug_inv_1"]["pmos"]
    canvas, sizing = _sized(params, "inv", "wp_um", f"{room:.3f}")
    generate(lookup("ug_inv_1"), canvas, sizing, tmp_path / "inv.gds")
    assert gate_widths(tmp_path / "inv.gds") == {"pmos": [room], "nmos": [sizing.widths["inv"]["nmos"]]}


def test_drawn_widths_follow_cell_table(drawn):
    cell, gds = drawn
    sizing = load_sizing()
    expected = {kind: sorted(round(sizing.widths[device.circuit][kind], 3)
                             for device in cell.devices if device.kind == kind)
                for kind in ("nmos", "pmos")}
    assert gate_widths(gds) == expected


@pytest.mark.parametrize("kind, key", [("pmos", "wp_um"), ("nmos", "wn_um")])
def test_width_past_room_stops(params, tmp_path, kind, key):
    room = load_canvas().room["ug_inv_1"][kind]
    canvas, sizing = _sized(params, "inv", key, f"{room + 0.01:.3f}")
    with pytest.raises(CellError, match="more than the cell's room"):
        generate(lookup("ug_inv_1"), canvas, sizing, tmp_path / "inv.gds")
    assert not any(tmp_path.glob("*.gds"))


@pytest.mark.parametrize("kind, key", [("pmos", "wp_um"), ("nmos", "wn_um")])
def test_width_below_minimum_stops(params, tmp_path, kind, key):
    minimum = load_canvas().min_width
    canvas, sizing = _sized(params, "inv", key, f"{minimum - 0.01:.3f}")
    with pytest.raises(CellError, match="below the drawable minimum"):
        generate(lookup("ug_inv_1"), canvas, sizing, tmp_path / "inv.gds")
    assert not any(tmp_path.glob("*.gds"))


def test_stated_room_above_offer_fails(params, tmp_path):
    set_value(params / "canvas.toml", "room.ug_inv_1", "pmos_um", "1.72")
    with pytest.raises(CellError, match="states a pmos room of 1.720 um, but flexcell offers only 1.710"):
        generate(lookup("ug_inv_1"), load_canvas(params / "canvas.toml"), load_sizing(),
                 tmp_path / "inv.gds")


def test_cell_without_stated_room_fails(params, tmp_path):
    text = (params / "canvas.toml").read_text()
    (params / "canvas.toml").write_text(text.split("[room.ug_dfrq_1]")[0] + text.split("[room.ug_mux2_1]")[1].join(["[room.ug_mux2_1]", ""]))
    with pytest.raises(CellError, match="ug_dfrq_1: params/canvas.toml states no room"):
        generate(lookup("ug_dfrq_1"), load_canvas(params / "canvas.toml"), load_sizing(), tmp_path / "dff.gds")


# FLIP-FLOP ROOM
@pytest.mark.parametrize("circuit, key, kind", [("nand2", "wn_um", "nmos"), ("nor2", "wp_um", "pmos")])
def test_flip_flop_past_room_stops(params, tmp_path, circuit, key, kind):
    room = load_canvas().room["ug_dfrq_1"][kind]
    canvas, sizing = _sized(params, circuit, key, f"{room + 0.01:.3f}")
    with pytest.raises(CellError, match=f"ug_dfrq_1: {kind} .* more than the cell's room of {room:.3f} um"):
        generate(lookup("ug_dfrq_1"), canvas, sizing, tmp_path / "dff.gds")
    assert not any(tmp_path.glob("*.gds"))


def test_flip_flop_at_room_is_drawn(params, tmp_path):
    room = load_canvas().room["ug_dfrq_1"]["nmos"]
    canvas, sizing = _sized(params, "nand2", "wn_um", f"{room:.3f}")
    generate(lookup("ug_dfrq_1"), canvas, sizing, tmp_path / "dff.gds")
    assert room in gate_widths(tmp_path / "dff.gds")["nmos"]


def test_flip_flop_below_minimum_stops(params, tmp_path):
    minimum = load_canvas().min_width
    canvas, sizing = _sized(params, "inv", "wp_um", f"{minimum - 0.01:.3f}")
    with pytest.raises(CellError, match="ug_dfrq_1: pmos .* below the drawable minimum of 0.780 um"):
        generate(lookup("ug_dfrq_1"), canvas, sizing, tmp_path / "dff.gds")
    assert not any(tmp_path.glob("*.gds"))


def test_unknown_cell_fails():
    with pytest.raises(CellError, match="unknown cell 'ug_nand9_1'"):
        lookup("ug_nand9_1")


# FINGERS
def test_fingered_inverter_draws_four_gates(params, tmp_path):
    canvas, sizing = _fingered(params, "1.60", "2.20")
    size = generate(lookup("ug_inv_1"), canvas, sizing, tmp_path / "inv.gds")
    assert gate_widths(tmp_path / "inv.gds") == {"pmos": [1.1, 1.1], "nmos": [0.8, 0.8]}
    assert labels(tmp_path / "inv.gds")[1] == {(pin.name, PIN_LAYER) for pin in lookup("ug_inv_1").pins} | BODY_LABELS
    assert size[1] == pytest.approx(canvas.row_height)


def test_fingered_first_stage_stops(params, tmp_path):
    canvas, sizing = _fingered(params, "1.60", "2.20")
    with pytest.raises(CellError, match="'stage0_nmos' cannot be drawn as 2 fingers"):
        generate(lookup("ug_bufclk_1"), canvas, sizing, tmp_path / "buf.gds")
    assert not any(tmp_path.glob("*.gds"))


def test_fingered_total_off_grid_fails(params, tmp_path):
    canvas, sizing = _fingered(params, "1.60", "2.205")
    with pytest.raises(CellError, match="'pmos' total of 2.2050 um does not split"):
        generate(lookup("ug_inv_1"), canvas, sizing, tmp_path / "inv.gds")
    assert not any(tmp_path.glob("*.gds"))


@pytest.mark.parametrize("wn, wp, message", [
    ("1.60", "3.44", r"'pmos\[0\]' is 1.720 um wide, more than the cell's room"),
    ("1.50", "2.20", r"'nmos\[0\]' is 0.750 um wide, below the drawable minimum"),
])
def test_finger_checks(params, tmp_path, wn, wp, message):
    canvas, sizing = _fingered(params, wn, wp)
    with pytest.raises(CellError, match=message):
        generate(lookup("ug_inv_1"), canvas, sizing, tmp_path / "inv.gds")
    assert not any(tmp_path.glob("*.gds"))


def test_finger_capable():
    assert finger_capable("inv") is False
    with pytest.raises(CellError, match="unknown test circuit 'nand3'"):
        finger_capable("nand3")


# MUX2 SELECT
def test_flexcell_select_high_passes_i1(tmp_path):
    from c4m.flexcell import factory
    from c4m.pdk.ihpsg13g2.spice import netlistfab

    from ugvale.cells.generate import _factory
    from ugvale.spice import simulate

    sizing = load_sizing()
    _, fab = _factory(load_canvas(), sizing.l)
    flexcell_mux = fab.getcreate_cell(name="flexcell_mux2", cell_class=factory._Mux2)
    vdd = sizing.vdd
    deck = "\n".join([
        "* flexcell mux2 select",
        ".lib cornerMOSlv.lib mos_tt",
        ".include mux2.spice",
        f"vvdd vdd 0 {vdd}",
        f"vcmd cmd 0 {vdd}",
        "vi0 i0 0 0",
        f"vi1 i1 0 {vdd}",
        "xmux vdd 0 i0 i1 cmd q flexcell_mux2",
        ".control",
        "op",
        "echo SELECT_HIGH $&v(q)",
        "alter vcmd dc = 0",
        "op",
        "echo SELECT_LOW $&v(q)",
        ".endc",
        ".end",
    ])
    log = simulate(deck, {"mux2.spice": netlistfab.export_circuit(flexcell_mux.circuit)},
                   tmp_path / "failed", "mux2_select")
    levels = dict(line.split()[:2] for line in log.splitlines() if line.startswith("SELECT_"))
    assert float(levels["SELECT_HIGH"]) > 0.9 * vdd
    assert float(levels["SELECT_LOW"]) < 0.1 * vdd
    assert lookup("ug_mux2_1").pin_map == {"i0": "A0", "i1": "A1", "cmd": "S", "q": "X", "vdd": "VDD", "vss": "VSS"}


# TAPLESS FRAME
def boxes(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return [shape.dbbox() for shape in top.shapes(layout.layer(*layer)).each() if not shape.is_text()]


def texts(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return {shape.text_string: shape.dtext.position() for shape in top.shapes(layout.layer(*layer)).each()
            if shape.is_text()}


@pytest.fixture(scope="module", params=sorted(CENTRAL_CELLS))
def tapless(request, tmp_path_factory):
    cell = CENTRAL_CELLS[request.param]
    gds = tmp_path_factory.mktemp("tapless") / f"{cell.name}.gds"
    generate(cell, load_canvas(), load_sizing(), gds)
    return cell, gds


def test_rail_bands_hold_no_tie(tapless):
    _, gds = tapless
    canvas = load_canvas()
    nmos_bottom, pmos_top, _, _ = device_band(canvas, load_sizing().l)
    for layer in (ACTIV, CONTACT):
        found = boxes(gds, layer)
        assert found
        for box in found:
            assert box.bottom >= nmos_bottom - 1e-6, f"{layer} at {box} under the VSS rail"
            assert box.top <= pmos_top + 1e-6, f"{layer} at {box} under the VDD rail"


def test_body_labels_lie_on_their_shapes(tapless):
    _, gds = tapless
    canvas = load_canvas()
    nwell = texts(gds, NWELL_PIN)
    substrate = texts(gds, SUBSTRATE_TEXT)
    assert set(nwell) == {"VDD"} and set(substrate) == {"VSS"}
    assert any(box.contains(nwell["VDD"]) and box.bottom >= canvas.well_edge - 1e-6 for box in boxes(gds, NWELL_PIN))
    assert any(box.contains(substrate["VSS"]) and box.top <= canvas.well_edge + 1e-6 for box in boxes(gds, SUBSTRATE))
    for active in boxes(gds, ACTIV):
        if active.top <= canvas.well_edge:
            assert any(box.contains(active.p1) and box.contains(active.p2) for box in boxes(gds, SUBSTRATE))


# TAP CELL
def band(canvas, nmos_bottom):
    return nmos_bottom, canvas.row_height - nmos_bottom, canvas.row_height, 0.075


def tap_boxes(canvas, nmos_bottom, sites=2):
    width, found = tap_geometry(canvas, band(canvas, nmos_bottom), sites)
    return width, {layer: [entry for kind, entry in found if kind == layer] for layer in (ACTIV, CONTACT, PSD)}


def test_tap_keeps_its_substrate_psd_inside():
    canvas = load_canvas()
    for rail in (0.44, 0.52, 0.76, canvas.rail_width):
        narrow = dataclasses.replace(canvas, rail_width=rail)
        nmos_bottom = rail - 0.23
        width, found = tap_boxes(narrow, nmos_bottom)
        tie_psd = min(found[PSD], key=lambda box: box[1])
        left, bottom, right, top = tie_psd
        assert left >= 0.30 - 1e-6 and right <= width - 0.30 + 1e-6
        assert bottom >= max(0.155, 0.30 - nmos_bottom) - 1e-6
        assert top < canvas.well_edge


def test_tap_rail_just_too_narrow_fails():
    canvas = load_canvas()
    # the substrate tie's contact ends 0.415 um above the row edge on any rail this narrow
    tap_boxes(dataclasses.replace(canvas, rail_width=0.415), 0.185)
    with pytest.raises(CellError, match="cannot cover the substrate tie"):
        tap_boxes(dataclasses.replace(canvas, rail_width=0.41), 0.18)


def test_one_site_tap_fails():
    with pytest.raises(CellError, match="pSD.j"):
        tap_boxes(load_canvas(), 0.89, sites=1)


def test_tap_is_drawn_with_rail_labels(tmp_path):
    canvas = load_canvas()
    size = generate_tap(canvas, load_sizing().l, tmp_path / "ug_tap.gds")
    assert size == (2 * canvas.site, canvas.row_height)
    top, found = labels(tmp_path / "ug_tap.gds")
    assert top == "ug_tap" and found == {("VDD", PIN_LAYER), ("VSS", PIN_LAYER)}


def test_tap_carries_the_psd_band_clear_of_its_nwell_tie():
    canvas = load_canvas()
    width, found = tap_boxes(canvas, 0.29)
    band = max(found[PSD], key=lambda box: box[3])
    nwell_tie = max(found[ACTIV], key=lambda box: box[3])
    assert band[3] == pytest.approx(canvas.row_height)
    assert band[0] == pytest.approx(-0.075) and band[2] == pytest.approx(width + 0.075)
    assert band[1] - nwell_tie[3] >= 0.03 - 1e-6
    assert nwell_tie[1] >= canvas.well_edge + 0.24 - 1e-6
