import os
import subprocess
from pathlib import Path

from ugvale.params import check_kit, write_atomic

SITE = "ugvale_site"
SCRIPT = Path(__file__).with_name("lef.tcl")


class LefError(Exception):
    pass


def site_lef(canvas):
    return "\n".join([
        "# Written by ugvale.cells.lef from params/canvas.toml",
        "VERSION 5.7 ;",
        f"SITE {SITE}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {canvas.site:.2f} BY {canvas.row_height:.2f} ;",
        f"END {SITE}",
        "END LIBRARY",
        "",
    ])


def write_lef(cell, canvas, size, gds_path, lef_path, work, lef_class="CORE", site=SITE):
    """Abstract one cell with Magic's lef write and the kit's Magic set-up. A block takes no site."""
    kit = check_kit(canvas.kit)
    if not Path(gds_path).is_file():
        raise LefError(f"{cell.name}: no GDS at {gds_path}")
    rcfile = kit / "libs.tech" / "magic" / f"{canvas.kit}.magicrc"
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    raw = work / f"{cell.name}.magic.lef"
    raw.unlink(missing_ok=True)
    environment = dict(os.environ)
    environment.update({
        "UGVALE_GDS": str(Path(gds_path).resolve()),
        "UGVALE_CELL": cell.name,
        "UGVALE_WIDTH": f"{size[0]:.3f}",
        "UGVALE_HEIGHT": f"{size[1]:.3f}",
        "UGVALE_PINS": " ".join(f"{pin.name} {pin.direction} {pin.use}" for pin in cell.pins),
        "UGVALE_SITE": site,
        "UGVALE_CLASS": lef_class,
        "UGVALE_LEF": str(raw.resolve()),
    })
    log = work / f"{cell.name}.magic.log"
    with open(log, "w") as handle:
        result = subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(SCRIPT)],
            cwd=work, env=environment, stdout=handle, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL, timeout=300)
    if result.returncode != 0 or not raw.is_file():
        raise LefError(f"{cell.name}: Magic did not write a LEF (exit {result.returncode}); see {log}")
    text = raw.read_text()
    for pin in cell.pins:
        if f"PIN {pin.name}\n" not in text:
            raise LefError(f"{cell.name}: Magic's LEF has no pin {pin.name}; see {log}")
    if lef_class == "BLOCK":
        text = in_port_order(text, [pin.name for pin in cell.pins])
    header = f"# Written by ugvale.cells.lef with Magic's lef write from {cell.name}'s GDS\n"
    write_atomic(lef_path, header + text)


def in_port_order(text, ports):
    """Magic's LEF with its PIN groups in the schematic's port order, so a block with hundreds of
    ports needs no port list of its own in the sign-off configuration."""
    lines = text.splitlines(keepends=True)
    groups, before, after = {}, [], []
    current = None
    for line in lines:
        if current is None and line.startswith("  PIN "):
            current = line[6:].strip()
            groups[current] = [line]
        elif current is not None:
            groups[current].append(line)
            if line.strip() == f"END {current}":
                current = None
        elif groups:
            after.append(line)
        else:
            before.append(line)
    if current is not None or set(groups) != set(ports) or len(ports) != len(set(ports)):
        raise LefError(f"Magic's LEF pins do not match the {len(ports)} ports one for one")
    return "".join(before + [line for port in ports for line in groups[port]] + after)
