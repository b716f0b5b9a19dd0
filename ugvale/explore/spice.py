import re
from pathlib import Path

from ugvale.params import ROOT, check_kit
from ugvale.spice import FAILED_MEASURE, KIT, SpiceError, simulate

BENCHES = ROOT / "benches" / "explore"
FAILED = ROOT / "build" / "explore" / "failed"
STDCELL = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def corner_lines(process, temp):
    return [f".lib cornerMOSlv.lib mos_{process}", f".temp {temp:g}"]


def parameter_line(values):
    return ".param " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


def kit_cells(names, length_um):
    """The kit's netlists of these cells with every 130 nm gate drawn at another length."""
    kit = check_kit(KIT)
    text = (kit / STDCELL).read_text()
    parts = []
    for name in names:
        match = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise SpiceError(f"the kit's netlist has no subcircuit {name}")
        body = match.group(0)
        if " l=130.00n" not in body:
            raise SpiceError(f"{name}: no 130 nm device in the kit's netlist to scale")
        parts.append(body.replace(" l=130.00n", f" l={length_um * 1000:.1f}n"))
    return "\n".join(parts) + "\n"


def parse(log_text):
    """Measured figures by name, and the names of measures that found nothing."""
    figures = {}
    missed = set()
    lines = log_text.splitlines()
    starts = [index for index, line in enumerate(lines) if "Measurements for" in line]
    for line in lines[starts[0] if starts else len(lines):]:
        if line.startswith("Total analysis time"):
            break
        found = MEASURE.match(line.strip())
        if found:
            figures[found.group(1).lower()] = float(found.group(2))
            continue
        failed = FAILED_MEASURE.match(line)
        if failed:
            missed.add(failed.group(1).lower())
    return figures, missed


def run(deck, include, files=None, label=None):
    """Run one bench, named in benches/explore or given as a path, with run.inc and extra files beside it."""
    source = deck if isinstance(deck, Path) else BENCHES / deck
    if not source.is_file():
        raise SpiceError(f"no bench {source}")
    text = simulate(source.read_text(), {"run.inc": "\n".join(include) + "\n", **(files or {})},
                    FAILED, label or source.stem)
    return parse(text)
