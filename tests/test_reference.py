import pytest

from conftest import CASES, ROOT
from ugvale.views.reference import ReferenceTableError, main, read_table, report, summarise
from ugvale.views.verilog import read_liberty

LIBERTY = ROOT / "lib" / "glue_typ.lib"


@pytest.fixture(scope="module")
def library():
    return read_liberty(LIBERTY)


def reversed_rows(name, tmp_path):
    header, *rows = (CASES / name).read_text().splitlines()
    path = tmp_path / name
    path.write_text("\n".join([header, *reversed(rows)]) + "\n")
    return path


def by_cell(path, library):
    return {summary.cell: summary for summary in summarise(read_table(path), library)}


# PER-CELL FIGURES
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_worst_cell_and_entry_are_named_in_either_order(order, library, tmp_path):
    path = CASES / "reference_two_cells.csv"
    if order == "reversed":
        path = reversed_rows("reference_two_cells.csv", tmp_path)
    found = by_cell(path, library)

    inverter, buffer = found["sg13g2_inv_1"], found["sg13g2_buf_1"]
    assert (inverter.entries, buffer.entries) == (5, 3)
    assert inverter.median_pct == pytest.approx(4.0)
    assert buffer.median_pct == pytest.approx(1.0)
    assert inverter.worst.error_pct == pytest.approx(-9.0)
    assert (inverter.worst.table, inverter.slew_ns, inverter.load_pf) == ("fall_transition", 1.263, 0.0648)
    assert buffer.worst.error_pct == pytest.approx(3.0)
    assert (buffer.worst.table, buffer.slew_ns, buffer.load_pf) == ("cell_rise", 0.0186, 0.001)

    text = " ".join(report(read_table(path), list(found.values())).split())
    assert "furthest from the kit: sg13g2_inv_1 at 4.00%" in text
    assert "-9.00% on fall_transition A-Y at 1.263 ns and 64.8 fF" in text
    assert "pooled 8 3.50% furthest" in text


def test_cell_just_above_the_aim_prints_as_such(library, capsys):
    found = by_cell(CASES / "reference_aim.csv", library)
    assert found["sg13g2_inv_1"].median_pct == pytest.approx(2.01)
    assert found["sg13g2_buf_1"].median_pct == pytest.approx(1.99)
    assert found["sg13g2_inv_1"].above_aim
    assert not found["sg13g2_buf_1"].above_aim

    assert main([str(CASES / "reference_aim.csv"), str(LIBERTY)]) == 0
    lines = {line.split()[0]: line for line in capsys.readouterr().out.splitlines()}
    assert lines["sg13g2_inv_1"].endswith("above the 2% aim")
    assert "aim" not in lines["sg13g2_buf_1"]


def test_printed_from_the_command_line(capsys):
    assert main([str(CASES / "reference_two_cells.csv"), str(LIBERTY)]) == 0
    out = " ".join(capsys.readouterr().out.split())
    assert "sg13g2_buf_1 3 1.00% +3.00% on cell_rise A-X at 0.0186 ns and 1 fF" in out


# BROKEN INPUTS
def test_missing_table_fails(tmp_path, capsys):
    with pytest.raises(ReferenceTableError, match="no such table"):
        read_table(tmp_path / "reference.typ.csv")
    assert main([str(tmp_path / "reference.typ.csv"), str(LIBERTY)]) == 2
    assert "no such table" in capsys.readouterr().err


def test_missing_column_fails():
    with pytest.raises(ReferenceTableError, match="no column kit_ps"):
        read_table(CASES / "reference_no_kit_column.csv")


def test_garbled_number_fails():
    with pytest.raises(ReferenceTableError, match="line 3: own_ps '81.96.95' is not a number"):
        read_table(CASES / "reference_garbled.csv")


@pytest.mark.parametrize("row, message", [
    ("sg13g2_inv_1,A-Y,combinational,cell_rise,5,650.287,799.383", "index '5' is not two table positions"),
    ("sg13g2_inv_1,AY,combinational,cell_rise,5 5,650.287,799.383", "arc 'AY' is not RELATED-PIN"),
    ("sg13g2_inv_1,A-Y,combinational,cell_rise,5 5,650.287", "fewer fields"),
    ("sg13g2_inv_1,A-Y,combinational,cell_rise,5 5,650.287,799.383,1", "8 fields, the header has 7"),
    ("sg13g2_inv_1,A-Y,combinational,cell_rise,5 5,nan,799.383", "own_ps 'nan' is not finite"),
    ("sg13g2_inv_1,A-Y,combinational,cell_rise,5 5,650.287,0", "kit_ps is 0"),
    (",A-Y,combinational,cell_rise,5 5,650.287,799.383", "cell is empty"),
])
def test_garbled_row_fails(row, message, tmp_path):
    path = tmp_path / "reference.typ.csv"
    good = (CASES / "reference_two_cells.csv").read_text()
    path.write_text(good + row + "\n")
    with pytest.raises(ReferenceTableError, match=message):
        read_table(path)


def test_empty_table_fails():
    with pytest.raises(ReferenceTableError, match="holds no entry"):
        read_table(CASES / "reference_empty.csv")


def test_index_outside_the_liberty_fails(library):
    with pytest.raises(ReferenceTableError, match="index 7 0 lies outside the Liberty's 7 x 7 table"):
        summarise(read_table(CASES / "reference_outside.csv"), library)


def test_cell_missing_from_the_liberty_fails(library):
    with pytest.raises(ReferenceTableError, match="sg13g2_nand2_1 .* expected one cell group"):
        summarise(read_table(CASES / "reference_other_cell.csv"), library)


def test_missing_liberty_fails(tmp_path, capsys):
    assert main([str(CASES / "reference_two_cells.csv"), str(tmp_path / "glue_typ.lib")]) == 2
    assert "no such Liberty file" in capsys.readouterr().err
