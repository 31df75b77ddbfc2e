import re
import shutil
import subprocess
from pathlib import Path

import pytest

from stilt.views.verilog import main, parse_function, primitives

CASES = Path(__file__).parent / "cases" / "verilog"
LIBRARY = CASES / "library.toml"
LIBERTY = CASES / "stilt_fixture_typ.lib"
ONE_LINE = re.compile(r"stilt: verilog: \S+: .+")

ISO_AND = """\
`timescale 1ns/10ps
`celldefine
module iso_and_x1 (A, EN, X
`ifdef USE_POWER_PINS
	, VDD, VSS
`endif
	);

	input A, EN;
	output X;
`ifdef USE_POWER_PINS
	inout VDD, VSS;
`endif

	and (X, A, EN);

	// cell_rise, cell_fall of stilt_fixture_typ at the second input slew and 0.05 pF
	specify
		(posedge A => (X : A)) = (0.15, 0.11);
		(negedge A => (X : A)) = (0.15, 0.11);
		(posedge EN => (X : EN)) = (0.157, 0.115);
		(negedge EN => (X : EN)) = (0.157, 0.115);
	endspecify

endmodule
`endcelldefine
"""


def write(capsys, output, *names, library=LIBRARY, liberty=LIBERTY, cdl_dir=None):
    arguments = ["--cells", str(library), "--lib", str(liberty), "-o", str(output), *names]
    if cdl_dir:
        arguments += ["--cdl-dir", str(cdl_dir)]
    status = main(arguments)
    return status, capsys.readouterr().err


def stops(capsys, output, *names, words=(), **files):
    """Exit status 1, one line naming the file and every word, and no model in the folder."""
    status, error = write(capsys, output, *names, **files)
    assert status == 1, error
    lines = error.splitlines()
    assert len(lines) == 1 and ONE_LINE.fullmatch(lines[0]), error
    for word in words:
        assert word in lines[0], lines[0]
    assert not output.exists() or not list(output.iterdir())
    return lines[0]


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert text.count(old) >= 1, old
    target = tmp_path / (name or source.name)
    target.write_text(text.replace(old, new, 1))
    return target


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH, and the models cannot be checked without it"
    return path


AXES = ("input_net_transition", "total_output_net_capacitance")


def mini_liberty(path, slews=(0.02, 0.1, 0.3, 1.0), loads=(0.005, 0.05, 0.15, 0.6), rise=None, fall=None,
                 load_unit="1, pf", time_unit="1ns", variables=AXES):
    """One cell, lsup_xc_x1, with a delay table of any grid."""
    def rows(table):
        return ", ".join('"' + ", ".join(map(str, row)) + '"' for row in table)

    rise = rise or [[round(0.2 + slew + 2 * load, 6) for load in loads] for slew in slews]
    fall = fall or [[round(0.3 + slew + 3 * load, 6) for load in loads] for slew in slews]
    path.write_text(f"""library (mini) {{
  time_unit : "{time_unit}";
  capacitive_load_unit ({load_unit});
  lu_table_template (delay) {{
    variable_1 : {variables[0]};
    variable_2 : {variables[1]};
    index_1 ("{', '.join(map(str, slews))}");
    index_2 ("{', '.join(map(str, loads))}");
  }}
  cell (lsup_xc_x1) {{
    pin (A) {{ direction : input; }}
    pin (X) {{
      direction : output;
      function : "A";
      timing () {{
        related_pin : "A";
        cell_rise (delay) {{ values ({rows(rise)}); }}
        cell_fall (delay) {{ values ({rows(fall)}); }}
      }}
    }}
  }}
}}
""")
    return path


def xc_delays(capsys, tmp_path, liberty):
    status, error = write(capsys, tmp_path / "out", "lsup_xc_x1", liberty=liberty)
    assert status == 0, error
    text = (tmp_path / "out" / "lsup_xc_x1.v").read_text()
    return re.search(r"\(posedge A => \(X : A\)\) = \(([^,]+), ([^)]+)\);", text).groups()


# models of the fixture

def test_isolation_model(capsys, tmp_path):
    status, error = write(capsys, tmp_path, "iso_and_x1", "lsup_xc_x1")
    assert status == 0, error
    assert (tmp_path / "iso_and_x1.v").read_text() == ISO_AND
    shifter = (tmp_path / "lsup_xc_x1.v").read_text()
    assert "module lsup_xc_x1 (A, X\n`ifdef USE_POWER_PINS\n\t, VDD, VDDH, VSS\n`endif\n\t);" in shifter
    assert "\tbuf (X, A);" in shifter


