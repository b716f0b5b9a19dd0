import re
import subprocess
import tomllib

import pytest

from conftest import CASES, ROOT, set_value
from ugvale.__main__ import main
from ugvale.cells.lef import LefError, site_lef, write_lef
from ugvale.cells.schematic import write_schematic
from ugvale.cells.table import CELLS, lookup
from ugvale.params import load_canvas, load_sizing
from ugvale.views.verilog import TIMING_DEFINE, ViewError, table_value, verilog_expression, write_verilog

LIBERTY = CASES / "specify_tt.lib"
SLEW = (0.05, 0.1, 0.2)
LOAD = (0.001, 0.005, 0.021)
INV_RISE = ((0.020, 0.040, 0.100), (0.030, 0.052, 0.120), (0.050, 0.080, 0.160))


def test_schematic_takes_widths_from_sizing(params):
    set_value(params / "sizing.toml", "inv", "wp_um", "1.25")
    text = write_schematic(lookup("ug_inv_1"), load_sizing(params / "sizing.toml"))
    assert text.splitlines()[1] == ".subckt ug_inv_1 A Y VDD VSS"
    assert "XMpmos Y A VDD VDD sg13_lv_pmos w=1.25u l=0.13u" in text
    assert "XMnmos Y A VSS VSS sg13_lv_nmos w=0.78u l=0.13u" in text


def test_schematic_of_fingered_inverter(params):
    for key, value in (("wn_um", "1.60"), ("wp_um", "2.20"), ("fingers", "2")):
        set_value(params / "sizing.toml", "inv", key, value)
    lines = write_schematic(lookup("ug_inv_1"), load_sizing(params / "sizing.toml")).splitlines()
    assert lines[0].startswith("* ug_inv_1, written by ugvale.cells.schematic")
    assert lines[1] == ".subckt ug_inv_1 A Y VDD VSS"
    assert lines[2:] == [
        "XMnmos Y A VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 m=2",
        "XMpmos Y A VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=2",
        ".ends",
    ]


def test_schematic_ports_follow_pin_table():
    for cell in CELLS.values():
        subckt = write_schematic(cell, load_sizing()).splitlines()[1].split()
        assert subckt[2:] == list(cell.ports)


def test_verilog_expressions():
    assert verilog_expression("!A") == "~A"
    assert verilog_expression("(A * !B) + (!A * B)") == "(A & ~B) | (~A & B)"
    with pytest.raises(ValueError, match="cannot translate"):
        verilog_expression("A ? B : C")


def delays(text):
    found = {}
    for cell, body in re.findall(r"module (\w+) (.*?)endmodule", text, re.S):
        for path, rise, fall in re.findall(r"\((\w+ => \w+)\) = \(([\d.e-]+), ([\d.e-]+)\);", body):
            found[cell, path] = (float(rise), float(fall))
    return found


def test_verilog_has_every_cell():
    text = write_verilog(LIBERTY, 0.1, 0.005)
    assert text.splitlines()[0].endswith("Liberty specify_tt at the nominal slew of 0.1 ns "
                                         "and load of 0.005 pF")
    for name in CELLS:
        assert f"module {name} (" in text


def test_non_unate_select_takes_its_own_delays():
    text = write_verilog(LIBERTY, 0.05, 0.005)
    assert "(S => X) = (0.11, 0.125);" in text
    assert "(A0 => X) = (0.09, 0.098);" in text


def test_table_value_between_indexes():
    # 0.75*0.75*0.052 + 0.75*0.25*0.120 + 0.25*0.75*0.080 + 0.25*0.25*0.160
    assert table_value(SLEW, LOAD, INV_RISE, 0.125, 0.009) == pytest.approx(0.07675)


def test_table_value_on_corners():
    assert table_value(SLEW, LOAD, INV_RISE, 0.05, 0.021) == pytest.approx(0.100)
    assert table_value(SLEW, LOAD, INV_RISE, 0.2, 0.001) == pytest.approx(0.050)


def test_table_value_of_wrong_size_fails():
    with pytest.raises(ViewError, match="do not match the index of 3 x 3"):
        table_value(SLEW, LOAD, INV_RISE[:2], 0.1, 0.005)


