import argparse
import csv
import math
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from ugvale.params import ROOT
from ugvale.views.verilog import AXES, ViewError, liberty_text, read_liberty, table_index, table_templates

COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
AIM_PCT = 2.0
TABLE = ROOT / "build" / "signoff" / "glue_typ" / "models" / "reference.typ.csv"
LIBERTY = ROOT / "build" / "lib" / "glue_typ.lib"


class ReferenceTableError(Exception):
    pass


@dataclass(frozen=True)
class Entry:
    cell: str
    arc: str
    timing_type: str
    table: str
    index: tuple        # positions in index_1 (slew) and index_2 (load)
    own_ps: float
    kit_ps: float

    @property
    def error_pct(self):
        return 100 * (self.own_ps - self.kit_ps) / abs(self.kit_ps)


@dataclass(frozen=True)
class CellSummary:
    cell: str
    entries: int
    median_pct: float
    worst: Entry
    slew_ns: float
    load_pf: float

    @property
    def above_aim(self):
        return self.median_pct > AIM_PCT


# TABLE READING
def _number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise ReferenceTableError(f"{where}: {column} '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReferenceTableError(f"{where}: {column} '{text}' is not finite")
    return value


def _entry(row, where):
    if None in row:
        raise ReferenceTableError(f"{where}: {len(COLUMNS) + len(row[None])} fields, the header has "
                                  f"{len(row) - 1}")
    if any(row[column] is None for column in COLUMNS):
        raise ReferenceTableError(f"{where}: fewer fields than the header's {len(row)}")
    for column in ("cell", "arc", "timing_type", "table"):
        if not row[column].strip():
            raise ReferenceTableError(f"{where}: {column} is empty")
    pins = row["arc"].split("-")
    if len(pins) != 2 or not all(pins):
        raise ReferenceTableError(f"{where}: arc '{row['arc']}' is not RELATED-PIN")
    positions = row["index"].split()
    if len(positions) != 2 or not all(position.isdigit() for position in positions):
        raise ReferenceTableError(f"{where}: index '{row['index']}' is not two table positions")
    kit_ps = _number(row["kit_ps"], "kit_ps", where)
    if kit_ps == 0:
        raise ReferenceTableError(f"{where}: kit_ps is 0, so no error can be taken against it")
    return Entry(row["cell"].strip(), row["arc"].strip(), row["timing_type"].strip(), row["table"].strip(),
                 tuple(int(position) for position in positions), _number(row["own_ps"], "own_ps", where), kit_ps)


def read_table(path):
    """Every entry of signoff's reference table, refusing a missing column, a garbled row or no row."""
    path = Path(path)
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = [column for column in COLUMNS if column not in (reader.fieldnames or ())]
            if missing:
                raise ReferenceTableError(f"{path}: no column {', '.join(missing)}")
            entries = [_entry(row, f"{path} line {reader.line_num}") for row in reader]
    except FileNotFoundError:
        raise ReferenceTableError(f"{path}: no such table, which signoff's reference check writes") from None
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ReferenceTableError(f"{path}: cannot be read as a table ({error})") from None
    if not entries:
        raise ReferenceTableError(f"{path}: the table holds no entry")
    return entries


# TABLE INDICES
def _group(parent, kind, match, where):
    found = [group for group in parent.get_groups(kind) if match(group)]
    if len(found) != 1:
        raise ReferenceTableError(f"{where}: expected one {kind} group in the Liberty, found {len(found)}")
    return found[0]


def _names(group):
    return [liberty_text(argument) for argument in group.args]


def table_indices(library, entry):
    """Slew and load indices of the Liberty table that an entry names."""
    where = f"{entry.cell} {entry.arc} {entry.timing_type} {entry.table}"
    related, pin = entry.arc.split("-")
    cell = _group(library, "cell", lambda group: _names(group)[:1] == [entry.cell], where)
    pin_group = _group(cell, "pin", lambda group: pin in _names(group), where)

    def matches(timing):
        def attribute(key, default=""):
            values = timing.get_attributes(key)
            return liberty_text(values[0]) if values else default
        return (attribute("related_pin").split() == [related]
                and attribute("timing_type", "combinational") == entry.timing_type)

    timing = _group(pin_group, "timing", matches, where)
    table = _group(timing, entry.table, lambda group: True, where)
    templates = table_templates(library)
    name = liberty_text(table.args[0]) if table.args else ""
    if name not in templates:
        raise ReferenceTableError(f"{where}: no lu_table_template '{name}'")
    template, axes = templates[name]
    if axes != AXES:
        raise ReferenceTableError(f"{where}: template '{name}' has variables {axes}, not slew and load {AXES}")
    try:
        return table_index(table, template, "index_1", where), table_index(table, template, "index_2", where)
    except ViewError as error:
        raise ReferenceTableError(str(error)) from None


# signoff names an entry by its place in the table alone, so slew and load are read from the Liberty it
# compared. At typ that Liberty is on the kit's own index, so both tables agree on every place.
def locate(library, entry, cache):
    key = (entry.cell, entry.arc, entry.timing_type, entry.table)
    if key not in cache:
        cache[key] = table_indices(library, entry)
    slews, loads = cache[key]
    row, column = entry.index
    if row >= len(slews) or column >= len(loads):
        raise ReferenceTableError(f"{' '.join(key)}: index {row} {column} lies outside the Liberty's "
                                  f"{len(slews)} x {len(loads)} table")
    return slews[row], loads[column]


# SUMMARY
def summarise(entries, library):
    """Each cell's entry count, median and worst error with its place, in the order of the table."""
    cache = {}
    by_cell = {}
    for entry in entries:
        locate(library, entry, cache)
        by_cell.setdefault(entry.cell, []).append(entry)
    summaries = []
    for cell, own in by_cell.items():
        worst = max(own, key=lambda entry: abs(entry.error_pct))
        slew, load = locate(library, worst, cache)
        summaries.append(CellSummary(cell, len(own), statistics.median(abs(entry.error_pct) for entry in own),
                                     worst, slew, load))
    return summaries


def report(entries, summaries):
    pooled = statistics.median(abs(entry.error_pct) for entry in entries)
    width = max(len("cell"), *(len(summary.cell) for summary in summaries))
    lines = [f"{'cell':<{width}}  entries  median  worst",
             *(f"{summary.cell:<{width}}  {summary.entries:7d}  {summary.median_pct:5.2f}%  "
               f"{summary.worst.error_pct:+.2f}% on {summary.worst.table} {summary.worst.arc} at "
               f"{summary.slew_ns:g} ns and {summary.load_pf * 1000:g} fF"
               f"{f', above the {AIM_PCT:g}% aim' if summary.above_aim else ''}"
               for summary in summaries),
             f"{'pooled':<{width}}  {len(entries):7d}  {pooled:5.2f}%"]
    furthest = max(summaries, key=lambda summary: summary.median_pct)
    lines.append(f"furthest from the kit: {furthest.cell} at {furthest.median_pct:.2f}%")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m ugvale.views.reference",
                                     description="each kit cell's error against the kit's tables")
    parser.add_argument("table", type=Path, nargs="?", default=TABLE, help="signoff's reference table")
    parser.add_argument("liberty", type=Path, nargs="?", default=LIBERTY,
                        help="the Liberty that signoff compared, for the slew and load of each index")
    arguments = parser.parse_args(argv)
    try:
        entries = read_table(arguments.table)
        library = read_liberty(arguments.liberty)
        summaries = summarise(entries, library)
    except (ReferenceTableError, ViewError) as error:
        print(f"reference: {error}", file=sys.stderr)
        return 2
    print(f"kit reference, {arguments.table}")
    print(report(entries, summaries))
    return 0


if __name__ == "__main__":
    sys.exit(main())
