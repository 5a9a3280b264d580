"""Verilog writer and Liberty read-back tests"""

import json
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT
from estuary import verilog
from estuary.errors import EstuaryError

CASE_LIB = CASES / "verilog" / "estuary_case.lib"
CASE_CELLS = ("LSUP_X1", "ISO_AND_X1")

# Middle entry (third row, third column) of each cell_rise and cell_fall in the case Liberty, read by hand
DELAYS = {
    "LSUP_X1": {(None, "A", "Y"): ("0.68432", "0.52111")},
    "ISO_AND_X1": {("!ISO", "A", "Y"): ("0.20436", "0.16287"), ("A", "ISO", "Y"): ("0.21967", "0.15522")},
}
FUNCTIONS = {"LSUP_X1": {"Y": "A"}, "ISO_AND_X1": {"Y": "A & ~ISO"}}
PORTS = {
    "LSUP_X1": {"Y": "output", "A": "input"},
    "ISO_AND_X1": {"Y": "output", "A": "input", "ISO": "input"},
}
SUPPLIES = {"LSUP_X1": ("VDD", "VDDH", "VSS"), "ISO_AND_X1": ("VDD", "VSS")}

# Side inputs that let each arc through, and the input edge that makes Y rise
SIDES = {
    "LSUP_X1": [("A", {}, 1)],
    "ISO_AND_X1": [("A", {"ISO": 0}, 1), ("ISO", {"A": 1}, 0)],
}

PATH = re.compile(r"^\s*(?:if \((?P<condition>[^)]*)\) |ifnone )?\((?P<source>\w+) => (?P<target>\w+)\) = \((?P<rise>[^,]+), (?P<fall>[^)]+)\);$")


def tool(name):
    found = shutil.which(name)
    assert found, f"{name} is not on PATH"
    return found


def run(command, cwd=None, timeout=120):
    print("running", " ".join(str(part) for part in command), flush=True)
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    directory = tmp_path_factory.mktemp("verilog")
    result = run([sys.executable, "-m", "estuary", "verilog", *CASE_CELLS, "--lib", str(CASE_LIB), "--to", str(directory)], cwd=ROOT)
    assert result.returncode == 0, result.stderr
    assert "wrote" in result.stdout
    return {cell: directory / f"{cell}.v" for cell in CASE_CELLS}


def paths(text):
    found = {}
    for line in text.splitlines():
        match = PATH.match(line)
        if match:
            key = (match["condition"], match["source"], match["target"])
            found[key] = (match["rise"], match["fall"])
    return found


def write_case(tmp_path, old=None, new="", name="case.lib", count=1):
    source = CASE_LIB.read_text(encoding="utf-8")
    if old is not None:
        assert source.count(old) == count, f"{old!r} is not in the case Liberty {count} times"
        source = source.replace(old, new)
    path = tmp_path / name
    path.write_text(source, encoding="utf-8")
    return path


def timing_group(cell_text, related):
    """The timing group of a related pin, as its text in the case Liberty."""
    start = cell_text.index(f'related_pin : "{related}";')
    start = cell_text.rindex("timing () {", 0, start)
    depth = 0
    for position in range(start, len(cell_text)):
        depth += {"{": 1, "}": -1}.get(cell_text[position], 0)
        if cell_text[position] == "}" and depth == 0:
            return cell_text[start:position + 1]
    raise AssertionError(f"timing group of {related} is not closed")


# Writer on the case Liberty

def test_first_line_names_the_command(written):
    for cell, path in written.items():
        first = path.read_text(encoding="utf-8").splitlines()[0]
        assert first == f"// made by: python -m estuary verilog {cell} --lib tests/cases/verilog/estuary_case.lib"


def test_functions_come_from_liberty(written):
    for cell, path in written.items():
        assigned = dict(re.findall(r"^\tassign (\w+) = (.+);$", path.read_text(encoding="utf-8"), re.M))
        assert assigned == FUNCTIONS[cell]


def test_delays_are_the_middle_table_entries(written):
    for cell, path in written.items():
        assert paths(path.read_text(encoding="utf-8")) == DELAYS[cell]


def test_header_names_the_table_point(written):
    second = written["LSUP_X1"].read_text(encoding="utf-8").splitlines()[1]
    assert "estuary_case_typ" in second
    assert "input transition 0.216 ns, load 0.0173 pF" in second


