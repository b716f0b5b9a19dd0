import math
import os
import re
from dataclasses import dataclass
from pathlib import Path

from ugvale.cells.table import CENTRAL_CELLS, ENDCAP, GRID, TAP
from ugvale.params import write_atomic

KIT = "ihp-sg13g2"
FILL_CELLS = ("ug_fill_4", "ug_fill_2", "ug_fill_1")
CLOCK_BUFFER = "ug_bufclk_1"
WELLS = ("nwell", "substrate")

# Stock files that the overlay writes itself
OWN_FILES = ("config.mk", "pdn.tcl", "make_tracks.tcl", "tapcell.tcl")
# One command with its continuation lines
STRIPE = re.compile(r"^add_pdn_stripe [^\n]*-layer \{(\w+)\}(?:[^\n]*\\\n)*[^\n]*$", re.MULTILINE)
TOP_TRACKS = re.compile(r"^make_tracks TopMetal\d .*$", re.MULTILINE)
ROUTING_LAYERS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
TRACK_PITCH = 0.42          # Metal1, Metal3 and Metal5 pitch of the kit's technology LEF


class PlatformError(Exception):
    pass


@dataclass(frozen=True)
class TapSpacing:
    distance: float     # tapcell's -distance, um
    worst: float        # farthest diffusion from a tie at that distance, um
    cell: str
    well: str


# TAP DISTANCE
def row_cells():
    return [*CENTRAL_CELLS, TAP.name, ENDCAP.name, *FILL_CELLS]


def snap(value, site):
    """tapcell rounds each position down onto the site grid."""
    return math.floor(round(value / site, 6)) * site


def tie_distance(diffusion, tie, shared_edge=None):
    """Distance from the farthest portion of a diffusion box to a tie, in the diffusion's own row or,
    given the shared edge, in the row mirrored about it."""
    left, bottom, right, top = diffusion
    tie_left, tie_bottom, tie_right, tie_top = tie
    if shared_edge is not None:
        tie_bottom, tie_top = 2 * shared_edge - tie_top, 2 * shared_edge - tie_bottom
    return math.hypot(max(right - tie_right, tie_left - left, 0.0), max(tie_bottom - bottom, top - tie_top, 0.0))


def worst_at(distance, footprints, site, height):
    """Farthest diffusion from a tie, for tapcell's checkerboard at distance with an end cap at both
    ends of every row.

    A row and the row that shares one of its wells have a tap every snapped distance between them,
    and the end caps put a tie at both ends of every row. The longest stretch between two ties lies
    before the end cap at a row's right end, which may start just short of where the next tap would
    end. ug_endcap is ug_tap's geometry with its wells ended, so its ties are taken from ug_tap's,
    flipped. Each diffusion box slides along that stretch at its inset from the nearer cell edge, since
    a cell may be mirrored, and is measured to the nearer of the two ties, each taken in its own row
    or in the partner row across the shared rail, whichever is farther."""
    tap = footprints.get(TAP.name)
    if tap is None:
        raise PlatformError(f"no footprint of {TAP.name}")
    pitch = snap(distance, site)
    endcap = pitch + tap.width
    shared_edges = {"nwell": height, "substrate": 0.0}
    worst = (0.0, "", "")
    for well in WELLS:
        ties = tap.diffusion.get(well)
        if not ties:
            raise PlatformError(f"{TAP.name}: no tie in the {well}")
        flipped = [(endcap + tap.width - tie[2], tie[1], endcap + tap.width - tie[0], tie[3]) for tie in ties]

        def nearest(box, ties):
            return min(max(tie_distance(box, tie), tie_distance(box, tie, shared_edges[well])) for tie in ties)

        for name, footprint in footprints.items():
            if name == TAP.name:
                continue
            boxes = footprint.diffusion.get(well)
            if not boxes:
                raise PlatformError(f"{name}: no diffusion in the {well}")
            for box in boxes:
                inset = min(box[0], footprint.width - box[2])
                width = box[2] - box[0]
                room = endcap - tap.width - 2 * inset - width
                if room < 0:
                    return math.inf, name, well
                steps = math.floor(room / GRID + 1e-6)

                def at(step):
                    left = tap.width + inset + step * GRID
                    placed = (left, box[1], left + width, box[3])
                    return nearest(placed, ties), nearest(placed, flipped)

                # The left tie's distance grows and the right tie's shrinks, so the worst is where they cross
                low, high = 0, steps
                while low < high:
                    middle = (low + high) // 2
                    to_left, to_right = at(middle)
                    if to_left >= to_right:
                        high = middle
                    else:
                        low = middle + 1
                for step in {max(low - 1, 0), low}:
                    distance_um = min(at(step))
                    if distance_um > worst[0]:
                        worst = (distance_um, name, well)
    return worst


def checkerboard_distance(canvas, footprints):
    """Largest tapcell distance, on the site grid, that keeps every diffusion within the canvas's
    tap distance of a tie of its well. Between two ties a diffusion is at least half their spacing
    from one of them, so the search starts at twice the tap distance."""
    steps = math.floor(round(2 * canvas.tap_distance / canvas.site, 6))
    for step in range(steps, 0, -1):
        distance = round(step * canvas.site, 4)
        worst, cell, well = worst_at(distance, footprints, canvas.site, canvas.row_height)
        if worst <= canvas.tap_distance:
            return TapSpacing(distance, round(worst, 4), cell, well)
    raise PlatformError(f"no tap distance keeps every diffusion within {canvas.tap_distance} um of a tie")