def test_delay_is_second_slew_at_50ff(capsys, tmp_path):
    # cell_rise of lsup_xc_x1 in the fixture, row 0.1 ns, column 0.05 pF
    status, error = write(capsys, tmp_path, "lsup_xc_x1")
    assert status == 0, error
    assert "(posedge A => (X : A)) = (0.27, 0.365);" in (tmp_path / "lsup_xc_x1.v").read_text()


def test_rise_then_fall_in_both_orders(capsys, tmp_path):
    # iso_and_x1 rises slower than it falls, lsup_xc_x1 the other way round
    status, error = write(capsys, tmp_path, "iso_and_x1", "lsup_xc_x1")
    assert status == 0, error
    assert "(negedge A => (X : A)) = (0.15, 0.11);" in (tmp_path / "iso_and_x1.v").read_text()
    assert "(negedge A => (X : A)) = (0.27, 0.365);" in (tmp_path / "lsup_xc_x1.v").read_text()


def test_simulated_edges_take_rise_and_fall(capsys, tmp_path):
    status, error = write(capsys, tmp_path, "iso_and_x1")
    assert status == 0, error
    bench = tmp_path / "bench.v"
    bench.write_text("""`timescale 1ns/10ps
module bench;
	reg a = 0, en = 1;
	wire x;
	iso_and_x1 model (.A(a), .EN(en), .X(x));
	initial begin
		#10 a = 1;
		#10 a = 0;
		#10 $finish;
	end
	always @(x) if ($realtime > 1) $display("%0.2f %b", $realtime, x);
endmodule
""")
    subprocess.run([tool("iverilog"), "-g2005", "-gspecify", "-o", str(tmp_path / "sim"), str(bench),
                    str(tmp_path / "iso_and_x1.v")], check=True)
    run = subprocess.run([tool("vvp"), "-n", str(tmp_path / "sim")], capture_output=True, text=True, check=True)
    assert run.stdout.split("\n")[:2] == ["10.15 1", "20.11 0"], run.stdout


@pytest.mark.parametrize("power", [[], ["-DUSE_POWER_PINS"]])
def test_models_parse(capsys, tmp_path, power):
    status, error = write(capsys, tmp_path, "iso_and_x1", "lsup_xc_x1")
    assert status == 0, error
    for model in sorted(tmp_path.glob("*.v")):
        subprocess.run([tool("iverilog"), "-g2005", *power, "-o", str(tmp_path / "a.out"), str(model)], check=True)
        script = f"read_verilog {' '.join(power)} {model}; hierarchy -top {model.stem}"
        run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
        assert run.returncode == 0 and "warning" not in run.stderr.lower(), run.stderr


def test_supply_between_signals(capsys, tmp_path):
    (tmp_path / "lsup_xc_x1.cdl").write_text(
        ".SUBCKT lsup_xc_x1 VDD A VDDH X VSS\n*.PININFO A:I X:O VDD:B VDDH:B VSS:B\n.ENDS\n")
    status, error = write(capsys, tmp_path / "out", "lsup_xc_x1", cdl_dir=tmp_path)
    assert status == 0, error
    model = tmp_path / "out" / "lsup_xc_x1.v"
    assert model.read_text().startswith(
        "`timescale 1ns/10ps\n`celldefine\nmodule lsup_xc_x1 (\n`ifdef USE_POWER_PINS\n\tVDD,\n`endif\n\tA,\n"
        "`ifdef USE_POWER_PINS\n\tVDDH,\n`endif\n\tX\n`ifdef USE_POWER_PINS\n\t, VSS\n`endif\n\t);\n")
    for power in ([], ["-DUSE_POWER_PINS"]):
        subprocess.run([tool("iverilog"), "-g2005", *power, "-o", str(tmp_path / "a.out"), str(model)], check=True)


# the grid point

def test_second_slew_needs_two(capsys, tmp_path):
    two = mini_liberty(tmp_path / "two.lib", slews=(0.02, 0.1), rise=[[1, 2, 3, 4], [5, 6, 7, 8]])
    assert xc_delays(capsys, tmp_path, two)[0] == "6.0"
    one = mini_liberty(tmp_path / "one.lib", slews=(0.02,))
    stops(capsys, tmp_path / "none", "lsup_xc_x1", liberty=one, words=("1 input slew",))


def test_load_is_matched_to_50ff(capsys, tmp_path):
    femto = mini_liberty(tmp_path / "femto.lib", loads=(5, 50, 150, 600), load_unit="1, ff",
                         rise=[[1, 2, 3, 4]] * 4)
    assert xc_delays(capsys, tmp_path, femto)[0] == "2.0"
    off = mini_liberty(tmp_path / "off.lib", loads=(0.005, 0.0501, 0.15, 0.6))
    stops(capsys, tmp_path / "none", "lsup_xc_x1", liberty=off, words=("0.05 pF",))


