import atexit
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

from ugvale.params import ROOT, check_kit

BENCHES = ROOT / "benches" / "explore"
FAILED = ROOT / "build" / "explore" / "failed"
KIT = "ihp-sg13g2"
STDCELL = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SAFETY_TIMEOUT_S = 1800

MEASURE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FAILED_MEASURE = re.compile(r"^\s*\.?meas\w*\s+\w+\s+(\w+)\b.*failed!")
FATAL = re.compile(r"^(?!warning).*(error|timestep too small|aborted|not found)", re.IGNORECASE)


class SpiceError(Exception):
    pass


def workers():
    return max(1, len(os.sched_getaffinity(0)))


_folder = None


def _run_folder():
    """One scratch folder for each worker process, outside the repository."""
    global _folder
    if _folder is None or not _folder.is_dir():
        _folder = Path(tempfile.mkdtemp(prefix="ugvale-explore-"))
        atexit.register(shutil.rmtree, _folder, True)
    return _folder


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


def _fatal_lines(log_text):
    lines = []
    for line in log_text.splitlines():
        if line.startswith("Error: measure") or FAILED_MEASURE.match(line):
            continue
        if FATAL.search(line):
            lines.append(line.strip())
    return lines


def run(deck, include, files=None, label=None):
    """Run one bench, named in benches/explore or given as a path, with run.inc and extra files beside it."""
    kit = check_kit(KIT)
    source = deck if isinstance(deck, Path) else BENCHES / deck
    deck = source.name
    if not source.is_file():
        raise SpiceError(f"no bench {source}")
    folder = _run_folder()
    for old in folder.iterdir():
        if old.is_file():
            old.unlink()
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit has no ngspice set-up at {spiceinit}")
    # One thread a run, because the pool already keeps every core busy
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    shutil.copy(source, folder / "deck.sp")
    (folder / "run.inc").write_text("\n".join(include) + "\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.parent))
    log = folder / "run.log"
    try:
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                                    stdout=handle, stderr=subprocess.STDOUT,
                                    stdin=subprocess.DEVNULL, timeout=SAFETY_TIMEOUT_S)
        status = result.returncode
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        status = "timed out"
    text = log.read_text(errors="replace")
    fatal = _fatal_lines(text)
    if status != 0 or fatal:
        kept = FAILED / (label or deck.removesuffix(".sp"))
        kept.mkdir(parents=True, exist_ok=True)
        for name in ("deck.sp", "run.inc", "run.log"):
            shutil.copy(folder / name, kept / name)
        reason = fatal[0] if fatal else f"exit {status}"
        raise SpiceError(f"{deck}: ngspice failed ({reason}); deck and log kept in {kept}")
    return parse(text)
