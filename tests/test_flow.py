import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from ugvale.cells.array import Footprint
from ugvale.params import ROOT, Canvas
from ugvale.soft import platform
from ugvale.soft.flow import FlowError, cores, design_config, read_cells, read_figures
from ugvale.soft.platform import (FILL_CELLS, PlatformError, checkerboard_distance, pdn_script, row_cells,
                                  track_script, views, worst_at, write_platform)

STOCK_PDN = """add_pdn_ring -grid {grid} -layers {TopMetal1 TopMetal2} -widths {5.0} -spacings {2.0} \\
  -core_offsets {4.5} -connect_to_pads
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \\
  -extend_to_core_ring
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \\
  -extend_to_core_ring
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
"""
STOCK_TRACKS = """make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.48
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
"""


def canvas(tap_distance=20.0, row_height=4.62):
    return Canvas(kit="ihp-sg13g2", site=0.48, row_height=row_height, rail_width=0.52, well_edge=2.31,
                  min_width=0.78, tap_distance=tap_distance, room={})


def tap():
    return Footprint(0.96, {"nwell": [(0.33, 2.55, 0.63, 2.96)], "substrate": [(0.33, 0.185, 0.63, 0.595)]}, {})


def cell(left, width=1.44):
    return Footprint(width, {"nwell": [(left, 3.45, width - 0.4, 4.33)], "substrate": [(left, 0.29, width - 0.4, 1.07)]},
                     {})


# TAP DISTANCE
def inverter_worst(distance, vertical=2.83):
    """By hand for tap() and cell(0.105): the 0.935 um NWell box halfway along the 0.66 um longer
    stretch before the end cap, to a tie across the shared VDD rail (6.28 - 3.45 um above it)."""
    return math.hypot((distance + 0.66 + 0.935) / 2, vertical)


def test_distance_is_the_last_site_within_the_limit():
    footprints = {"ug_tap": tap(), "ug_inv_1": cell(0.105)}
    spacing = checkerboard_distance(canvas(), footprints)
    assert spacing.distance == pytest.approx(37.92)
    assert spacing.worst == pytest.approx(inverter_worst(37.92), abs=0.005)
    assert spacing.worst <= 20.0
    assert worst_at(spacing.distance + 0.48, footprints, 0.48, 4.62)[0] > 20.0


def test_limit_just_below_the_worst_takes_one_site_less():
    footprints = {"ug_tap": tap(), "ug_inv_1": cell(0.105)}
    spacing = checkerboard_distance(canvas(), footprints)
    tighter = checkerboard_distance(canvas(tap_distance=spacing.worst - 0.001), footprints)
    assert tighter.distance == pytest.approx(spacing.distance - 0.48)


def test_partner_row_sets_the_worst():
    # The partner row's tie lies across the shared rail, so it is farther than the own row's
    worst = worst_at(19.2, {"ug_tap": tap(), "ug_inv_1": cell(0.105)}, 0.48, 4.62)[0]
    assert worst == pytest.approx(inverter_worst(19.2), abs=0.005)
    assert worst > inverter_worst(19.2, vertical=1.37) + 0.1


@pytest.mark.parametrize("order", [("ug_inv_1", "ug_mux2_1"), ("ug_mux2_1", "ug_inv_1")])
def test_worst_cell_in_either_order(order):
    insets = {"ug_inv_1": 0.105, "ug_mux2_1": 0.4}
    footprints = {"ug_tap": tap(), **{name: cell(insets[name], 3.84) for name in order}}
    spacing = checkerboard_distance(canvas(), footprints)
    assert spacing.cell == "ug_inv_1"


def test_wider_diffusion_is_farther():
    wide = Footprint(1.44, {"nwell": [(0.0, 3.45, 1.44, 4.33)], "substrate": [(0.6, 0.29, 1.04, 1.07)]}, {})
    narrow = worst_at(19.2, {"ug_tap": tap(), "ug_inv_1": cell(0.6)}, 0.48, 4.62)[0]
    assert worst_at(19.2, {"ug_tap": tap(), "ug_inv_1": wide}, 0.48, 4.62)[0] > narrow + 0.4


def test_cell_that_does_not_fit_between_ties_fails():
    footprints = {"ug_tap": tap(), "ug_inv_1": cell(0.105, 3.84)}
    assert worst_at(3.84, footprints, 0.48, 4.62)[0] < 20.0
    assert worst_at(3.36, footprints, 0.48, 4.62)[0] == math.inf


def test_missing_tie_or_tap_fails():
    no_tie = Footprint(0.96, {"nwell": [], "substrate": [(0.33, 0.185, 0.63, 0.595)]}, {})
    with pytest.raises(PlatformError, match="no tie in the nwell"):
        checkerboard_distance(canvas(), {"ug_tap": no_tie, "ug_inv_1": cell(0.105)})
    with pytest.raises(PlatformError, match="no footprint of ug_tap"):
        checkerboard_distance(canvas(), {"ug_inv_1": cell(0.105)})