def test_time_unit_in_picoseconds(capsys, tmp_path):
    pico = mini_liberty(tmp_path / "pico.lib", time_unit="1ps", rise=[[1, 2, 3, 4], [5, 270, 7, 8]] + [[9] * 4] * 2,
                        fall=[[1] * 4, [1, 365.5, 1, 1]] + [[1] * 4] * 2)
    assert xc_delays(capsys, tmp_path, pico) == ("0.27", "0.3655")


def test_zero_delay_is_taken_and_negative_is_not(capsys, tmp_path):
    zero = mini_liberty(tmp_path / "zero.lib", rise=[[0] * 4] * 4)
    assert xc_delays(capsys, tmp_path, zero)[0] == "0.0"
    negative = mini_liberty(tmp_path / "negative.lib", rise=[[0] * 4, [0, -0.001, 0, 0]] + [[0] * 4] * 2)
    stops(capsys, tmp_path / "none", "lsup_xc_x1", liberty=negative, words=("negative",))


@pytest.mark.parametrize("case, arguments, words", [
    ("swapped axes", {"variables": ("total_output_net_capacitance", "input_net_transition")}, ("variable_1",)),
    ("short row", {"rise": [[1, 2, 3, 4]] * 3 + [[1, 2, 3]]}, ("4 by 4",)),
    ("extra row", {"rise": [[1, 2, 3, 4]] * 5}, ("4 by 4",)),
    ("word", {"rise": [[1, 2, 3, 4], [1, "fast", 3, 4]] + [[1, 2, 3, 4]] * 2}, ("fast",)),
    ("infinite", {"fall": [[1, 2, 3, 4], [1, "inf", 3, 4]] + [[1, 2, 3, 4]] * 2}, ("finite",)),
    ("falling index", {"slews": (0.02, 0.3, 0.1, 1.0)}, ("ascending",)),
    ("unknown unit", {"time_unit": "1s"}, ("time_unit",)),
])
def test_garbled_table(capsys, tmp_path, case, arguments, words):
    liberty = mini_liberty(tmp_path / "garbled.lib", **arguments)
    stops(capsys, tmp_path / "none", "lsup_xc_x1", liberty=liberty, words=words)


# failures in the liberty file

def test_missing_liberty(capsys, tmp_path):
    stops(capsys, tmp_path / "out", "iso_and_x1", liberty=tmp_path / "absent.lib", words=("absent.lib",))


@pytest.mark.parametrize("case, old, new, words", [
    ("unclosed group", "    }\n  }\n}\n", "    }\n  }\n", ("library", "not closed")),
    ("missing semicolon", 'related_pin : "EN";', 'related_pin : "EN" "A" :', ("related_pin",)),
    ("stray text", "library (stilt_fixture_typ) {", "library (stilt_fixture_typ) { = ", ("=",)),
    ("missing pin", "pin (EN) {", "pin (ENABLE) {", ("no pin EN",)),
    ("arc twice", 'related_pin : "EN";', 'related_pin : "A";', ("more than one arc from A",)),
    ("missing table", "cell_fall (delay_4x4)", "cell_fall_power (delay_4x4)", ("no cell_fall",)),
    ("not combinational", "timing_type : combinational;", "timing_type : three_state_enable;", ("three_state",)),
    ("other function", 'function : "(A&EN)";', 'function : "(A|EN)";', ("differs",)),
    ("no template", "lu_table_template (delay_4x4)", "lu_table_template (delay_5x5)", ("delay_4x4",)),
])
def test_garbled_liberty(capsys, tmp_path, case, old, new, words):
    liberty = edited(tmp_path, LIBERTY, old, new)
    stops(capsys, tmp_path / "out", "iso_and_x1", "lsup_xc_x1", liberty=liberty, words=(str(liberty), *words))


def test_arc_left_out(capsys, tmp_path):
    text = LIBERTY.read_text()
    start = text.index('      timing () {\n        related_pin : "EN";')
    end = text.index("      internal_power () {", start)
    liberty = tmp_path / "no_arc.lib"
    liberty.write_text(text[:start] + text[end:])
    stops(capsys, tmp_path / "out", "iso_and_x1", liberty=liberty, words=("no timing arc from EN",))


def test_cell_left_out_writes_no_other_cell(capsys, tmp_path):
    stops(capsys, tmp_path / "out", "iso_and_x1", "lsdn_x1", words=(str(LIBERTY), "no cell lsdn_x1"))


def test_failure_removes_stale_model(capsys, tmp_path):
    output = tmp_path / "out"
    output.mkdir()
    (output / "iso_and_x1.v").write_text("stale")
    stops(capsys, output, "iso_and_x1", liberty=tmp_path / "absent.lib")


