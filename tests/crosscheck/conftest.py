import re
from pathlib import Path

import pytest

from ugvale.params import load_sizing
from ugvale.spice import simulate

ROOT = Path(__file__).resolve().parents[2]
LIBERTY = ROOT / "build" / "lib" / "ugvale_tt.lib"
NETLIST = ROOT / "build" / "extracted" / "ug_inv_1.spice"
FAILED = ROOT / "build" / "crosscheck" / "failed"
UNITS = {"time_unit": "1ns", "voltage_unit": "1V", "leakage_power_unit": "1pW"}


# BUILT VIEWS
@pytest.fixture(scope="session")
def built():
    missing = [str(path.relative_to(ROOT)) for path in (LIBERTY, NETLIST) if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing; run make lib first", pytrace=False)


@pytest.fixture(scope="session")
def library(built):
    # liberty-parser loads sympy, about a second, so the file is read once a session
    from liberty.parser import LibertyParserError, parse_liberty

    try:
        library = parse_liberty(LIBERTY.read_text())
    except LibertyParserError as error:
        pytest.fail(f"{LIBERTY}: cannot be read as Liberty ({error})", pytrace=False)
    for key, unit in UNITS.items():
        if str(library[key]).strip('"') != unit:
            pytest.fail(f"{LIBERTY}: {key} is {library[key]}, the cross-checks need {unit}", pytrace=False)
    if [str(part).lower() for part in library["capacitive_load_unit"]] != ["1", "pf"]:
        pytest.fail(f"{LIBERTY}: capacitive_load_unit must be (1, pf)", pytrace=False)
    return library


def single(parent, kind, name=None):
    groups = parent.get_groups(kind, name)
    if len(groups) != 1:
        where = " ".join(str(arg) for arg in parent.args)
        pytest.fail(f"{LIBERTY}: {parent.group_name} {where} has {len(groups)} {kind} {name or ''} groups, "
                    f"not one", pytrace=False)
    return groups[0]


@pytest.fixture(scope="session")
def inverter(library):
    return single(library, "cell", "ug_inv_1")


@pytest.fixture(scope="session")
def input_pin(inverter):
    return single(inverter, "pin", "A")


@pytest.fixture(scope="session")
def tables(inverter):
    """Slew index, load index and values of every table of the arc from A to Y, by table name."""
    output = single(inverter, "pin", "Y")
    found = {}
    for parent in (single(output, "timing"), single(output, "internal_power")):
        for table in parent.groups:
            found[table.group_name] = (list(table.get_array("index_1")[0]), list(table.get_array("index_2")[0]),
                                       table.get_array("values"))
    return found


@pytest.fixture(scope="session")
def netlist(built):
    text = NETLIST.read_text()
    # The decks place the cell by this port order
    if not re.search(r"^\.subckt ug_inv_1 A Y VDD VSS\s*$", text, re.MULTILINE | re.IGNORECASE):
        pytest.fail(f"{NETLIST}: no '.subckt ug_inv_1 A Y VDD VSS' line", pytrace=False)
    return text


@pytest.fixture(scope="session")
def corner():
    return load_sizing().corners["tt"]


# SIMULATION
def header(corner, title):
    return [f"* {title}", f".lib cornerMOSlv.lib mos_{corner.process}", f".temp {corner.temp:g}",
            ".include cell.spice"]


def figures(log, names, label=None):
    """Values of named measures or printed vectors in an ngspice log."""
    values = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*(\S+)", log, re.MULTILINE | re.IGNORECASE)
        try:
            values[name] = float(match.group(1))
        except (AttributeError, ValueError):
            pytest.fail(f"{label + ': ' if label else ''}the ngspice log has no value of {name}", pytrace=False)
    return values


@pytest.fixture(scope="session")
def spice(netlist, corner):
    """Run one deck beside the extracted inverter and return the named figures."""
    def run(title, lines, names, label):
        deck = "\n".join([*header(corner, title), *lines, ".end", ""])
        return figures(simulate(deck, {"cell.spice": netlist}, FAILED, label), names)
    return run