def test_no_distance_fits_fails():
    with pytest.raises(PlatformError, match="no tap distance"):
        checkerboard_distance(canvas(tap_distance=0.5), {"ug_tap": tap(), "ug_inv_1": cell(0.105)})


def test_tapcell_places_the_checkerboard_that_the_distance_assumes(tmp_path):
    """Inner rows start at one or two snapped distances and repeat at two, so the model's first tie
    of a row or of its partner is one snapped distance from the row's end."""
    home = os.environ.get("FLOW_HOME")
    assert home, "FLOW_HOME is not set"
    script = tmp_path / "tap.tcl"
    script.write_text("\n".join([
        f"read_lef {home}/platforms/ihp-sg13g2/lef/sg13g2_tech.lef",
        f"read_lef {ROOT / 'lef' / 'ugvale_site.lef'}",
        f"read_lef {ROOT / 'lef' / 'ug_tap.lef'}",
        f"read_lef {ROOT / 'lef' / 'ug_inv_1.lef'}",
        f"read_verilog {ROOT / 'tests' / 'cases' / 'flow_one_inverter.v'}",
        "link_design one_inverter",
        'initialize_floorplan -die_area "0 0 100 40" -core_area "0 0 98.9 37" -site ugvale_site',
        "tapcell -distance 19.2 -tapcell_master ug_tap",
        "foreach inst [[ord::get_db_block] getInsts] {",
        "  if {[[$inst getMaster] getName] ne \"ug_tap\"} continue",
        "  puts \"TAP [join [$inst getLocation]]\"",
        "}",
    ]) + "\n")
    result = subprocess.run(["openroad", "-no_init", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    rows = {}
    for x, y in re.findall(r"^TAP (\d+) (\d+)$", result.stdout, re.MULTILINE):
        rows.setdefault(int(y) / 1000, []).append(int(x) / 1000)
    assert len(rows) == 8
    firsts = {round(y / 4.62): min(xs) for y, xs in rows.items()}
    assert firsts[0] == pytest.approx(19.2) and firsts[7] == pytest.approx(19.2)
    for row in range(1, 7):
        assert firsts[row] == pytest.approx(19.2 if row % 2 == 0 else 38.4)
    for y, xs in rows.items():
        assert max(xs) + 0.96 <= 98.88 + 1e-6


# PLATFORM FILES
def test_followpins_take_our_rail_and_pitch():
    text = pdn_script(STOCK_PDN, canvas())
    assert "-layer {Metal1} -width {0.52} -pitch {9.24} -offset {0} -followpins -extend_to_core_ring" in text
    assert "0.44" not in text and "TopMetal1} -width" not in text
    assert "add_pdn_ring" in text and "add_pdn_connect" in text


@pytest.mark.parametrize("stock", ["add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}\n",
                                   STOCK_PDN + STOCK_PDN])
def test_followpins_not_found_once_fails(stock):
    with pytest.raises(PlatformError, match="followpin"):
        pdn_script(stock, canvas())


def test_tracks_from_the_canvas():
    text = track_script(STOCK_TRACKS, canvas())
    assert "make_tracks Metal2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.21 -y_pitch 0.42" in text
    assert "make_tracks TopMetal1 -x_offset 1.46" in text
    assert len(text.splitlines()) == 6


def test_tracks_refuse_a_row_that_is_not_whole_tracks():
    with pytest.raises(PlatformError, match="do not fill"):
        track_script(STOCK_TRACKS, canvas(row_height=4.6))
    with pytest.raises(PlatformError, match="TopMetal"):
        track_script("make_tracks Metal1 -x_offset 0.0 -x_pitch 0.48\n", canvas())


def built_views(folder, leave_out=()):
    for name in row_cells():
        for kind, suffix in (("lef", "lef"), ("gds", "gds")):
            path = folder / kind / f"{name}.{suffix}"
            path.parent.mkdir(parents=True, exist_ok=True)
            if path.name not in leave_out:
                path.write_text("view\n")
    (folder / "lef" / "ugvale_site.lef").write_text("site\n")
    (folder / "lib").mkdir(exist_ok=True)
    (folder / "lib" / "ugvale_tt.lib").write_text("library\n")


def test_views_refuse_a_missing_fill_cell(tmp_path):
    built_views(tmp_path, leave_out=("ug_fill_2.lef",))
    with pytest.raises(PlatformError, match="ug_fill_2.lef"):
        views(tmp_path, row_cells())


def test_platform_overlay(tmp_path):
    stock = tmp_path / "stock"
    stock.mkdir()
    (stock / "config.mk").write_text("export PLACE_SITE = CoreSite\n")
    (stock / "pdn.tcl").write_text(STOCK_PDN)
    (stock / "make_tracks.tcl").write_text(STOCK_TRACKS)
    (stock / "tapcell.tcl").write_text("cut_rows\n")
    (stock / "sg13g2.lyt").write_text("technology\n")
    build = tmp_path / "build"
    built_views(build)
    spacing = platform.TapSpacing(19.2, 19.63, "ug_inv_1", "nwell")
    sizing = type("Sizing", (), {"vdd": 0.65})()
    folder = tmp_path / "platform"
    write_platform(folder, canvas(), sizing, build, spacing, stock=stock)

    config = (folder / "config.mk").read_text()
    assert f"include {stock}/config.mk" in config
    assert "export PLACE_SITE = ugvale_site" in config
    assert f"export FILL_CELLS = {' '.join(FILL_CELLS)}" in config
    assert "export CTS_BUF_LIST = ug_bufclk_1" in config
    assert "export PWR_NETS_VOLTAGES = VDD 0.65" in config
    assert "tapcell -distance 19.2 -tapcell_master ug_tap" in (folder / "tapcell.tcl").read_text()
    assert (folder / "sg13g2.lyt").is_symlink()
    assert not (folder / "pdn.tcl").is_symlink()
    for name in ("config.mk", "pdn.tcl", "make_tracks.tcl", "tapcell.tcl"):
        assert (folder / name).read_text().startswith("# Written by ugvale.soft.platform")


def test_platform_refuses_a_missing_view(tmp_path):
    stock = tmp_path / "stock"
    stock.mkdir()
    build = tmp_path / "build"
    built_views(build, leave_out=("ug_tap.gds",))
    spacing = platform.TapSpacing(19.2, 19.63, "ug_inv_1", "nwell")
    with pytest.raises(PlatformError, match="ug_tap.gds"):
        write_platform(tmp_path / "platform", canvas(), None, build, spacing, stock=stock)
    assert not (tmp_path / "platform" / "config.mk").exists()


# REPORTS
def test_figures_read():
    figures = read_figures("setup_ns 91.2\nhold_ns 0.31\nclock_slew_ns 1.5 reg/CLK\n",
                           ("setup_ns", "hold_ns", "clock_slew_ns"))
    assert figures["setup_ns"][0] == pytest.approx(91.2)
    assert figures["clock_slew_ns"] == (1.5, "reg/CLK")


@pytest.mark.parametrize("text, message", [
    ("setup_ns 91.2\n", "no hold_ns"),
    ("setup_ns 91.2\nhold_ns INF\n", "unreadable"),
    ("setup_ns 91.2\nhold_ns 1e+30\n", "unreadable"),
    ("setup_ns 91.2\nhold_ns\n", "unreadable"),
    ("setup_ns 91.2\nhold_ns 0.3\nhold_ns 0.4\n", "twice"),
])
def test_figures_missing_or_garbled_fail(text, message):
    with pytest.raises(FlowError, match=message):
        read_figures(text, ("setup_ns", "hold_ns"))


def test_cells_read_and_refused():
    assert read_cells("cell ug_inv_1 12\ncell ug_tap 8\ncore_um2 10\n") == {"ug_inv_1": 12, "ug_tap": 8}
    with pytest.raises(FlowError, match="unreadable"):
        read_cells("cell ug_inv_1 twelve\n")
    with pytest.raises(FlowError, match="no cell counts"):
        read_cells("core_um2 10\n")


# FLOW SETTINGS
def test_design_config_skips_synthesis_with_a_fixed_seed(tmp_path):
    netlist = tmp_path / "ug_frame_soft.v"
    text = design_config(tmp_path / "platform", netlist, tmp_path / "flow")
    assert f"export SYNTH_NETLIST_FILES = {netlist}" in text
    assert f"export PLATFORM_DIR = {tmp_path / 'platform'}" in text
    assert re.search(r"^export OR_SEED = \d+$", text, re.MULTILINE)
    assert "flow.sdc" in text


def test_cores_follow_the_affinity():
    assert cores() == len(os.sched_getaffinity(0))


def test_partner_tie_is_mirrored_about_the_shared_edge():
    from ugvale.soft.platform import tie_distance
    diffusion, tie = (0.0, 0.3, 1.0, 1.0), (11.0, 0.2, 12.0, 0.6)
    assert tie_distance(diffusion, tie) == pytest.approx((11.0 ** 2 + 0.4 ** 2) ** 0.5)
    assert tie_distance(diffusion, tie, shared_edge=0.0) == pytest.approx((11.0 ** 2 + 1.2 ** 2) ** 0.5)


def test_tie_on_either_side_takes_the_farther_portion():
    from ugvale.soft.platform import tie_distance
    diffusion = (5.0, 0.3, 6.0, 0.6)
    assert tie_distance(diffusion, (0.0, 0.3, 1.0, 0.6)) == pytest.approx(5.0)
    assert tie_distance(diffusion, (10.0, 0.3, 11.0, 0.6)) == pytest.approx(5.0)
    assert tie_distance(diffusion, (5.2, 0.3, 5.4, 0.6)) == pytest.approx(0.6)