# failures in the cell list and the CDL

@pytest.mark.parametrize("case, old, new, words", [
    ("garbled toml", "[lsup_xc_x1]", "[lsup_xc_x1", ("TOML",)),
    ("garbled function", 'function = "A & EN"', 'function = "A & "', ("function",)),
    ("function of a non-input", 'function = "A & EN"', 'function = "A & B"', ("B",)),
    ("two outputs", 'outputs = { X = "VDD" }', 'outputs = { X = "VDD", Y = "VDD" }', ("2 outputs",)),
    ("pin not in the CDL", 'power = ["VDD"]\nground', 'power = ["VDD", "VDDH"]\nground', ("VDDH",)),
    ("no ground", 'ground = ["VSS"]\ndata = "A"\nenable = "EN"', 'ground = []\ndata = "A"\nenable = "EN"',
     ("ground names no supply",)),
    ("data pin made the output", 'function = "A"\ninputs = { A = "VDD" }\noutputs = { X = "VDDH" }',
     'function = "X"\ninputs = { X = "VDD" }\noutputs = { A = "VDDH" }', ("data is 'A'",)),
    ("inputs not a table", 'inputs = { A = "VDD", EN = "VDD" }', 'inputs = ["A", "EN"]', ("inputs",)),
])
def test_garbled_cell_list(capsys, tmp_path, case, old, new, words):
    library = edited(tmp_path, LIBRARY, old, new)
    for name in ("iso_and_x1", "lsup_xc_x1"):
        shutil.copy(CASES / f"{name}.cdl", tmp_path)
    stops(capsys, tmp_path / "out", "iso_and_x1", "lsup_xc_x1", library=library, words=words)


def test_missing_cell_list(capsys, tmp_path):
    stops(capsys, tmp_path / "out", "iso_and_x1", library=tmp_path / "library.toml",
          cdl_dir=CASES, words=(str(tmp_path / "library.toml"),))


def test_cell_not_in_list(capsys, tmp_path):
    stops(capsys, tmp_path / "out", "lsup_en_x1", words=("[lsup_en_x1]",))


@pytest.mark.parametrize("case, old, new, words", [
    ("port not in the list", ".SUBCKT lsup_xc_x1 A X VDD VDDH VSS\n*.PININFO A:I",
     ".SUBCKT lsup_xc_x1 A B X VDD VDDH VSS\n*.PININFO A:I B:I", ("port B of lsup_xc_x1 is in neither",)),
    ("direction disagrees", "*.PININFO A:I", "*.PININFO A:O", ("PININFO gives A direction O",)),
    ("name in another case", ".SUBCKT lsup_xc_x1 ", ".SUBCKT LSUP_XC_X1 ", ("is not spelled as its file",)),
    ("second subcircuit", ".SUBCKT lsup_xc_x1 ", ".SUBCKT spare A\n.ENDS\n.SUBCKT lsup_xc_x1 ",
     ("subcircuit spare beside lsup_xc_x1",)),
])
def test_cdl_against_the_cell_list(capsys, tmp_path, case, old, new, words):
    edited(tmp_path, CASES / "lsup_xc_x1.cdl", old, new)
    stops(capsys, tmp_path / "out", "lsup_xc_x1", cdl_dir=tmp_path, words=words)


def test_missing_cdl(capsys, tmp_path):
    stops(capsys, tmp_path / "out", "lsup_ccm_x1", words=("lsup_ccm_x1.cdl",))


# functions

@pytest.mark.parametrize("text, gates", [
    ("A", ["buf (X, A);"]),
    ("!A", ["not (X, A);"]),
    ("A & EN", ["and (X, A, EN);"]),
    ("A*B*C", ["and (X, A, B, C);"]),
    ("A B", ["and (X, A, B);"]),
    ("!(A & B)", ["nand (X, A, B);"]),
    ("(A+B)'", ["nor (X, A, B);"]),
    ("A | !EN", ["not (int_fwire_0, EN);", "or (X, A, int_fwire_0);"]),
    ("A & B ^ C", ["xor (int_fwire_0, B, C);", "and (X, A, int_fwire_0);"]),
    ("A & B | C", ["and (int_fwire_0, A, B);", "or (X, int_fwire_0, C);"]),
])
def test_function_gates(text, gates):
    wires, result = primitives(parse_function(text), "X")
    assert result == gates
    assert wires == [f"int_fwire_{number}" for number in range(len(gates) - 1)]


@pytest.mark.parametrize("text", ["", "A &", "(A | B", "A $ B", "A )", "& A"])
def test_garbled_function(text):
    with pytest.raises(ValueError):
        parse_function(text)
