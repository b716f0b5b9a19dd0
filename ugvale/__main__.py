import argparse
import sys
from pathlib import Path

from ugvale.cells.lef import LefError
from ugvale.cells.table import CellError
from ugvale.characterise.settings import load_nominal
from ugvale.params import ROOT, ParamsError, load_canvas, load_sizing, write_atomic
from ugvale.tiler.shift import ShiftError
from ugvale.views.kit_compare import KitCompareError
from ugvale.views.verilog import ViewError


def build_cell(name, build, params):
    from ugvale.cells.generate import generate
    from ugvale.cells.lef import write_lef
    from ugvale.cells.schematic import write_schematic
    from ugvale.cells.endcap import build_endcap
    from ugvale.cells.fill import build_fill
    from ugvale.cells.table import ENDCAP, FILLS, TAP, lookup
    from ugvale.cells.tap import build_tap

    canvas = load_canvas(params / "canvas.toml")
    sizing = load_sizing(params / "sizing.toml")
    gds = build / "gds" / f"{name}.gds"
    if name == TAP.name:
        size = build_tap(canvas, sizing.l, gds, build / "cells" / f"{name}.spice", build / "lef" / f"{name}.lef",
                         build / "work" / "lef")
    elif name == ENDCAP.name:
        size = build_endcap(canvas, sizing.l, gds, build / "cells" / f"{name}.spice", build / "lef" / f"{name}.lef",
                            build / "work" / "lef")
    elif name in FILLS:
        size = build_fill(name, canvas, sizing.l, gds, build / "cells" / f"{name}.spice",
                          build / "lef" / f"{name}.lef", build / "work" / "lef")
    else:
        cell = lookup(name)
        size = generate(cell, canvas, sizing, gds)
        write_atomic(build / "cells" / f"{name}.spice", write_schematic(cell, sizing))
        write_lef(cell, canvas, size, gds, build / "lef" / f"{name}.lef", build / "work" / "lef")
    print(f"{name}: {size[0]:.2f} x {size[1]:.2f} um, GDS, schematic and LEF in {build}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ugvale")
    parser.add_argument("--build", type=Path, default=ROOT / "build")
    parser.add_argument("--params", type=Path, default=ROOT / "params")
    commands = parser.add_subparsers(dest="command", required=True)
    cell_command = commands.add_parser("cell", help="draw a cell with its schematic and LEF")
    cell_command.add_argument("cells", nargs="+")
    commands.add_parser("site", help="write the site LEF")
    commands.add_parser("array", help="tile the drawn central cells and ug_tap into the test array")
    commands.add_parser("slice-array", help="tile SIPO bits, a tap slice and end caps at the tap spacing's limit")
    commands.add_parser("shift", help="shift a bit through the extracted SIPO proof array in ngspice at tt")
    verilog_command = commands.add_parser("verilog", help="write the cell models with Liberty delays")
    verilog_command.add_argument("--liberty", type=Path,
                                 help="Liberty with the delays (default lib/ugvale_tt.lib under --build)")
    characterise_command = commands.add_parser("characterise", help="write Liberty from ngspice runs")
    characterise_command.add_argument("--glue", action="store_true",
                                      help="the kit cells of the glue configuration instead of ugvale's own")
    characterise_command.add_argument("--corner", action="append", help="one corner alone (may repeat)")
    compare_command = commands.add_parser("compare", help="run the kit comparison bench and write its results")
    compare_command.add_argument("--doc", type=Path, default=ROOT / "doc")
    compare_command.add_argument("--doc-only", action="store_true",
                                 help="write the document from the committed results without simulating")
    compare_command.add_argument("--workers", type=int, default=3, help="ngspice runs at once")
    study_command = commands.add_parser("canvas-study", help="draw the central cells on candidate rows and rails")
    study_command.add_argument("--jobs", type=int, default=4, help="candidates drawn and signed off at once")
    study_command.add_argument("--doc", type=Path, default=ROOT / "doc")
    commands.add_parser("rail-current", help="supply current of the extracted flip-flop on one clock edge at ff")
    explore_command = commands.add_parser("explore", help="choose supply, gate length and widths")
    explore_command.add_argument("--check", action="store_true",
                                 help="sweep V_C and its neighbours again and compare with params/sizing.toml")
    explore_command.add_argument("--doc", type=Path, default=ROOT / "doc")
    commands.add_parser("edge", help="choose each configuration's driver edge from ug_inv_1's output edges")
    arguments = parser.parse_args(argv)

    try:
        if arguments.command == "cell":
            for name in arguments.cells:
                build_cell(name, arguments.build, arguments.params)
        elif arguments.command == "site":
            from ugvale.cells.lef import site_lef
            canvas = load_canvas(arguments.params / "canvas.toml")
            write_atomic(arguments.build / "lef" / "ugvale_site.lef", site_lef(canvas))
        elif arguments.command == "array":
            from ugvale.cells.array import NAME, build_array
            canvas = load_canvas(arguments.params / "canvas.toml")
            placed, size, (distance, placement, well) = build_array(canvas, arguments.build,
                                                                    arguments.build / "work" / "lef")
            print(f"{NAME}: {size[0]:.2f} x {size[1]:.2f} um, {len(placed)} instances, worst {well} diffusion "
                  f"{distance:.3f} um from a tie ({placement.cell}, row {placement.row} column {placement.column})")
        elif arguments.command == "slice-array":
            from ugvale.tiler.array import NAME, build_array, template_from_slice
            from ugvale.tiler.slice import load_slices
            canvas = load_canvas(arguments.params / "canvas.toml")
            template = template_from_slice(load_slices(arguments.params / "slice.toml"))
            placed, size, (distance, instance, well) = build_array(canvas, template, arguments.build,
                                                                   arguments.build / "work" / "lef")
            print(f"{NAME}: {size[0]:.2f} x {size[1]:.2f} um, {len(placed)} instances, N = "
                  f"{template.bits_between_taps}, worst {well} diffusion {distance:.3f} um from a tie ({instance})")
        elif arguments.command == "shift":
            from ugvale.tiler.shift import shift_command
            return shift_command(arguments.params, arguments.build)
        elif arguments.command == "verilog":
            from ugvale.views.verilog import write_verilog
            liberty = arguments.liberty or arguments.build / "lib" / "ugvale_tt.lib"
            nominal = load_nominal(arguments.params / "characterise.toml")
            write_atomic(arguments.build / "verilog" / "ugvale.v",
                         write_verilog(liberty, nominal.slew, nominal.load))
        elif arguments.command == "characterise":
            from ugvale.characterise.main import main as characterise_main
            return characterise_main(arguments)
        elif arguments.command == "compare":
            from ugvale.views.kit_compare import compare_command as kit_compare
            return kit_compare(arguments.params, arguments.build, arguments.doc, arguments.doc_only,
                               arguments.workers)
        elif arguments.command == "canvas-study":
            from ugvale.canvas.study import study_command
            return study_command(ROOT, arguments.params, arguments.doc, arguments.jobs)
        elif arguments.command == "rail-current":
            from ugvale.canvas.rail import rail_command
            return rail_command(arguments.params, arguments.build)
        elif arguments.command == "explore":
            from ugvale.explore.main import explore_command
            return explore_command(arguments.params, arguments.build, arguments.doc, arguments.check)
        elif arguments.command == "edge":
            from ugvale.characterise.edge_gen import EdgeError, edge_command
            from ugvale.spice import SpiceError
            try:
                return edge_command(arguments.params, arguments.build)
            except (EdgeError, SpiceError) as error:
                print(f"ugvale: edge: {error}", file=sys.stderr)
                return 2
    except (ParamsError, CellError, LefError, ViewError, KitCompareError, ShiftError) as error:
        print(f"ugvale: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