def test_rise_and_fall_keep_their_tables():
    found = delays(write_verilog(LIBERTY, 0.1, 0.005))
    assert found == {("ug_inv_1", "A => Y"): (0.052, 0.040), ("ug_bufclk_1", "A => X"): (0.078, 0.084),
                     ("ug_mux2_1", "A0 => X"): (0.1, 0.108), ("ug_mux2_1", "A1 => X"): (0.101, 0.11),
                     ("ug_mux2_1", "S => X"): (0.121, 0.136), ("ug_xor2_1", "A => X"): (0.152, 0.132),
                     ("ug_xor2_1", "B => X"): (0.157, 0.136)}


@pytest.mark.parametrize("slew, load", [(0.2001, 0.005), (0.1, 0.000999)])
def test_nominal_outside_table_fails(slew, load):
    with pytest.raises(ViewError, match="lies outside index"):
        write_verilog(LIBERTY, slew, load)


@pytest.mark.parametrize("damage, message", [
    ("missing", "no such Liberty file"),
    ("garbled", "cannot be read as Liberty"),
    ("no_bufclk", "has no cell ug_bufclk_1"),
    ("no_arc", "ug_inv_1 pin Y: no timing arc from A"),
])
def test_bad_liberty_leaves_no_view(params, tmp_path, capsys, damage, message):
    text = LIBERTY.read_text()
    liberty = tmp_path / "damaged.lib"
    if damage == "garbled":
        liberty.write_text(text[:len(text) // 2])
    elif damage == "no_bufclk":
        liberty.write_text(text.replace("cell (ug_bufclk_1)", "cell (ug_bufclk_2)"))
    elif damage == "no_arc":
        liberty.write_text(text.replace('related_pin : "A"', 'related_pin : "B"', 1))
    build = tmp_path / "build"
    assert main(["--params", str(params), "--build", str(build), "verilog",
                 "--liberty", str(liberty)]) == 2
    assert message in capsys.readouterr().err
    assert not (build / "verilog" / "ugvale.v").exists()


def test_icarus_waits_for_specify_delays(tmp_path):
    (tmp_path / "ugvale.v").write_text(write_verilog(LIBERTY, 0.1, 0.005))
    (tmp_path / "bench.v").write_text("""`timescale 1ps/1ps
module bench;
  reg a = 0;
  wire y, x;
  ug_inv_1 inverter (.A(a), .Y(y));
  ug_bufclk_1 buffer (.A(a), .X(x));
  always @(y) if ($time >= 1000) $display("Y %0d %b", $time, y);
  always @(x) if ($time >= 1000) $display("X %0d %b", $time, x);
  initial begin
    #1000 a = 1;
    #1000 a = 0;
    #1000 $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-gspecify", f"-D{TIMING_DEFINE}", "-o", "bench.vvp", "ugvale.v",
                    "bench.v"], cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True,
                         capture_output=True, text=True)
    changes = [line for line in run.stdout.splitlines() if line[:2] in ("Y ", "X ")]
    assert changes == ["Y 1040 0", "X 1078 1", "Y 2052 1", "X 2084 0"]


def test_site_lef_uses_canvas(params):
    set_value(params / "canvas.toml", None, "row_height_um", "5.88")
    assert "SIZE 0.48 BY 5.88 ;" in site_lef(load_canvas(params / "canvas.toml"))


def test_lef_of_missing_gds_fails(tmp_path):
    with pytest.raises(LefError, match="no GDS at"):
        write_lef(lookup("ug_inv_1"), load_canvas(), (1.44, 5.46), tmp_path / "none.gds",
                  tmp_path / "inv.lef", tmp_path / "work")
    assert not (tmp_path / "inv.lef").exists()


def test_signoff_corners_match_sizing():
    with open(ROOT / "signoff" / "ugvale.toml", "rb") as handle:
        corners = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    for name, corner in load_sizing().corners.items():
        assert corners[name]["process"] == corner.process
        assert corners[name]["vdd"] == pytest.approx(corner.vdd)
        assert corners[name]["temp"] == pytest.approx(corner.temp)


def test_lef_of_unlabelled_gds_fails(tmp_path):
    import klayout.db as db
    layout = db.Layout()
    layout.create_cell("ug_inv_1").shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1.44, 5.46))
    layout.write(str(tmp_path / "bare.gds"))
    with pytest.raises(LefError, match="has no pin"):
        write_lef(lookup("ug_inv_1"), load_canvas(), (1.44, 5.46), tmp_path / "bare.gds",
                  tmp_path / "inv.lef", tmp_path / "work")
    assert not (tmp_path / "inv.lef").exists()


def test_icarus_flip_flop_model(tmp_path):
    (tmp_path / "ugvale.v").write_text(write_verilog(LIBERTY, 0.1, 0.005))
    (tmp_path / "bench.v").write_text("""`timescale 1ns/1ps
module bench;
  reg d = 1, clk = 0, reset_b = 0;
  wire q;
  ug_dfrq_1 flop (.D(d), .CLK(clk), .RESET_B(reset_b), .Q(q));
  always #5 clk = ~clk;
  always @(q) $display("Q %0d %b", $time, q);
  initial begin
    #12 reset_b = 1;
    #10 d = 0;
    #10 d = 1;
    #5 reset_b = 0;
    #4 $finish;
  end
endmodule
""")
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "ugvale.v", "bench.v"], cwd=tmp_path, check=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    # Cleared at the first edge, D captured at 15, 25 and 35 ns, cleared at 37 ns without an edge
    changes = [line for line in run.stdout.splitlines() if line.startswith("Q ")]
    assert changes == ["Q 5 0", "Q 15 1", "Q 25 0", "Q 35 1", "Q 37 0"]


# REGISTER MODEL
def specify(text, cell):
    body = re.search(rf"module {cell} .*?endmodule", text, re.S).group(0)
    found = {}
    for check, arguments in re.findall(r"\$(setuphold|recrem|width)\(([^;]*)\);", body):
        fields = [field.strip() for field in arguments.split(",")]
        if check == "width":
            found[check, fields[0]] = float(fields[1])
        else:
            found[check, fields[0], fields[1]] = [float(fields[2]), float(fields[3])]
    for source, rise, fall in re.findall(r"\((\w+ \w+) => \(Q \+: [^)]*\)\) = \(([\d.e-]+), ([\d.e-]+)\);", body):
        found[source] = (float(rise), float(fall))
    return found


def test_register_checks_take_their_table_entries():
    # At the nominal slew of 0.1 ns between index points 0.05 and 0.2, each constraint is a third of
    # the way along both axes: 4/9, 2/9, 2/9 and 1/9 of the four corners of its table
    found = specify(write_verilog(LIBERTY, 0.1, 0.005), "ug_dfrq_1")
    assert found["posedge CLK"] == (1.35, 1.05)
    assert found["negedge RESET_B"] == (1.25, 1.25)
    assert found["setuphold", "posedge CLK", "posedge D"] == pytest.approx([0.4, 0.02], abs=1e-4)
    assert found["setuphold", "posedge CLK", "negedge D"] == pytest.approx([0.43, -0.4667], abs=1e-4)
    assert found["recrem", "posedge RESET_B", "posedge CLK"] == pytest.approx([0.17, 0.5467], abs=1e-4)
    assert found["width", "posedge CLK"] == 0.85
    assert found["width", "negedge CLK"] == 1.54
    assert found["width", "negedge RESET_B"] == 0.92


@pytest.mark.parametrize("old, new, message", [
    ("timing_type : hold_rising;", "timing_type : hold_falling;", "one hold_rising timing of pin D"),
    ("constraint_2x2) {\n          index_1 (\"0.05, 0.2\");\n          index_2 (\"0.05, 0.2\");\n"
     "          values ( \\\n            \"0.55, 0.70\"", "constraint_2x2) {\n          index_1 (\"0.05, 0.2\");\n"
     "          index_2 (\"0.05, 0.2\");\n          values ( \\\n            \"0.55, 0.70, 0.9\"",
     "do not match the index"),
])
def test_register_without_a_check_fails(tmp_path, old, new, message):
    text = LIBERTY.read_text()
    assert old in text
    damaged = tmp_path / "damaged.lib"
    damaged.write_text(text.replace(old, new, 1))
    with pytest.raises(ViewError, match=message):
        write_verilog(damaged, 0.1, 0.005)


def test_icarus_flip_flop_setup_violation_gives_x(tmp_path):
    """The committed model: D rises half its setup before CLK, then, after a reset, one and a half."""
    model = (ROOT / "verilog" / "ugvale.v").read_text()
    setup = specify(model, "ug_dfrq_1")["setuphold", "posedge CLK", "posedge D"][0]
    assert setup > 0
    (tmp_path / "bench.v").write_text(f"""`timescale 1ns/1ps
module bench;
  reg d = 0, clk = 0, reset_b = 0;
  wire q;
  ug_dfrq_1 flop (.D(d), .CLK(clk), .RESET_B(reset_b), .Q(q));
  initial begin
    #10 reset_b = 1;
    #20 d = 1;
    #{0.5 * setup:.4f} clk = 1;
    #20 $display("violated %b", q);
    clk = 0; d = 0; reset_b = 0;
    #10 reset_b = 1;
    #20 d = 1;
    #{1.5 * setup:.4f} clk = 1;
    #20 $display("met %b", q);
    $finish;
  end
endmodule
""")
    (tmp_path / "ugvale.v").write_text(model)
    subprocess.run(["iverilog", "-g2012", "-gspecify", f"-D{TIMING_DEFINE}", "-o", "bench.vvp", "ugvale.v", "bench.v"],
                   cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert [line for line in run.stdout.splitlines() if line[:4] in ("viol", "met ")] == ["violated x", "met 1"]


# Two registers in a row, a 100 ns clock, D of the first rising LEAD ns before the second clock edge
SHIFT_BENCH = """`timescale 1ns/1ps
module bench;
  parameter real LEAD = 50.0;
  reg d = 0, clk = 0, reset_b = 1;
  wire q0, q1;
  ug_dfrq_1 first (.D(d), .CLK(clk), .RESET_B(reset_b), .Q(q0));
  ug_dfrq_1 second (.D(q0), .CLK(clk), .RESET_B(reset_b), .Q(q1));
  always #50 clk = ~clk;
  initial begin
    #1 reset_b = 0;
    #19 reset_b = 1;
    #(130 - LEAD) d = 1;
    #(LEAD + 100) d = 0;
  end
  always @(posedge clk) #20 $display("EDGE %0d %b%b", $time - 20, q0, q1);
  initial #620 $finish;
endmodule
"""


def shift(tmp_path, model, lead, timing):
    (tmp_path / "ugvale.v").write_text(model)
    (tmp_path / "bench.v").write_text(SHIFT_BENCH)
    flags = ["-gspecify", f"-D{TIMING_DEFINE}"] if timing else []
    subprocess.run(["iverilog", "-g2012", *flags, f"-Pbench.LEAD={lead}", "-o", "bench.vvp", "ugvale.v", "bench.v"],
                   cwd=tmp_path, check=True, capture_output=True)
    run = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=tmp_path, check=True, capture_output=True, text=True)
    return [line.split()[2] for line in run.stdout.splitlines() if line.startswith("EDGE ")]


def test_icarus_registers_in_a_row_shift_without_delays(tmp_path):
    model = (ROOT / "verilog" / "ugvale.v").read_text()
    assert shift(tmp_path, model, 50, timing=False) == ["00", "10", "01", "00", "00", "00"]


def test_icarus_registers_in_a_row_without_the_guard_give_x(tmp_path):
    """A copy with the procedural checks always compiled, as before the guard, gives x in the second register."""
    model = (ROOT / "verilog" / "ugvale.v").read_text()
    guard = f"`ifdef {TIMING_DEFINE}\n"
    assert model.count(guard) == 1
    start = model.index(guard)
    end = model.index("`endif\n`endif\n", start)
    unguarded = model[:start] + model[start + len(guard):end] + "`endif\n" + model[end + len("`endif\n`endif\n"):]
    assert "x" in "".join(shift(tmp_path, unguarded, 50, timing=False))


def test_icarus_registers_in_a_row_with_timing_flag_a_setup_violation(tmp_path):
    model = (ROOT / "verilog" / "ugvale.v").read_text()
    setup = specify(model, "ug_dfrq_1")["setuphold", "posedge CLK", "posedge D"][0]
    assert shift(tmp_path, model, 50, timing=True) == ["00", "10", "01", "00", "00", "00"]
    assert shift(tmp_path, model, 0.5 * setup, timing=True)[1][0] == "x"


def test_yosys_maps_an_asynchronous_clear_register_onto_the_flip_flop(tmp_path):
    (tmp_path / "register.v").write_text("""module register (input clk, input rst_n, input d, output reg q);
  always @(posedge clk or negedge rst_n)
    if (!rst_n) q <= 1'b0; else q <= d;
endmodule
""")
    script = (f"read_verilog register.v; synth -top register; dfflibmap -liberty {ROOT / 'lib' / 'ugvale_tt.lib'}; "
              "stat")
    run = subprocess.run(["yosys", "-p", script], cwd=tmp_path, check=True, capture_output=True, text=True)
    assert re.search(r"^\s*1\s+ug_dfrq_1\s*$", run.stdout, re.MULTILINE), run.stdout


def test_opensta_takes_setup_and_recovery_from_the_tables(tmp_path):
    """Two registers in a row: OpenSTA's setup must be the table's entry at the slews it reports."""
    (tmp_path / "pair.v").write_text("""module pair (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire m;
  ug_dfrq_1 first (.D(d), .CLK(clk), .RESET_B(rst_n), .Q(m));
  ug_dfrq_1 second (.D(m), .CLK(clk), .RESET_B(rst_n), .Q(q));
endmodule
""")
    (tmp_path / "pair.tcl").write_text(f"""read_liberty {ROOT / 'lib' / 'ugvale_tt.lib'}
read_verilog pair.v
link_design pair
create_clock -name clk -period 20 [get_ports clk]
set_clock_transition 0.18 [get_clocks clk]
set_input_transition 0.18 [all_inputs]
set_input_delay 0 -clock clk [get_ports {{d rst_n}}]
report_checks -from [get_pins first/CLK] -to [get_pins second/D] -digits 5 -fields {{slew}}
report_checks -to [get_pins second/RESET_B] -digits 5
""")
    run = subprocess.run(["sta", "-no_init", "-exit", "pair.tcl"], cwd=tmp_path, check=True, capture_output=True,
                         text=True)
    assert "Endpoint: second (rising edge-triggered flip-flop clocked by clk)" in run.stdout, run.stdout
    assert "recovery check against rising-edge clock clk" in run.stdout, run.stdout
    arrival = re.search(r"^\s*([\d.]+)\s+[\d.]+\s+[\d.]+ ([\^v]) second/D", run.stdout, re.MULTILINE)
    slew, edge = float(arrival.group(1)), "rise" if arrival.group(2) == "^" else "fall"
    setup = float(re.search(r"-([\d.]+)\s+[\d.]+\s+library setup time", run.stdout).group(1))

    # The committed table of D's reported edge, D's slew along index_1 and CLK's along index_2
    cell = re.search(r"cell \(ug_dfrq_1\) \{.*?\n  \}\n", (ROOT / "lib" / "ugvale_tt.lib").read_text(), re.S).group(0)
    table = re.search(r"timing_type : setup_rising;(?:\s*\w+_constraint \(\w+\) \{.*?\}\s*?)??\s*"
                      rf"{edge}_constraint \(\w+\) \{{\s*index_1 \(\"([^\"]+)\"\);\s*"
                      r"index_2 \(\"([^\"]+)\"\);\s*values \( \\\s*(.*?)\);", cell, re.S)
    index_1, index_2 = ([float(value) for value in table.group(group).split(",")] for group in (1, 2))
    values = [[float(value) for value in row.split(",")] for row in re.findall(r"\"([^\"]+)\"", table.group(3))]
    assert setup == pytest.approx(table_value(index_1, index_2, values, slew, 0.18), abs=2e-5)
