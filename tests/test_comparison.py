"""Comparison page tests"""

import csv
import functools
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from estuary import comparison
from estuary.comparison import ComparisonError

CASE = CASES / "comparison"
LIMITS = ROOT / "signoff" / "estuary.limits.toml"
SITE_WIDTH = 0.48
PAGE = ROOT / "doc" / "comparison.md"


def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, and the page reads the kit's LEF, GDS and Liberty")
    return comparison.kit_paths()


def case_runs(tmp_path):
    """A copy of the case runs with signoff's log names, which a test may change.

    The case logs end in .case, because the project's ignore list holds *.log."""
    for name in ("cells", "kit"):
        shutil.copytree(CASE / "runs" / name, tmp_path / name)
        for log in (tmp_path / name).rglob("*.log.case"):
            log.rename(log.with_suffix(""))
    shutil.copytree(CASE / "lef", tmp_path / "lef")
    return [tmp_path / "cells", tmp_path / "kit"]


# the cells that the case runs hold
CASE_CELLS = ("LSUP_X1", "LSDN_X1", "LSUP_ISO0_X1", "ISO_AND_X1")


def write_page(tmp_path, folders=None, lef=None, kit_files=None):
    if folders is None:
        folders, lef = case_runs(tmp_path), tmp_path / "lef"
    print(f"$ python -m estuary comparison {' '.join(str(folder) for folder in folders)}")
    return comparison.write(folders, cells=CASE_CELLS, to=tmp_path / "comparison.md", lef_dir=lef,
                            kit=kit_files or kit(), site_width=SITE_WIDTH)


# Independent reading of the sources

def limits():
    data = tomllib.loads(LIMITS.read_text(encoding="utf-8"))
    corners = {corner["name"]: corner for corner in data["corner"]}
    return corners, {row["name"]: row for row in data["spec"]}


def source_values(folders):
    values = {}
    for folder in folders:
        with open(folder / "spec" / "values.csv", encoding="utf-8") as source:
            for line in csv.DictReader(source):
                values.setdefault(line["row"], []).append((line["where"], float(line["value"])))
    return values


def where_text(where, corners):
    match = re.match(r"^(\w+)(?: temp=(-?[\d.]+))?(?:, (.+))?$", where)
    temp = float(match[2]) if match[2] else float(corners[match[1]]["temp"])
    return f"{match[1]}, {temp:g} C" + (f", {match[3]}" if match[3] else "")


def printed(folders, bench, name):
    found = []
    for folder in folders:
        for run in sorted((folder / "spec" / bench).glob("*")):
            if not re.fullmatch(r"typ_1p20V_3p30V_25C(_temp_25(\.0)?)?", run.name):
                continue
            log = run / "command.log" if (run / "command.log").is_file() else run / "run.log"
            found += re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", log.read_text(encoding="utf-8"))
    assert len(found) == 1, f"{bench} prints {name} {len(found)} times"
    return float(found[0])


def lef_size(path, macro):
    text = Path(path).read_text(encoding="utf-8")
    block = re.search(rf"MACRO {macro}\b(.*?)END {macro}\b", text, re.S)[1]
    width, height = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block).groups()
    return float(width), float(height)