@pytest.mark.parametrize("cell", CASE_CELLS)
@pytest.mark.parametrize("power", [False, True], ids=["signal_pins", "power_pins"])
@pytest.mark.parametrize("blackbox", [False, True], ids=["model", "lib"])
def test_yosys_reads_without_warning(written, tmp_path, cell, power, blackbox):
    define = "-DUSE_POWER_PINS " if power else ""
    library = "-lib " if blackbox else ""
    ports_json = tmp_path / "ports.json"
    script = f"read_verilog {library}{define}{written[cell]}; write_json {ports_json}"
    result = run([tool("yosys"), "-q", "-p", script])
    shown = result.stdout + result.stderr
    assert result.returncode == 0, shown
    assert "warning" not in shown.lower(), shown

    ports = json.loads(ports_json.read_text())["modules"][cell]["ports"]
    expected = dict(PORTS[cell])
    if power:
        expected.update({supply: "input" for supply in SUPPLIES[cell]})
    assert {name: port["direction"] for name, port in ports.items()} == expected


TESTBENCH = """`timescale 1ns/10ps
module bench;
{registers}
	wire Y;
	real start;
	{cell} dut (.Y(Y), {connections});
	initial begin
{steps}
		$finish;
	end
endmodule
"""


@pytest.mark.parametrize("cell", CASE_CELLS)
def test_simulated_delays_and_function(written, tmp_path, cell):
    """iverilog applies each path's delay, to the 10 ps of the timescale, only where its condition holds."""
    inputs = [name for name, direction in PORTS[cell].items() if direction == "input"]
    steps = []

    # Walk every input vector and print Y
    for vector in range(2 ** len(inputs)):
        values = {name: (vector >> bit) & 1 for bit, name in enumerate(inputs)}
        steps.append("\t\t#5 " + " ".join(f"{name} = {value};" for name, value in values.items()))
        shown = " ".join(f"{name}=%b" for name in values)
        steps.append(f'\t\t#5 $display("vector {shown} Y=%b", {", ".join(values)}, Y);')

    # Time each arc both ways with its side inputs held
    for source, sides, rising in SIDES[cell]:
        for direction, value in (("rise", rising), ("fall", 1 - rising)):
            steps.append("\t\t#5 " + " ".join(f"{name} = {level};" for name, level in sides.items()) + f" {source} = {1 - value};")
            steps.append(f"\t\t#5 {source} = {value}; start = $realtime;")
            steps.append(f'\t\t@(Y); $display("arc {source} {direction} %0.2f", $realtime - start);')

    bench = tmp_path / "bench.v"
    bench.write_text(TESTBENCH.format(
        registers="\n".join(f"\treg {name} = 0;" for name in inputs),
        cell=cell,
        connections=", ".join(f".{name}({name})" for name in inputs),
        steps="\n".join(steps)))
    compiled = tmp_path / "bench.vvp"
    result = run([tool("iverilog"), "-gspecify", "-o", str(compiled), str(bench), str(written[cell])])
    assert result.returncode == 0, result.stderr
    result = run([tool("vvp"), "-n", str(compiled)])
    assert result.returncode == 0, result.stderr
    print(result.stdout)

    # Compare Y with the function, evaluated by Python
    vectors = re.findall(r"^vector (.*) Y=([01x])$", result.stdout, re.M)
    assert len(vectors) == 2 ** len(inputs), result.stdout
    for assignment, output in vectors:
        values = {name: int(value) for name, value in (pair.split("=") for pair in assignment.split())}
        expected = values["A"] & (1 - values.get("ISO", 0))
        assert output == str(expected), f"{cell} {assignment}: Y={output}"

    # Each delay rounded to the 10 ps precision
    measured = {(source, direction): float(value) for source, direction, value in re.findall(r"^arc (\w+) (rise|fall) (\S+)$", result.stdout, re.M)}
    expected = {}
    for (condition, source, _), (rise, fall) in DELAYS[cell].items():
        expected[(source, "rise")] = round(float(rise), 2)
        expected[(source, "fall")] = round(float(fall), 2)
    assert measured == pytest.approx(expected, abs=1e-9)


# Inputs the writer refuses

def test_missing_liberty(tmp_path):
    with pytest.raises(EstuaryError, match="missing.lib: file is missing"):
        verilog.build(["LSUP_X1"], tmp_path / "missing.lib")


def test_truncated_liberty(tmp_path):
    path = tmp_path / "truncated.lib"
    path.write_text(CASE_LIB.read_text(encoding="utf-8")[:3000], encoding="utf-8")
    with pytest.raises(EstuaryError, match=r"truncated.lib: is not valid Liberty \(line 95"):
        verilog.build(["LSUP_X1"], path)


def test_not_a_library(tmp_path):
    path = tmp_path / "cell.lib"
    path.write_text("cell (LSUP_X1) {\n  area : 1;\n}\n", encoding="utf-8")
    with pytest.raises(EstuaryError, match="top group is cell, not library"):
        verilog.build(["LSUP_X1"], path)