# VIEWS
def views(build, cells):
    """Every view of every row cell that the flow reads, refusing a missing one."""
    build = Path(build)
    found = {
        "site": build / "lef" / "ugvale_site.lef",
        "liberty": build / "lib" / "ugvale_tt.lib",
        "lef": [build / "lef" / f"{name}.lef" for name in cells],
        "gds": [build / "gds" / f"{name}.gds" for name in cells],
    }
    missing = [path for entry in found.values() for path in (entry if isinstance(entry, list) else [entry])
               if not path.is_file()]
    if missing:
        raise PlatformError("missing views: " + ", ".join(str(path) for path in missing))
    return found


def stock_platform():
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise PlatformError("FLOW_HOME is not set, so the stock platform cannot be found")
    stock = Path(home) / "platforms" / KIT
    if not (stock / "config.mk").is_file():
        raise PlatformError(f"no stock {KIT} platform at {stock}")
    return stock


# PLATFORM FILES
def pdn_script(stock_text, canvas):
    """The stock grid with Metal1 followpins on our rails. The TopMetal straps are left out, because
    their 75.6 um pitch does not fit a block this small, and the followpins reach the core ring."""
    stripes = [(match.group(0), match.group(1)) for match in STRIPE.finditer(stock_text)]
    followpins = [text for text, layer in stripes if layer == "Metal1" and "-followpins" in text]
    if len(followpins) != 1:
        raise PlatformError(f"stock pdn.tcl has {len(followpins)} Metal1 followpin commands, not one")
    ours = (f"add_pdn_stripe -grid {{grid}} -layer {{Metal1}} -width {{{canvas.rail_width:g}}} "
            f"-pitch {{{2 * canvas.row_height:g}}} -offset {{0}} -followpins -extend_to_core_ring")
    text = stock_text.replace(followpins[0], ours)
    for stripe, layer in stripes:
        if layer.startswith("TopMetal"):
            text = text.replace(stripe + "\n", "")
    return text


def track_script(stock_text, canvas, track=TRACK_PITCH):
    if abs(round(canvas.row_height / track) * track - canvas.row_height) > 1e-6:
        raise PlatformError(f"tracks of {track} um do not fill the {canvas.row_height} um row")
    top = TOP_TRACKS.findall(stock_text)
    if not top:
        raise PlatformError("stock make_tracks.tcl has no TopMetal tracks")
    lines = []
    for layer in ROUTING_LAYERS:
        # Tracks sit mid-site and mid-slot, so flexcell's pin columns lie within 0.05 um of one
        lines.append(f"make_tracks {layer} -x_offset {canvas.site / 2:g} -x_pitch {canvas.site:g} "
                     f"-y_offset {track / 2:g} -y_pitch {track:g}")
    return "\n".join([*lines, *top]) + "\n"


def tapcell_script(spacing):
    return "\n".join([
        f"cut_rows -endcap_master {ENDCAP.name}",
        f"tapcell -distance {spacing.distance:g} -tapcell_master {TAP.name} -endcap_master {ENDCAP.name}",
        "",
    ])


def config_text(stock, found, fill, vdd):
    join = " ".join
    lines = [
        f"include {stock}/config.mk",
        "",
        "# SITE AND VIEWS",
        "export PLACE_SITE = ugvale_site",
        f"export SC_LEF = {found['site']}",
        f"export ADDITIONAL_LEFS = {join(str(path) for path in found['lef'])}",
        f"export LIB_FILES = {found['liberty']}",
        f"export TYP_LIB_FILES = {found['liberty']}",
        f"export GDS_FILES = {join(str(path) for path in found['gds'])}",
        "",
        "# CELLS",
        f"export DONT_USE_CELLS = {TAP.name} {ENDCAP.name} {join(fill)}",
        f"export FILL_CELLS = {join(fill)}",
        f"export MIN_BUF_CELL_AND_PORTS = {CLOCK_BUFFER} A X",
        f"export ABC_DRIVER_CELL = {CLOCK_BUFFER}",
        f"export CTS_BUF_LIST = {CLOCK_BUFFER}",
        "# No tie cells exist yet, and the netlist holds no constant",
        "export SKIP_REPAIR_TIE_FANOUT = 1",
        "",
        "# PLATFORM SCRIPTS",
        "export PDN_TCL = $(PLATFORM_DIR)/pdn.tcl",
        "export TAPCELL_TCL = $(PLATFORM_DIR)/tapcell.tcl",
        "export MAKE_TRACKS = $(PLATFORM_DIR)/make_tracks.tcl",
        f"export PWR_NETS_VOLTAGES = VDD {vdd:g}",
        "",
    ]
    return "\n".join(lines)


def write_platform(folder, canvas, sizing, build, spacing, stock=None):
    """Overlay of the stock platform under folder: our own config.mk, power grid, tracks and tap
    script, and links to every other stock file."""
    stock = Path(stock) if stock else stock_platform()
    found = views(build, row_cells())
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    for entry in sorted(stock.iterdir()):
        if entry.name in OWN_FILES:
            continue
        link = folder / entry.name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(entry.resolve())

    header = "# Written by ugvale.soft.platform"
    write_atomic(folder / "config.mk", f"{header} over the stock {KIT} platform\n"
                 + config_text(stock, found, FILL_CELLS, sizing.vdd))
    write_atomic(folder / "pdn.tcl", f"{header} from the stock pdn.tcl and params/canvas.toml\n"
                 + pdn_script((stock / "pdn.tcl").read_text(), canvas))
    write_atomic(folder / "make_tracks.tcl", f"{header} from params/canvas.toml\n"
                 + track_script((stock / "make_tracks.tcl").read_text(), canvas))
    write_atomic(folder / "tapcell.tcl",
                 f"{header}: {ENDCAP.name} at both ends of every row and {TAP.name} at a checkerboard "
                 f"distance of {spacing.distance:g} um, which puts the "
                 f"farthest diffusion {spacing.worst:g} um from a tie\n" + tapcell_script(spacing))
    return found
