import os
import re
import subprocess
from collections import Counter
from pathlib import Path

from ugvale.cells.table import CENTRAL_CELLS
from ugvale.params import ROOT

HERE = Path(__file__).resolve().parent
TOP = "ug_frame_soft"
RTL = (ROOT / "rtl" / "ug_frame_soft.v",)
LIBERTY = ROOT / "lib" / "ugvale_tt.lib"
TECHMAP = HERE / "techmap.v"
NETLIST = ROOT / "build" / "soft" / "ug_frame_soft.v"
TIMEOUT = 120  # seconds


class SoftError(Exception):
    pass


def run_yosys(template, work, name, **fields):
    work.mkdir(parents=True, exist_ok=True)
    script = work / f"{name}.ys"
    script.write_text((HERE / template).read_text().format(**fields))
    log = work / f"{name}.log"
    try:
        run = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)], cwd=work,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except FileNotFoundError:
        raise SoftError("yosys is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SoftError(f"yosys {name} ran past {TIMEOUT} s (log {log})") from None
    if run.returncode != 0:
        errors = [line for line in (run.stdout + run.stderr).splitlines() if line.strip()]
        raise SoftError(f"yosys {name} failed (log {log}): " + " / ".join(errors[-6:]))
    return log


def reads(rtl):
    return "\n".join(f"read_verilog -icells {Path(path).resolve()}" for path in rtl)


def netlist_cells(text):
    """Cell count by type of a flat netlist that holds ugvale cells alone, without constants or assigns."""
    body = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    modules = re.findall(r"^\s*module\s+(\S+?)\s*\(", body, re.M)
    if len(modules) != 1:
        raise SoftError(f"netlist holds {len(modules)} modules, not one flat module")
    if re.search(r"^\s*assign\b", body, re.M):
        raise SoftError("netlist has an assign, which no cell drives")
    constant = re.search(r"\d*'[bhd][0-9a-fA-FxXzZ]+", body)
    if constant:
        raise SoftError(f"netlist has the constant {constant.group(0)}, and the library has no tie cell")
    instances = re.findall(r"^\s*(\\?\S+)\s+(\\?\S+)\s*\(\s*$", body, re.M)
    counts = Counter(cell for cell, _ in instances)
    foreign = sorted(set(counts) - set(CENTRAL_CELLS))
    if foreign:
        raise SoftError(f"netlist instantiates {', '.join(foreign)}, which are not ugvale logic cells")
    if not counts:
        raise SoftError("netlist has no cell instance")
    return counts


def synthesise(netlist=NETLIST, rtl=RTL, techmap=TECHMAP, liberty=LIBERTY, top=TOP, work=None):
    netlist = Path(netlist).resolve()
    work = Path(work) if work else netlist.parent / "work"
    partial = netlist.with_name(netlist.name + ".partial.v")
    partial.unlink(missing_ok=True)
    run_yosys("synth.ys", work, "synth", liberty=Path(liberty).resolve(), reads=reads(rtl), top=top,
              techmap=Path(techmap).resolve(), statistics=work / "synth.stat", netlist=partial)
    counts = netlist_cells(partial.read_text())
    prove_equivalent(partial, rtl, liberty, top, work)
    os.replace(partial, netlist)
    return counts


def prove_equivalent(netlist, rtl=RTL, liberty=LIBERTY, top=TOP, work=None):
    """Proves that the netlist equals the RTL with Yosys's equivalence checker, or raises SoftError."""
    netlist = Path(netlist).resolve()
    work = Path(work) if work else netlist.parent / "work"
    status = work / "equivalence.status"
    status.unlink(missing_ok=True)
    try:
        run_yosys("equivalence.ys", work, "equivalence", liberty=Path(liberty).resolve(), reads=reads(rtl),
                  top=top, netlist=netlist, status=status)
    except SoftError as error:
        unproven = [line.strip() for line in status.read_text().splitlines()
                    if "Unproven" in line] if status.exists() else []
        if unproven:
            raise SoftError(f"{netlist.name} differs from the RTL at {len(unproven)} points: "
                            + " / ".join(unproven[:4])) from None
        raise
    text = status.read_text()
    if "Equivalence successfully proven!" not in text:
        raise SoftError(f"equivalence of {netlist.name} not proven: {text.strip()}")
    return int(re.search(r"Found (\d+) \$equiv cells", text).group(1))