def test_missing_cell_writes_nothing(tmp_path):
    with pytest.raises(EstuaryError, match=r"no cell LSDN_X1 \(cells: LSUP_X1, ISO_AND_X1\)"):
        verilog.write(["LSUP_X1", "LSDN_X1"], CASE_LIB, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_missing_arc(tmp_path):
    source = CASE_LIB.read_text(encoding="utf-8")
    path = write_case(tmp_path, timing_group(source, "ISO"), "")
    with pytest.raises(EstuaryError, match="cell ISO_AND_X1 pin Y: no timing arc from ISO, which its function reads"):
        verilog.build(["ISO_AND_X1"], path)


# Replacements in the case Liberty, each with the message it must give
FAULTS = {
    "missing_cell_fall": (
        ("cell_fall (delay_5x5) {\n          values ( \\\n            \"0.45675", "fall_power (delay_5x5) {\n          values ( \\\n            \"0.45675"),
        "LSUP_X1", "arc A -> Y: no cell_fall table"),
    "text_entry": (
        ("0.63565, 0.64508, 0.68432, 0.84798, 1.5286", "0.63565, 0.64508, 0.68432, n/a, 1.5286"),
        "LSUP_X1", "arc A -> Y cell_rise: entry 'n/a' is not a number"),
    "nan_entry": (
        ("0.1156, 0.12476, 0.16287, 0.32179, 0.9827", "0.1156, 0.12476, nan, 0.32179, 0.9827"),
        "ISO_AND_X1", "arc A -> Y cell_fall: entry 'nan' is not a finite number"),
    "short_row": (
        ("0.63565, 0.64508, 0.68432, 0.84798, 1.5286", "0.63565, 0.64508, 0.68432, 0.84798"),
        "LSUP_X1", "cell_rise: values have rows of 5, 5, 4, 5, 5 entries, the index asks for 5 rows of 5"),
    "negative_delay": (
        ("0.63565, 0.64508, 0.68432, 0.84798, 1.5286", "0.63565, 0.64508, -0.001, 0.84798, 1.5286"),
        "LSUP_X1", "cell_rise: middle entry -0.001 is negative"),
    "no_time_unit": (('  time_unit : "1ns";\n', ""), "LSUP_X1", "library has no time_unit"),
    "odd_time_unit": (('time_unit : "1ns";', 'time_unit : "1furlong";'), "LSUP_X1", "unit '1furlong' is not understood"),
    "garbled_function": (('function : "A & !ISO";', 'function : "A & ";'), "ISO_AND_X1", "'A &' is not a Liberty expression"),
    "unknown_function_pin": (('function : "A & !ISO";', 'function : "A & !EN";'), "ISO_AND_X1", "EN is not an input pin of the cell"),
    "no_function": (('      function : "A";\n', ""), "LSUP_X1", "pin Y: no function"),
    "unknown_when_pin": (('when : "A";', 'when : "B";'), "ISO_AND_X1", "arc ISO -> Y when: B is not an input pin"),
    "unknown_related_pin": (('related_pin : "ISO";', 'related_pin : "EN";'), "ISO_AND_X1", "arc EN -> Y: EN is not an input pin"),
    "unknown_template": (("cell_rise (delay_5x5) {\n          values ( \\\n            \"0.59411", "cell_rise (delay_7x7) {\n          values ( \\\n            \"0.59411"),
                         "LSUP_X1", "cell_rise: template delay_7x7 is not in the library"),
    "inout_pin": (("direction : input;\n      capacitance : 0.00211;", "direction : inout;\n      capacitance : 0.00211;"),
                  "ISO_AND_X1", "pin ISO has inout, not input or output"),
    "two_directions": (("      isolation_cell_enable_pin : true;", "      isolation_cell_enable_pin : true;\n      direction : input;"),
                       "ISO_AND_X1", "direction is given 2 times"),
}


@pytest.mark.parametrize("name", FAULTS)
def test_refused(tmp_path, name):
    (old, new), cell, message = FAULTS[name]
    path = write_case(tmp_path, old, new)
    with pytest.raises(EstuaryError, match=re.escape(message)):
        verilog.build([cell], path)


def test_no_power_pins(tmp_path):
    source = CASE_LIB.read_text(encoding="utf-8")
    start = source.index("  cell (ISO_AND_X1)")
    cell = source[start:]
    stripped = re.sub(r"    pg_pin \(\w+\) \{[^}]*\}\n", "", cell)
    path = write_case(tmp_path, cell, stripped)
    with pytest.raises(EstuaryError, match="cell ISO_AND_X1: no pg_pin group, so its power pins are unknown"):
        verilog.build(["ISO_AND_X1"], path)


def test_zero_delay_is_kept(tmp_path):
    path = write_case(tmp_path, "0.63565, 0.64508, 0.68432, 0.84798, 1.5286", "0.63565, 0.64508, 0, 0.84798, 1.5286")
    (model, _, _), = verilog.build(["LSUP_X1"], path)
    text = verilog.render(model, "test", "case")
    assert paths(text) == {(None, "A", "Y"): ("0.0", "0.52111")}


@pytest.mark.parametrize("written_unit", ['"1ps"', "1ps"], ids=["quoted", "bare"])
def test_picoseconds_are_converted(tmp_path, written_unit):
    path = write_case(tmp_path, 'time_unit : "1ns";', f"time_unit : {written_unit};")
    (model, _, _), = verilog.build(["LSUP_X1"], path)
    assert paths(verilog.render(model, "test", "case")) == {(None, "A", "Y"): ("0.00068432", "0.00052111")}


def test_even_index_takes_the_lower_middle(tmp_path):
    source = CASE_LIB.read_text(encoding="utf-8")
    rows = ['"0.59411, 0.6033, 0.6415, 0.80083, 1.4634"', '"0.60354, 0.61278, 0.65122, 0.81153, 1.4782"',
            '"0.63565, 0.64508, 0.68432, 0.84798, 1.5286"', '"0.74505, 0.75515, 0.79712, 0.97218, 1.7002"']
    start = source.index("cell_rise (delay_5x5) {\n          values ( \\\n            \"0.59411")
    end = source.index("}", start) + 1
    table = ('cell_rise (delay_5x5) {\n          index_1 ("0.0186, 0.0634, 0.216, 0.736");\n          values ( \\\n            '
             + ", \\\n            ".join(rows) + " \\\n          );\n        }")
    path = write_case(tmp_path, source[start:end], table)
    (model, _, _), = verilog.build(["LSUP_X1"], path)
    assert paths(verilog.render(model, "test", "case")) == {(None, "A", "Y"): ("0.65122", "0.52111")}
    assert model.point == "the middle entry of each table's index"


def test_arc_without_when_becomes_ifnone(tmp_path):
    source = CASE_LIB.read_text(encoding="utf-8")
    group = timing_group(source, "A\";\n        timing_sense : positive_unate;\n        timing_type : combinational;\n        when : \"!ISO")
    unconditional = group.replace('        when : "!ISO";\n        sdf_cond : "ISO == 1\'b0";\n', "")
    unconditional = unconditional.replace("0.14242, 0.15443, 0.20436", "0.14242, 0.15443, 0.25")
    path = write_case(tmp_path, group, group + "\n      " + unconditional)
    (model, _, _), = verilog.build(["ISO_AND_X1"], path)
    text = verilog.render(model, "test", "case")
    assert "\t\tifnone (A => Y) = (0.25, 0.16287);" in text
    assert paths(text)[("!ISO", "A", "Y")] == ("0.20436", "0.16287")


# Liberty files read back by OpenSTA and Yosys

def corner_libs():
    config = tomllib.loads((ROOT / "signoff" / "estuary.toml").read_text(encoding="utf-8"))
    return [(corner["name"], path) for corner in config.get("corner", []) for path in corner.get("lib", [])]


def read_back(path, tmp_path):
    """Problems that OpenSTA and Yosys print while reading a Liberty file."""
    problems = []
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {{{path}}}\nexit\n", encoding="utf-8")
    result = run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)], timeout=300)
    shown = result.stdout + result.stderr
    if result.returncode != 0:
        problems.append(f"sta exit {result.returncode}")
    problems += [f"sta: {line}" for line in shown.splitlines() if re.search(r"warning|error", line, re.I)]

    result = run([tool("yosys"), "-q", "-p", f"read_liberty -lib {path}"], timeout=300)
    shown = result.stdout + result.stderr
    if result.returncode != 0:
        problems.append(f"yosys exit {result.returncode}")
    problems += [f"yosys: {line}" for line in shown.splitlines() if re.search(r"warning|error", line, re.I)]
    return problems


def test_corners_name_their_liberty():
    assert len(corner_libs()) == 4


@pytest.mark.parametrize("corner,relative", corner_libs(), ids=[name for name, _ in corner_libs()])
def test_committed_liberty_reads_back(tmp_path, corner, relative):
    path = ROOT / relative
    assert path.exists(), f"{relative} of corner {corner} is missing (make lib writes it)"
    assert read_back(path, tmp_path) == []


def test_case_liberty_reads_back(tmp_path):
    assert read_back(CASE_LIB, tmp_path) == []


def test_read_back_reports_a_warning(tmp_path):
    path = write_case(tmp_path, 'function : "A";', 'function : "A B";')
    problems = read_back(path, tmp_path)
    assert any("function references unknown port B" in problem for problem in problems), problems
