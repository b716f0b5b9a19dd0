import os
import sys
import time
from pathlib import Path

from ugvale.cells.table import CELLS, ENDCAP, FILLS, TAP
from ugvale.characterise.edge import load_edge
from ugvale.characterise.glue import kit_cell
from ugvale.characterise.liberty import library
from ugvale.characterise.measure import CharacteriseError, characterise
from ugvale.characterise.settings import lef_area, load_glue, load_grids, load_nominal
from ugvale.params import ParamsError, check_kit, load_sizing, write_atomic

KIT_LEF = Path("libs.ref") / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
GENERATOR = "ugvale.characterise from ngspice runs on the netlists that signoff extract writes"


def _netlists(cells, build):
    netlists = {}
    for cell in cells:
        path = build / "extracted" / f"{cell.name}.spice"
        if not path.is_file():
            raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
        netlists[cell.name] = path.read_text()
    return netlists


def characterise_command(params, build, glue=False, names=None):
    sizing = load_sizing(params / "sizing.toml")
    settings = params / "characterise.toml"
    if glue:
        kit_names, extra = load_glue(settings)
        cells = [kit_cell(name) for name in kit_names]
        corners = {**extra, "tt": sizing.corners["tt"]}
        grids = load_grids(corners, settings, section="glue")
        lef = check_kit("ihp-sg13g2") / KIT_LEF
        areas = {cell.name: lef_area(lef, cell.name) for cell in cells}
        physical = []
        stem = "glue"
        # Kit cells at our own corners take the edge of V_C, and at the kit's corners one of their own
        edge_names = {name: "glue" if name in sizing.corners else f"glue_{name}" for name in corners}
    else:
        cells = list(CELLS.values())
        corners = dict(sizing.corners)
        grids = load_grids(corners, settings)
        areas = {cell.name: lef_area(build / "lef" / f"{cell.name}.lef", cell.name) for cell in cells}
        physical = [(name, lef_area(build / "lef" / f"{name}.lef", name), footprint)
                    for name, footprint in ((TAP.name, "tap"), (ENDCAP.name, "endcap"),
                                            *((fill, "fill") for fill in FILLS))]
        stem = "ugvale"
        edge_names = {name: "ugvale" for name in corners}
    if names:
        unknown = set(names) - set(corners)
        if unknown:
            raise ParamsError(f"unknown corner {', '.join(sorted(unknown))}; there are {', '.join(corners)}")
        corners = {name: corners[name] for name in names}

    # Stale libraries go first, so a failed run leaves none behind
    outputs = {name: build / "lib" / f"{stem}_{name}.lib" for name in corners}
    for path in outputs.values():
        path.unlink(missing_ok=True)
    edges = {name: load_edge(edge_names[name], settings) for name in corners}
    netlists = _netlists(cells, build)
    started = time.monotonic()
    nominal = load_nominal(settings)
    results, runs = characterise(cells, list(corners.values()), grids, netlists, areas, edges,
                                 nominal_load=nominal.load)

    for name, corner in corners.items():
        text = library(stem, corner, grids[name], [results[name, cell.name] for cell in cells], GENERATOR,
                       edges[name], physical)
        write_atomic(outputs[name], text)
    lines = [f"{name}\t{run.decks}\t{run.simulations}\t{run.seconds:.1f}" for name, run in runs.items()]
    write_atomic(build / "characterise" / f"{stem}.runs.tsv", "\n".join(lines) + "\n")
    total = sum(run.simulations for run in runs.values())
    print(f"{stem}: {len(cells)} cells at {', '.join(corners)}, {total} simulations in "
          f"{time.monotonic() - started:.0f} s on {len(os.sched_getaffinity(0))} cores")
    return 0


def main(arguments):
    try:
        return characterise_command(arguments.params, arguments.build, arguments.glue, arguments.corner)
    except CharacteriseError as error:
        print(f"ugvale: characterise: {error}", file=sys.stderr)
        return 2