def gds_box_area(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.cell(cell).dbbox()
    return box.width() * box.height()


@functools.lru_cache(maxsize=None)
def parsed_liberty(path):
    from liberty.parser import parse_liberty

    return parse_liberty(Path(path).read_text(encoding="utf-8"))


def liberty_table(path, cell, edge, slew, load_pf):
    library = parsed_liberty(str(path))
    group = [found for found in library.get_groups("cell") if str(found.args[0]).strip('"') == cell][0]
    pin = [found for found in group.get_groups("pin") if str(found.args[0]).strip('"') == "X"][0]
    table = pin.get_groups("timing")[0].get_groups(f"cell_{edge}")[0]
    slews, loads = table.get_array("index_1")[0], table.get_array("index_2")[0]
    values = table.get_array("values")
    i = max(k for k in range(len(slews) - 1) if slews[k] <= slew)
    j = max(k for k in range(len(loads) - 1) if loads[k] <= load_pf)

    # interpolate along the load, then along the slew
    def along_load(row):
        return values[row][j] + (values[row][j + 1] - values[row][j]) * (load_pf - loads[j]) / (loads[j + 1] - loads[j])

    return along_load(i) + (along_load(i + 1) - along_load(i)) * (slew - slews[i]) / (slews[i + 1] - slews[i])


def rounds_to(text, value):
    """The text is the value to three significant digits."""
    shown = float(text)
    if value == 0:
        return shown == 0
    step = 10 ** (math.floor(math.log10(abs(value))) - 2)
    return abs(shown - value) <= 0.5 * step * (1 + 1e-9)


def tables(page):
    """Each table of the page under its heading, as lists of cells by column name."""
    found, heading, rows = {}, None, []
    for line in page.splitlines():
        if line.startswith("|---"):
            continue
        if line.startswith("## "):
            heading = line[3:]
        elif line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
        elif rows:
            found[heading] = [dict(zip(rows[0], row)) for row in rows[1:]]
            rows = []
    if rows:
        found[heading] = [dict(zip(rows[0], row)) for row in rows[1:]]
    return found


def column(line, start):
    """The one cell whose column name starts with start."""
    found = [value for name, value in line.items() if name.startswith(start)]
    assert len(found) == 1, f"{len(found)} columns start with {start!r}"
    return found[0]


def check_with_where(text, values, corners):
    number, where = re.fullmatch(r"(\S+) \((.+)\)", text).groups()
    greatest = max(value for _, value in values)
    expected = [where_text(found, corners) for found, value in values if value == greatest]
    assert rounds_to(number, greatest), f"{text}: the greatest value is {greatest}"
    assert where == expected[0], f"{text}: the greatest value is at {expected[0]}"


def check_page(page, folders, lef_dir, kit_files):
    """Every number of the page against the runs, the LEF and the kit, read here without the writer."""
    corners, rows = limits()
    values = source_values(folders)
    found = tables(page)
    checked = 0

    # cells
    for line in found["Cells"]:
        cell = line["Cell"]
        bench = cell.lower()
        width, height = lef_size(Path(lef_dir) / f"{cell}.lef", cell)
        assert int(line["Sites"]) == round(width / SITE_WIDTH)
        assert rounds_to(line["Area (um2)"], width * height)
        for figure, label in (("tpd_ns", "tpd"), ("energy_fj", "energy"), ("leak_nw", "leakage")):
            own = [name for name, row in rows.items() if row["figure"] == f"{bench}.{figure}" and not row.get("samples")]
            all_values = [found_value for name in own for found_value in values.get(name, [])]
            typical = {value for where, value in all_values if where == "typ_1p20V_3p30V_25C"}
            assert len(typical) == 1
            assert rounds_to(column(line, f"Typical {label}"), typical.pop())
            check_with_where(column(line, f"Worst {label}"), all_values, corners)
            checked += 2
        mismatch = [found_value for name, row in rows.items() if row["figure"] == f"{bench}.tpd_ns" and row.get("samples")
                    for found_value in values.get(name, [])]
        if mismatch:
            check_with_where(line["Mismatch tpd (ns)"], mismatch, corners)
        else:
            assert line["Mismatch tpd (ns)"] == "no row"
        assert rounds_to(line["Input capacitance (fF)"], printed(folders, bench, "cin_ff"))
        checked += 4

    # the kit buffer, its area from the LEF's SIZE
    buffer_width, buffer_height = lef_size(kit_files.lef, "sg13g2_buf_1")
    for line in found["Beside the kit buffer"]:
        cell = line["Cell"]
        bench = f"kit_buf_vs_{cell.lower()}"
        width, height = lef_size(Path(lef_dir) / f"{cell}.lef", cell)
        assert line["Kit cell"] == "sg13g2_buf_1"
        for heading, name in (("Load (fF)", "load_ff"), ("Cell tpd (ns)", "cell_tpd_ns"), ("Kit tpd (ns)", "kit_tpd_ns"),
                              ("tpd ratio", "tpd_ratio")):
            assert rounds_to(line[heading], printed(folders, bench, name)), f"{cell}: {heading}"
        assert rounds_to(line["Kit area (um2)"], buffer_width * buffer_height)
        assert rounds_to(line["Area ratio"], width * height / (buffer_width * buffer_height))
        checked += 6

    # the kit shifters, their area from the GDS bounding box
    for line in found["Beside the kit's level shifters"]:
        cell = line["Cell"]
        kit_cell = line["Kit cell"]
        bench = "lsup_x1_vs_kit" if cell == "LSUP_X1" else f"kit_{kit_cell[7:].lower()}_vs_{cell.lower()}"
        prefix = "lsup" if cell == "LSUP_X1" else "cell"
        assert kit_cell == ("sg13g2_LevelDown" if cell.startswith("LSDN") else "sg13g2_LevelUp")
        width, height = lef_size(Path(lef_dir) / f"{cell}.lef", cell)
        for heading, name in (("Load (fF)", "load_ff"), ("Cell tpd (ns)", f"{prefix}_tpd_ns"),
                              ("Kit tpd (ns)", "kit_tpd_ns"), ("tpd ratio", "tpd_ratio"),
                              ("Cell energy (fJ)", f"{prefix}_energy_fj"), ("Kit energy (fJ)", "kit_energy_fj"),
                              ("Energy ratio", "energy_ratio")):
            assert rounds_to(line[heading], printed(folders, bench, name)), f"{cell}: {heading}"
        kit_area = gds_box_area(kit_files.gds, kit_cell)
        assert rounds_to(line["Kit area (um2)"], kit_area)
        assert rounds_to(line["Area ratio"], width * height / kit_area)
        checked += 9

    # the kit buffer against its Liberty
    for line in found["The kit buffer against its Liberty"]:
        bench = f"kit_buf_vs_{line['Beside'].lower()}"
        slew, load = printed(folders, bench, "input_slew_ns"), printed(folders, bench, "load_ff")
        assert rounds_to(line["Load (fF)"], load)
        assert rounds_to(line["Input slew (ns)"], slew)
        differences = []
        for edge in ("rise", "fall"):
            simulated = printed(folders, bench, f"kit_{edge}_ns")
            liberty = liberty_table(kit_files.lib, "sg13g2_buf_1", edge, slew, load / 1000)
            assert rounds_to(line[f"{edge.title()} (ns)"], simulated)
            assert rounds_to(line[f"{edge.title()}, Liberty (ns)"], liberty)
            differences.append(100 * (simulated - liberty) / liberty)
        assert rounds_to(line["Greater difference (%)"], max(differences, key=abs))
        assert abs(max(differences, key=abs)) <= 10
        checked += 7
    return checked


# The page

def test_every_number_equals_its_source(tmp_path):
    page = write_page(tmp_path)
    first = page.splitlines()[0]
    assert first.startswith(f"<!-- made by: python -m estuary comparison {tmp_path / 'cells'} {tmp_path / 'kit'} ")
    assert first.endswith(f"and the LEF in {tmp_path / 'lef'} -->")
    checked = check_page(page, [tmp_path / "cells", tmp_path / "kit"], tmp_path / "lef", kit())
    print(f"  {checked} numbers agree with their sources")
    assert checked == 4 * 10 + 4 * 6 + 3 * 9 + 4 * 7


# make datasheets runs this after writing the page from its runs in build/, and make pytest leaves it to
# that target, because CI does not make those runs
def test_real_page_equals_its_sources():
    if not PAGE.is_file():
        pytest.fail("doc/comparison.md has not been written")
    first = PAGE.read_text(encoding="utf-8").splitlines()[0]
    match = re.match(r"<!-- made by: python -m estuary comparison (.+?)(?: --\w+ .*)?, from the signoff sim runs in .* "
                     r"and the LEF in (\S+) -->$", first)
    assert match, f"doc/comparison.md: first line {first!r} names no runs"
    folders = [ROOT / folder for folder in match[1].split()]
    if not all((folder / "spec" / "values.csv").is_file() for folder in folders):
        pytest.fail(f"the runs behind doc/comparison.md are not in build/: {match[1]}")
    checked = check_page(PAGE.read_text(encoding="utf-8"), folders, ROOT / match[2], kit())
    print(f"  {checked} numbers of doc/comparison.md agree with {match[1]}")


@pytest.mark.parametrize("order", ["as_written", "reversed"])
def test_worst_is_the_greatest_in_either_order(tmp_path, order):
    folders = case_runs(tmp_path)
    path = folders[0] / "spec" / "values.csv"
    lines = path.read_text(encoding="utf-8").splitlines()
    if order == "reversed":
        path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n", encoding="utf-8")
    page = write_page(tmp_path, folders, tmp_path / "lef")
    cells = {line["Cell"]: line for line in tables(page)["Cells"]}
    assert cells["LSUP_X1"]["Worst tpd (ns)"] == "1.48 (sf_1p08V_3p60V_m40C, 125 C)"
    assert cells["LSUP_X1"]["Worst energy (fJ)"] == "1190 (sf_1p08V_3p60V_m40C, -40 C)"
    assert cells["LSDN_X1"]["Worst leakage (nW)"] == "0.642 (fast_1p32V_3p60V_m40C, 125 C)"
    assert cells["LSUP_X1"]["Mismatch tpd (ns)"] == "1.78 (sf_1p08V_3p60V_m40C, 125 C, 3sigma of 30 samples)"
    assert cells["LSUP_ISO0_X1"]["Mismatch tpd (ns)"] == "1.81 (sf_1p08V_3p60V_m40C, 125 C, 3sigma of 30 samples)"
    check_page(page, folders, tmp_path / "lef", kit())


def test_worst_at_the_typical_corner(tmp_path):
    folders = case_runs(tmp_path)
    path = folders[0] / "spec" / "values.csv"
    text = path.read_text(encoding="utf-8").replace("iso_and_x1_tpd_typ,typ_1p20V_3p30V_25C,0.135949",
                                                    "iso_and_x1_tpd_typ,typ_1p20V_3p30V_25C,0.31")
    path.write_text(text, encoding="utf-8")
    page = write_page(tmp_path, folders, tmp_path / "lef")
    cells = {line["Cell"]: line for line in tables(page)["Cells"]}
    assert cells["ISO_AND_X1"]["Worst tpd (ns)"] == "0.310 (typ_1p20V_3p30V_25C, 25 C)"


# The kit bench and the cell's own bench must have simulated one netlist
@pytest.mark.parametrize("scale, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_kit_run_on_the_same_netlist(tmp_path, scale, passes):
    folders = case_runs(tmp_path)
    replace_in(tmp_path / "cells/spec/iso_and_x1/typ_1p20V_3p30V_25C/run.log", "cin_ff = 1.910607e+00",
               f"cin_ff = {1.91061 * scale:.7e}")
    if passes:
        write_page(tmp_path, folders, tmp_path / "lef")
    else:
        with pytest.raises(ComparisonError, match="kit_buf_vs_iso_and_x1 measured ISO_AND_X1's input capacitance as "
                                                  "1.91061 fF .* simulated different netlists"):
            write_page(tmp_path, folders, tmp_path / "lef")


# The kit buffer against its Liberty

@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("share, passes", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_liberty_limit(edge, share, passes):
    liberty = {"rise": 0.2, "fall": 0.18}
    simulated = dict(liberty) | {edge: liberty[edge] * share}
    if passes:
        assert comparison.check_liberty("LSUP_X1", simulated, liberty) == pytest.approx(share - 1)
    else:
        with pytest.raises(ComparisonError, match=rf"{edge} delay .* more than 10%"):
            comparison.check_liberty("LSUP_X1", simulated, liberty)


@pytest.mark.parametrize("rise, fall, greater", [(1.05, 0.97, 0.05), (0.97, 1.05, 0.05), (1.02, 0.94, -0.06),
                                                 (0.94, 1.02, -0.06)])
def test_greater_difference_in_either_order(rise, fall, greater):
    liberty = {"rise": 0.2, "fall": 0.18}
    simulated = {"rise": 0.2 * rise, "fall": 0.18 * fall}
    assert comparison.check_liberty("LSUP_X1", simulated, liberty) == pytest.approx(greater)


def test_buffer_far_from_its_liberty_stops_the_writer(tmp_path):
    folders = case_runs(tmp_path)
    log = next((folders[1] / "spec" / "kit_buf_vs_lsdn_x1").glob("*/command.log"))
    replace_in(log, "kit_fall_ns = 0.10793", "kit_fall_ns = 0.125")
    with pytest.raises(ComparisonError, match="beside LSDN_X1: its simulated fall delay .* more than 10%"):
        write_page(tmp_path, folders, tmp_path / "lef")


def test_bilinear_interpolation():
    corner = comparison.read_config().typical
    library = CASE / "buffer.lib"

    # check the table's corners and a point off the middle
    assert comparison.liberty_delays(library, "sg13g2_buf_1", corner, 0.1, 10) == pytest.approx({"rise": 0.1, "fall": 0.12})
    assert comparison.liberty_delays(library, "sg13g2_buf_1", corner, 0.3, 10) == pytest.approx({"rise": 0.2, "fall": 0.25})
    assert comparison.liberty_delays(library, "sg13g2_buf_1", corner, 0.1, 50) == pytest.approx({"rise": 0.3, "fall": 0.28})
    assert comparison.liberty_delays(library, "sg13g2_buf_1", corner, 0.15, 20) == pytest.approx(
        {"rise": 0.1875, "fall": 0.198125})


@pytest.mark.parametrize("slew, load", [(0.09, 20), (0.31, 20), (0.2, 9), (0.2, 51)])
def test_point_outside_the_table_fails(slew, load):
    corner = comparison.read_config().typical
    with pytest.raises(ComparisonError, match="lies outside the table"):
        comparison.liberty_delays(CASE / "buffer.lib", "sg13g2_buf_1", corner, slew, load)


def test_load_first_template_fails():
    corner = comparison.read_config().typical
    with pytest.raises(ComparisonError, match="is not input_net_transition by total_output_net_capacitance"):
        comparison.liberty_delays(CASE / "buffer.lib", "load_first_buf", corner, 0.2, 20)


def test_liberty_of_another_corner_fails():
    corner = comparison.read_config().corners["slow_1p08V_3p00V_125C"]
    with pytest.raises(ComparisonError, match="is for 1.2 V and 25 C, not slow_1p08V_3p00V_125C"):
        comparison.liberty_delays(CASE / "buffer.lib", "sg13g2_buf_1", corner, 0.2, 20)


@pytest.mark.parametrize("change, words", [
    (None, "kit Liberty is missing"),
    (lambda text: text.replace("cell (sg13g2_buf_1) {", "cell (sg13g2_buf_1) {{"), "cannot be read as Liberty"),
    (lambda text: text.replace("cell (sg13g2_buf_1)", "cell (nokit_buf_1)"), "has no cell sg13g2_buf_1"),
    (lambda text: text.replace('related_pin : "A";', 'related_pin : "B";', 1), "0 timing groups from A to X"),
    (lambda text: text.replace('values ("0.1, 0.3", "0.2, 0.6");', 'values ("0.1, 0.3");'), "values for a 2 by 2"),
])
def test_missing_or_garbled_liberty_fails(tmp_path, change, words):
    corner = comparison.read_config().typical
    library = tmp_path / "buffer.lib"
    if change:
        library.write_text(change((CASE / "buffer.lib").read_text(encoding="utf-8")), encoding="utf-8")
    with pytest.raises(ComparisonError, match=re.escape(words)):
        comparison.liberty_delays(library, "sg13g2_buf_1", corner, 0.2, 20)


# Missing or garbled sources

def replace_in(path, old, new):
    text = path.read_text(encoding="utf-8")
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1), encoding="utf-8")


def remove(path):
    if path.is_dir():
        shutil.rmtree(path)
    else:
        path.unlink()


CELLS_CSV = Path("cells/spec/values.csv")
KIT_CSV = Path("kit/spec/values.csv")
LSUP_RUN = Path("cells/spec/lsup_x1/typ_1p20V_3p30V_25C/run.log")
BUF_RUN = Path("kit/spec/kit_buf_vs_iso_and_x1/typ_1p20V_3p30V_25C_temp_25.0/command.log")

BROKEN = {
    "no_values": (lambda root: remove(root / CELLS_CSV), "values of a signoff sim run is missing"),
    "garbled_header": (lambda root: replace_in(root / CELLS_CSV, "row,where,value", "row,place,value"),
                       "the first line is not row,where,value,unit,netlist"),
    "short_line": (lambda root: replace_in(root / CELLS_CSV, "0.699501,ns,layout", "0.699501,ns"), "4 fields, 5 expected"),
    "garbled_value": (lambda root: replace_in(root / CELLS_CSV, "0.699501", "0.6995x1"), "'0.6995x1' is not a number"),
    "nan_value": (lambda root: replace_in(root / CELLS_CSV, "0.699501", "nan"), "nan is not a finite number"),
    "unknown_row": (lambda root: replace_in(root / CELLS_CSV, "lsdn_x1_tpd_typ,", "lsdn_x1_tpd_nokit,"),
                    "row lsdn_x1_tpd_nokit is not in the configuration"),
    "wrong_unit": (lambda root: replace_in(root / CELLS_CSV, "0.699501,ns", "0.699501,ps"), "unit 'ps', but row"),
    "schematic": (lambda root: replace_in(root / CELLS_CSV, "0.699501,ns,layout", "0.699501,ns,schematic"),
                  "judged on the schematic netlist"),
    "unknown_corner": (lambda root: replace_in(root / CELLS_CSV, "lsup_x1_tpd_typ,typ_1p20V_3p30V_25C",
                                               "lsup_x1_tpd_typ,nokit_corner"), "cannot read where 'nokit_corner'"),
    "other_setting": (lambda root: replace_in(root / CELLS_CSV, "typ_1p20V_3p30V_25C temp=-40,0.603562",
                                              "typ_1p20V_3p30V_25C cload=5f,0.603562"), "cannot read where"),
    "row_in_both_runs": (lambda root: (root / KIT_CSV).write_text(
        (root / KIT_CSV).read_text(encoding="utf-8") + "lsup_x1_tpd_typ,typ_1p20V_3p30V_25C,0.7,ns,layout\n",
        encoding="utf-8"), "row lsup_x1_tpd_typ has values at typ_1p20V_3p30V_25C and 25 C in two runs"),
    "no_typical": (lambda root: replace_in(root / CELLS_CSV, "lsdn_x1_energy_typ,typ_1p20V_3p30V_25C,87.0302,fJ,layout\n", ""),
                   "lsdn_x1.energy_fj has no value at typ_1p20V_3p30V_25C and 25 C"),
    "typical_disagrees": (lambda root: (root / CELLS_CSV).write_text(
        (root / CELLS_CSV).read_text(encoding="utf-8") + "lsup_x1_tpd_stretch,typ_1p20V_3p30V_25C,0.71,ns,layout\n",
        encoding="utf-8"), "lsup_x1.tpd_ns has 2 different values at typ_1p20V_3p30V_25C"),
    "no_mismatch": (lambda root: (root / CELLS_CSV).write_text("".join(
        line for line in (root / CELLS_CSV).read_text(encoding="utf-8").splitlines(keepends=True)
        if not line.startswith("lsup_iso0_x1_tpd_mismatch")), encoding="utf-8"), "--samples 0"),
    "no_cell_run": (lambda root: remove(root / "cells/spec/lsdn_x1"), "no run of bench lsdn_x1 at typ_1p20V_3p30V_25C"),
    "no_kit_run": (lambda root: remove(root / "kit/spec/kit_leveldown_vs_lsdn_x1"),
                   "no run of bench kit_leveldown_vs_lsdn_x1"),
    "run_twice": (lambda root: shutil.copytree(root / "kit/spec/kit_buf_vs_lsup_x1",
                                               root / "cells/spec/kit_buf_vs_lsup_x1"),
                  "bench kit_buf_vs_lsup_x1 ran at typ_1p20V_3p30V_25C in"),
    "no_log": (lambda root: remove(root / BUF_RUN), "holds neither command.log nor run.log"),
    "empty_log": (lambda root: (root / BUF_RUN).write_text("", encoding="utf-8"), "prints no cell_cin_ff, cell_tpd_ns"),
    "no_cin": (lambda root: replace_in(root / LSUP_RUN, "cin_ff = ", "cin = "), "prints no cin_ff"),
    "cin_twice": (lambda root: replace_in(root / LSUP_RUN, "switched = ", "cin_ff = 7.4\nswitched = "),
                  "cin_ff is printed twice"),
    "garbled_figure": (lambda root: replace_in(root / BUF_RUN, "kit_tpd_ns = 0.105117", "kit_tpd_ns = 0.10x117"),
                       "kit_tpd_ns is not a number"),
    "negative_figure": (lambda root: replace_in(root / BUF_RUN, "kit_tpd_ns = 0.105117", "kit_tpd_ns = -0.105117"),
                        "kit_tpd_ns = -0.105117 is not a positive number"),
    "no_lef": (lambda root: remove(root / "lef/LSDN_X1.lef"), "lef/LSDN_X1.lef: LEF is missing"),
    "lef_without_macro": (lambda root: (root / "lef/LSDN_X1.lef").write_text(
        (root / "lef/LSDN_X1.lef").read_text(encoding="utf-8").replace("LSDN_X1", "NOKIT_X1"), encoding="utf-8"),
        "has no MACRO LSDN_X1"),
    "lef_off_site": (lambda root: replace_in(root / "lef/ISO_AND_X1.lef", "SIZE 2.4 BY", "SIZE 2.45 BY"),
                     "is not a whole number of 0.48 um sites"),
    "garbled_lef": (lambda root: replace_in(root / "lef/ISO_AND_X1.lef", "SIZE 2.4 BY 7.56 ;", "SIZE 2.4 7.56"),
                    "ISO_AND_X1.lef"),
}


@pytest.mark.parametrize("name", list(BROKEN))
def test_missing_or_garbled_source_fails(tmp_path, name):
    folders = case_runs(tmp_path)
    change, words = BROKEN[name]
    change(tmp_path)
    with pytest.raises(ComparisonError, match=re.escape(words)):
        write_page(tmp_path, folders, tmp_path / "lef")
    assert not (tmp_path / "comparison.md").exists()


def test_a_row_at_other_points_in_a_second_run_is_merged(tmp_path):
    # the kit run adds lsup_x1_tpd at a temperature the cells run does not hold
    folders = case_runs(tmp_path)
    (tmp_path / KIT_CSV).write_text((tmp_path / KIT_CSV).read_text(encoding="utf-8")
                                    + "lsup_x1_tpd,typ_1p20V_3p30V_25C temp=27,0.7,ns,layout\n", encoding="utf-8")
    runs = comparison.Runs(folders, comparison.read_config())
    temps = sorted(value.temp for value in runs.values["lsup_x1_tpd"] if value.corner == "typ_1p20V_3p30V_25C")
    print(temps)
    assert 27 in temps and -40 in temps


@pytest.mark.parametrize("file, words", [("lef", "kit's standard-cell LEF is missing"),
                                         ("gds", "the kit's IO GDS is missing"), ("lib", "kit Liberty is missing")])
def test_missing_kit_file_fails(tmp_path, file, words):
    paths = kit()
    missing = comparison.Kit(**{name: tmp_path / "nokit" if name == file else getattr(paths, name)
                                for name in ("lef", "gds", "lib")})
    with pytest.raises(ComparisonError, match=re.escape(words)):
        write_page(tmp_path, kit_files=missing)


def test_unset_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ComparisonError, match="PDK_ROOT is not set"):
        comparison.kit_paths()


def test_command_reports_a_missing_run(tmp_path):
    command = [sys.executable, "-m", "estuary", "comparison", str(tmp_path / "norun"), "--to", str(tmp_path / "page.md")]
    print("$ " + " ".join(command))
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "estuary: error:" in done.stderr and "norun/spec/values.csv" in done.stderr
    assert not (tmp_path / "page.md").exists()
