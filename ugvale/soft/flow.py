import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from ugvale.cells.array import load_footprints
from ugvale.cells.table import CENTRAL_CELLS, CellError
from ugvale.params import ROOT, ParamsError, load_canvas, load_sizing, write_atomic
from ugvale.soft.platform import KIT, PlatformError, checkerboard_distance, write_platform

DESIGN = "ug_frame_soft"
HERE = Path(__file__).resolve().parent
SDC = HERE / "flow.sdc"
# Kept a level down, because every cell's build depends on ugvale/*/*.tcl
SCRIPTS = HERE / "flow_scripts"
SEED = 7
UTILISATION = 40            # percent of the core in cells, before taps and fill
PLACE_DENSITY = 0.60
FLOW_TIMEOUT_S = 1800
REPORT_TIMEOUT_S = 300
TIMING_FIGURES = ("setup_ns", "hold_ns", "register_setup_ns", "register_hold_ns", "slew_violations",
                  "capacitance_violations", "clock_slew_ns")
AREA_FIGURES = ("core_um2", "die_um2", "cell_um2")


class FlowError(Exception):
    pass


def cores():
    return max(1, len(os.sched_getaffinity(0)))


def results(work):
    return Path(work) / "results" / KIT / DESIGN / "base"


def design_config(platform, netlist, work):
    lines = [
        f"export DESIGN_NAME = {DESIGN}",
        f"export PLATFORM = {KIT}",
        f"export PLATFORM_DIR = {platform}",
        f"export VERILOG_FILES = {netlist}",
        f"export SYNTH_NETLIST_FILES = {netlist}",
        f"export SDC_FILE = {SDC}",
        f"export CORE_UTILIZATION = {UTILISATION}",
        f"export PLACE_DENSITY = {PLACE_DENSITY:g}",
        f"export OR_SEED = {SEED}",
        # The grid's via stacks at the ends of the followpins lie where the pin placer puts pins on the
        # left and right edges, which left Metal3 spacing errors that the router could not clear
        "export PLACE_PINS_ARGS = -exclude left:* -exclude right:*",
        "",
    ]
    return f"# Written by ugvale.soft.flow for {work}\n" + "\n".join(lines)


def read_figures(text, names):
    """Figures printed as 'name value [where]' lines, each exactly once and numeric."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        if words[0] in found:
            raise FlowError(f"'{words[0]}' is printed twice")
        try:
            value = float(words[1])
        except (IndexError, ValueError):
            value = math.nan
        # OpenSTA prints an unconstrained slack as INF or 1e30
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise FlowError(f"unreadable figure line: {line!r}")
        found[words[0]] = (value, " ".join(words[2:]))
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the report")
    return found


def read_cells(text):
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "cell":
            continue
        if len(words) != 3 or not words[2].isdigit():
            raise FlowError(f"unreadable cell line: {line!r}")
        counts[words[1]] = int(words[2])
    if not counts:
        raise FlowError("no cell counts in the report")
    return counts


def run(command, log, timeout, env=None, cwd=None):
    with open(log, "w") as handle:
        try:
            process = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=cwd,
                                     timeout=timeout)
        except FileNotFoundError:
            raise FlowError(f"{command[0]} is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise FlowError(f"{' '.join(map(str, command[:2]))} took more than {timeout} s, see {log}") from None
    if process.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:2]))} failed with status {process.returncode}, see {log}")
    return Path(log).read_text()


def run_flow(netlist, soft, canvas, sizing, build):
    netlist = Path(netlist).resolve()
    if not netlist.is_file():
        raise FlowError(f"no synthesised netlist at {netlist} (make soft-synth)")
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise FlowError("FLOW_HOME is not set")

    footprints = load_footprints(build, list(CENTRAL_CELLS))
    spacing = checkerboard_distance(canvas, footprints)
    platform = soft / "platform"
    write_platform(platform, canvas, sizing, build, spacing)
    print(f"{DESIGN}: ug_tap at a tapcell distance of {spacing.distance:g} um, farthest diffusion "
          f"{spacing.worst:g} um from a tie ({spacing.cell}, {spacing.well})")

    # A fresh run folder, so that no stage of an older run is taken for this one
    work = soft / "flow"
    if work.exists():
        subprocess.run(["rm", "-rf", str(work)], check=True)
    work.mkdir(parents=True)
    config = work / "config.mk"
    write_atomic(config, design_config(platform, netlist, work))
    count = cores()
    command = ["make", "-C", home, f"DESIGN_CONFIG={config}", f"WORK_HOME={work}", f"NUM_CORES={count}",
               "finish"]
    print(f"{DESIGN}: flow on {count} cores in {work}")
    run(command, work / "flow.log", FLOW_TIMEOUT_S)

    final = results(work)
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef", "6_final.sdc"):
        if not (final / name).is_file():
            raise FlowError(f"the flow left no {final / name}")
    return work, spacing


def report(work, build):
    final = results(work)
    cells_text = run(["openroad", "-no_init", "-no_splash", "-exit", str(SCRIPTS / "cells.tcl")],
                     work / "cells.log", REPORT_TIMEOUT_S, env={**os.environ, "FLOW_ODB": str(final / "6_final.odb")})
    figures = {"cells": read_cells(cells_text), "area": read_figures(cells_text, AREA_FIGURES)}
    for corner in ("tt", "ss"):
        liberty = build / "lib" / f"ugvale_{corner}.lib"
        if not liberty.is_file():
            raise FlowError(f"no Liberty at {liberty}")
        env = {**os.environ, "FLOW_LIBERTY": str(liberty), "FLOW_NETLIST": str(final / "6_final.v"),
               "FLOW_SDC": str(final / "6_final.sdc"), "FLOW_SPEF": str(final / "6_final.spef")}
        text = run(["sta", "-no_init", "-no_splash", "-exit", str(SCRIPTS / "timing.tcl")],
                   work / f"timing_{corner}.log", REPORT_TIMEOUT_S, env=env)
        figures[corner] = read_figures(text, TIMING_FIGURES)
    return figures


def summary(figures, spacing):
    lines = [f"tap_distance_um {spacing.distance:g} worst {spacing.worst:g} {spacing.cell} {spacing.well}"]
    lines += [f"cell {name} {count}" for name, count in sorted(figures["cells"].items())]
    lines.append(f"instances {sum(figures['cells'].values())}")
    area = figures["area"]
    for name in AREA_FIGURES:
        lines.append(f"{name} {area[name][0]:g}")
    lines.append(f"utilisation_pct {100 * area['cell_um2'][0] / area['core_um2'][0]:.1f}")
    for corner in ("tt", "ss"):
        for name in TIMING_FIGURES:
            value, where = figures[corner][name]
            lines.append(f"{corner} {name} {value:g} {where}".rstrip())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ugvale.soft.flow")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--params", type=Path, default=ROOT / "params")
    parser.add_argument("--netlist", type=Path, help="synthesised netlist (default soft/ug_frame_soft.v under --build)")
    arguments = parser.parse_args(argv)
    build = arguments.build.resolve()
    soft = build / "soft"
    netlist = arguments.netlist or soft / f"{DESIGN}.v"
    try:
        canvas = load_canvas(arguments.params / "canvas.toml")
        sizing = load_sizing(arguments.params / "sizing.toml")
        work, spacing = run_flow(netlist, soft, canvas, sizing, build)
        figures = report(work, build)
    except (FlowError, PlatformError, ParamsError, CellError) as error:
        print(f"ugvale.soft.flow: {error}", file=sys.stderr)
        return 1
    text = summary(figures, spacing)
    write_atomic(soft / "summary.txt", text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
