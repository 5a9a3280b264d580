"""Datasheet tests"""

import csv
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from conftest import CASES, ROOT, sample_drawing
from estuary import comparison, datasheet
from estuary.errors import EstuaryError

CASE = CASES / "datasheet"
CELL = "LSUP_X1"
ISOLATION = "ISO_AND_X1"
TYPICAL = "typ_1p20V_3p30V_25C"
SLOW = "slow_1p08V_3p00V_125C"
SITE_WIDTH = 0.48
drawing = sample_drawing()

# the sample cell of the LEF tests, drawn inside each case LEF's outline
OUTLINES = {CELL: (0, 0, 7680, 7560), ISOLATION: (0, 0, 2400, 7560)}


def kit():
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, and the page reads the kit's LEF, GDS and layer properties")
    return comparison.kit_paths()


def sources(tmp_path):
    """A copy of the case sources with signoff's log names, and the case cell drawn as GDS."""
    for name in ("runs", "lib", "lef"):
        shutil.copytree(CASE / name, tmp_path / name)
    for log in (tmp_path / "runs").rglob("*.log.case"):
        log.rename(log.with_suffix(""))
    (tmp_path / "gds").mkdir()
    draw(tmp_path / "gds", CELL)
    draw(tmp_path / "gds", ISOLATION, labels=[label for label in drawing.LABELS if label[1] != "VDDH"]
         + [("Metal1", "ISO", 960, 2500)])
    return tmp_path


def draw(folder, cell, labels=drawing.LABELS, outline=None):
    outline = outline or OUTLINES[cell]
    shapes = [(name, outline if name == "prBoundary.boundary" else box) for name, box in drawing.SHAPES]
    drawing.draw(folder / f"{cell}.gds", labels=labels, cell=cell, shapes=shapes)


def write_pages(tmp_path, schematic=True, kit_run=True, cells=(CELL,)):
    runs = [tmp_path / "runs" / "extracted"]
    schematic_runs = [tmp_path / "runs" / "schematic"] if schematic else None
    kit_folder = tmp_path / "runs" / "kit" if kit_run else None
    print(f"$ python -m estuary datasheet {' '.join(cells)} --runs {runs[0]} ... --to {tmp_path / 'pages'}")
    return datasheet.write(cells, runs, schematic_runs, kit_folder, to=tmp_path / "pages", lib_dir=tmp_path / "lib",
                           lef_dir=tmp_path / "lef", gds_dir=tmp_path / "gds", kit=kit(), site_width=SITE_WIDTH)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = sources(tmp_path_factory.mktemp("datasheet"))
    write_pages(folder, cells=(CELL, ISOLATION))
    return folder


# Independent reading of the sources

def spec_rows():
    rows = {}
    for path in (ROOT / "signoff" / "estuary.limits.toml", ROOT / "signoff" / "estuary.toml"):
        for row in tomllib.loads(path.read_text(encoding="utf-8")).get("spec", []):
            rows[row["name"]] = row
    return rows


def corner_temps():
    data = tomllib.loads((ROOT / "signoff" / "estuary.limits.toml").read_text(encoding="utf-8"))
    return {corner["name"]: float(corner["temp"]) for corner in data["corner"]}


def values_of(folder):
    """(row, corner's short name, temperature) -> every (value, statistic) given there."""
    temps = corner_temps()
    found = {}
    with open(folder / "spec" / "values.csv", encoding="utf-8") as source:
        for line in csv.DictReader(source):
            match = re.fullmatch(r"(\w+?)(?: temp=(-?[\d.]+))?(?:, (.+))?", line["where"])
            temp = float(match[2]) if match[2] else temps[match[1]]
            found.setdefault((line["row"], match[1].split("_")[0], temp), []).append((float(line["value"]), match[3] or ""))
    return found


def printed(run, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)\s*$", run.read_text(encoding="utf-8"))
    assert len(found) == 1, f"{run} prints {name} {len(found)} times"
    return float(found[0])


def typical_log(folder, bench):
    runs = [run for run in (folder / "spec" / bench).iterdir() if re.fullmatch(rf"{TYPICAL}(_temp_25(\.0)?)?", run.name)]
    assert len(runs) == 1
    for name in ("command.log", "run.log"):
        if (runs[0] / name).is_file():
            return runs[0] / name
    raise AssertionError(f"{runs[0]} holds no log")


def liberty_block(path, cell):
    text = Path(path).read_text(encoding="utf-8")
    return re.search(rf"cell \({cell}\) \{{(.*?)\n  \}}\n", text, re.S)[1]


def liberty_pin(path, cell, pin, key):
    block = liberty_block(path, cell)
    pin_block = re.search(rf"pin \({pin}\) \{{(.*?)\n    \}}", block, re.S)[1]
    return float(re.search(rf"\n\s*{key} : ([-\d.e]+);", pin_block)[1])


def lef_size(path, macro):
    block = re.search(rf"MACRO {macro}\b(.*?)END {macro}\b", Path(path).read_text(encoding="utf-8"), re.S)[1]
    width, height = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", block).groups()
    return float(width), float(height)


def gds_box(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    box = layout.cell(cell).dbbox()
    return box.width(), box.height()


def same(text, value):
    """The page's number is the source's to three significant digits."""
    return float(text) == float(f"{value:.3g}")


def tables(page):
    """Each table of the page under its heading, as lists of cells by column name."""
    found, heading, rows = {}, None, []
    for line in page.splitlines() + [""]:
        if line.startswith("|---"):
            continue
        if line.startswith("#"):
            heading = line.lstrip("# ")
        elif line.startswith("|"):
            rows.append([cell.strip() for cell in line.strip("|").split("|")])
        elif rows:
            assert heading not in found, f"two tables under {heading}"
            found[heading] = [dict(zip(rows[0], row)) for row in rows[1:]]
            rows = []
    return found


NUMBER = re.compile(r"(?<![\w.=-])-?\d+(?:\.\d+)?(?:e-?\d+)?(?![\w.])")


def prose_numbers(page):
    """Numbers in the page's sentences, outside tables, quotes, code, pictures and the first line."""
    found = []
    for line in page.splitlines()[1:]:
        if line.startswith(("|", "#", "!", ">")):
            continue
        line = re.sub(r"`[^`]*`", "", line)
        found += NUMBER.findall(line)
    return found


def check_page(page, folder, kit_files, cell=CELL):
    """Every number of the page against the case sources, read here without the writer."""
    rows = spec_rows()
    extracted = values_of(folder / "runs" / "extracted")
    found = tables(page)
    checked = 0
    typical_lib = folder / "lib" / f"estuary_{TYPICAL}.lib"

    # pins
    for line in found[cell]:
        if line["Direction"] == "input":
            assert same(line["Capacitance (fF)"], 1000 * liberty_pin(typical_lib, cell, line["Pin"], "capacitance"))
            checked += 1
        elif line["Direction"] == "output":
            maximum = re.fullmatch(r"at most (\S+) \(max_capacitance\)", line["Capacitance (fF)"])[1]
            assert same(maximum, 1000 * liberty_pin(typical_lib, cell, line["Pin"], "max_capacitance"))
            checked += 1
        else:
            voltage = re.search(rf"voltage_map \({line['Pin']}, ([\d.]+)\);", typical_lib.read_text(encoding="utf-8"))[1]
            assert line["Domain"] == f"{float(voltage):g} V"
            checked += 1

    # sizes, and the typical delays of the kit benches
    kit_run = folder / "runs" / "kit"
    buffer_log = typical_log(kit_run, f"kit_buf_vs_{cell.lower()}")
    kit_cells = []
    for line in found["Layout"]:
        kit_cells.append(line["Cell"])
        if line["Cell"] == cell:
            width, height = lef_size(folder / "lef" / f"{cell}.lef", cell)
            assert int(line["Sites"]) == round(width / SITE_WIDTH)
            tpd = printed(buffer_log, "cell_tpd_ns")
        elif line["Cell"] == "sg13g2_buf_1":
            width, height = lef_size(kit_files.lef, "sg13g2_buf_1")
            assert int(line["Sites"]) == round(width / SITE_WIDTH)
            tpd = printed(buffer_log, "kit_tpd_ns")
        else:
            assert line["Cell"] == "sg13g2_LevelUp" and line["Sites"] == "IO cell"
            width, height = gds_box(kit_files.gds, "sg13g2_LevelUp")
            bench = "lsup_x1_vs_kit" if cell == "LSUP_X1" else f"kit_levelup_vs_{cell.lower()}"
            tpd = printed(typical_log(kit_run, bench), "kit_tpd_ns")
        shown_width, shown_height = line["Size (um)"].split(" x ")
        assert same(shown_width, width) and same(shown_height, height)
        assert same(line["Area (um2)"], width * height)
        assert same(line["Typical tpd (ns)"], tpd)
        checked += 4
    assert kit_cells == [cell, "sg13g2_buf_1"] + (["sg13g2_LevelUp"] if cell.startswith("LSUP") else [])

    # specification rows against values.csv, the schematic run and the configuration's limits
    schematic = values_of(folder / "runs" / "schematic")
    for heading in ("Specification after extraction", "Clamp and power-down"):
        for line in found.get(heading, []):
            row = rows[line["Row"]]
            limit = f"at most {row['max']:g} {row['unit']}".rstrip() + (" (stretch)" if row.get("stretch") else "")
            if row.get("samples"):
                limit += f", {row['statistic']} of {row['samples']} samples"
            assert line["Limit"] == limit
            for name, text in line.items():
                if name in ("Row", "Limit") or not text:
                    continue
                corner, temp, column = re.fullmatch(r"(\w+) (-?\d+) C( schematic)?", name).groups()
                source = schematic if column else extracted
                found_values = source[(line["Row"], corner, float(temp))]
                if row.get("samples"):
                    assert all(f"of {row['samples']} samples" in statistic for _, statistic in found_values)
                else:
                    assert len(found_values) == 1 and not found_values[0][1]
                numbers = text.split(" to ")
                assert len(numbers) == len(found_values), f"{line['Row']} at {name}"
                for number, (value, _) in zip(numbers, sorted(found_values)):
                    assert same(number, value), f"{line['Row']} at {name}"
                    checked += 1

    # numbers in sentences: the kit load, the slow corner's cold delay, the plot's input edge and max_capacitance
    allowed = {"0.48", "1", "0", "-40", "125", "25"}
    allowed.add(f"{printed(buffer_log, 'load_ff'):.3g}")
    allowed.add(f"{1000 * liberty_pin(typical_lib, cell, 'Y', 'max_capacitance'):.3g}")
    allowed.add(f"{datasheet.INPUT_TRANSITION_NS:g}")
    for temp in (-40.0, 125.0):
        for value, _ in extracted.get((f"{cell.lower()}_tpd", "slow", temp), []):
            allowed.add(f"{value:.3g}")
    for number in prose_numbers(page):
        assert number in allowed or f"{float(number):.3g}" in allowed, f"{number} in the page's text has no source"
        checked += 1
    return checked


# The page

@pytest.mark.parametrize("cell", [CELL, ISOLATION])
def test_every_number_equals_its_source(written, cell):
    page = (written / "pages" / f"{cell}.md").read_text(encoding="utf-8")
    checked = check_page(page, written, kit(), cell)
    print(f"  {cell}: {checked} numbers agree with their sources")
    assert checked > 50


def test_first_line_names_the_command(written):
    for cell in (CELL, ISOLATION):
        first = (written / "pages" / f"{cell}.md").read_text(encoding="utf-8").splitlines()[0]
        assert first.startswith(f"<!-- made by: python -m estuary datasheet {CELL} {ISOLATION} --runs "
                                f"{written / 'runs' / 'extracted'} ")
        assert first.endswith(f"--to {written / 'pages'} -->")


@pytest.mark.parametrize("cell, sequence, extra", [
    (CELL, "VDD up before VDDH, VDDH down before VDD, and VDD never off while VDDH is on", []),
    (ISOLATION, "VDD only", ["## Clamp and power-down"]),
])
def test_page_holds_every_part(written, cell, sequence, extra):
    page = (written / "pages" / f"{cell}.md").read_text(encoding="utf-8")
    headings = [line for line in page.splitlines() if line.startswith("#")]
    assert headings == [f"# {cell}", "## Power sequence", "## Layout", "## Specification after extraction",
                        "## Delay and transition against load", *extra, "## Sources"]
    assert f"> {sequence}\n" in page
    assert f"![{cell} as drawn, with its pin labels]({cell}_layout.png)" in page
    assert len(page.splitlines()) <= 75


def test_isolation_cell_names_its_clamp_and_its_cold_delay(written):
    page = (written / "pages" / f"{ISOLATION}.md").read_text(encoding="utf-8")
    assert "ISO_AND_X1 is an isolation cell, with Y = A & !ISO. A and Y are both in the VDD domain. While ISO is high, " \
           "Y is held low." in page
    assert "At slow, ISO_AND_X1 is slower at -40 C than at 125 C, the temperature of the slow Liberty." in page


def test_sources_name_their_commands(written):
    lines = {line["Figures"]: line for line in tables((written / "pages" / f"{CELL}.md").read_text(encoding="utf-8"))["Sources"]}
    typical_lib = written / "lib" / f"estuary_{TYPICAL}.lib"
    made_by = re.search(r"made by: (.+?) \*/", typical_lib.read_text(encoding="utf-8").splitlines()[0])[1]
    assert lines["Pins, delay plot"]["Made by"] == f"`{made_by}`"
    assert lines["Sites and size"]["Made by"] == "`python3 -m estuary.lef LSUP_X1`"
    assert lines["Specification rows"]["Made by"].startswith("`signoff sim signoff/estuary.toml lsup_x1 lsup_x1_vs_kit --out ")


def test_pictures_stay_small(written):
    for name in (f"{cell}_{kind}.png" for cell in (CELL, ISOLATION) for kind in ("layout", "load")):
        path = written / "pages" / name
        data = path.read_bytes()
        print(f"  {name}: {len(data)} bytes")
        assert data.startswith(b"\x89PNG\r\n\x1a\n")
        assert 1000 < len(data) < 100_000


@pytest.mark.parametrize("size, passes", [(99_999, True), (100_000, False)])
def test_picture_limit(tmp_path, size, passes):
    path = tmp_path / "picture.png"
    path.write_bytes(b"\0" * size)
    if passes:
        assert datasheet.check_image(path) == size
    else:
        with pytest.raises(datasheet.DatasheetError, match="100000 bytes, not under the 100000 bytes"):
            datasheet.check_image(path)


def test_plot_is_reproducible(written, tmp_path):
    cell = datasheet.read_liberty(CELL, comparison.read_config().typical, written / "lib")
    first, second = tmp_path / "first.png", tmp_path / "second.png"
    for path in (first, second):
        datasheet.plot_load((cell, cell), datasheet.cell_max(cell), path)
    assert first.read_bytes() == second.read_bytes()


def test_without_schematic_or_kit_runs(tmp_path):
    folder = sources(tmp_path)
    write_pages(folder, schematic=False, kit_run=False)
    page = (folder / "pages" / f"{CELL}.md").read_text(encoding="utf-8")
    found = tables(page)
    assert not any("schematic" in name for name in found["Specification after extraction"][0])
    assert "Typical tpd (ns)" not in found["Layout"][0]


# The slow corner's cold figure, whichever temperature is slower

@pytest.mark.parametrize("cold, hot, noted", [(1.30, 1.20, True), (1.20, 1.30, False)])
def test_slower_when_cold(tmp_path, cold, hot, noted):
    folder = sources(tmp_path)
    path = folder / "runs" / "extracted" / "spec" / "values.csv"
    text = re.sub(rf"lsup_x1_tpd,{SLOW} temp=-40,[^,]+,", f"lsup_x1_tpd,{SLOW} temp=-40,{cold},", path.read_text(encoding="utf-8"))
    text = re.sub(rf"lsup_x1_tpd,{SLOW} temp=125,[^,]+,", f"lsup_x1_tpd,{SLOW} temp=125,{hot},", text)
    path.write_text(text, encoding="utf-8")
    config = comparison.read_config()
    limits = datasheet.spec_limits()
    sheet = datasheet.build(CELL, config, limits, comparison.Runs([folder / "runs" / "extracted"], config), None, None,
                            kit(), folder / "lib", folder / "lef", folder / "gds", SITE_WIDTH)
    slow, found_cold, found_hot = sheet.cold
    assert slow.name == SLOW
    if noted:
        assert (found_cold.number, found_hot.number) == (cold, hot)
        page = datasheet.document(sheet, config, "test", [])
        assert "At slow, LSUP_X1 is slower at -40 C than at 125 C, the temperature of the slow Liberty." in page
        assert f"Its tpd_ns is {cold:.2f} ns cold against {hot:.2f} ns." in page
    else:
        assert found_cold is None and found_hot is None
        assert "cold" not in datasheet.document(sheet, config, "test", [])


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


def garble(path):
    path.write_bytes(b"\x00garbled\xff" * 8)


VALUES = "runs/extracted/spec/values.csv"
SCHEMATIC_VALUES = "runs/schematic/spec/values.csv"
TYPICAL_LIB = f"lib/estuary_{TYPICAL}.lib"
SLOW_LIB = f"lib/estuary_{SLOW}.lib"
LEF = f"lef/{CELL}.lef"
GDS = f"gds/{CELL}.gds"


@pytest.mark.parametrize("relative, change, words", [
    (VALUES, remove, "values.csv: values of a signoff sim run is missing"),
    (VALUES, garble, "values.csv: values of a signoff sim run cannot be read as UTF-8"),
    (SCHEMATIC_VALUES, remove, "values.csv: values of a signoff sim --schematic run is missing"),
    (TYPICAL_LIB, remove, f"estuary_{TYPICAL}.lib: file is missing"),
    (SLOW_LIB, remove, f"estuary_{SLOW}.lib: file is missing"),
    (TYPICAL_LIB, garble, f"estuary_{TYPICAL}.lib: file cannot be read as UTF-8"),
    (LEF, remove, f"{CELL}.lef: LEF is missing"),
    (LEF, garble, f"{CELL}.lef: has no MACRO {CELL}"),
    (GDS, remove, f"{CELL}.gds: GDS is missing"),
    (GDS, garble, f"{CELL}.gds: cannot be read as GDS"),
    ("runs/extracted/spec/lsup_x1", remove, f"no run of bench lsup_x1 at {TYPICAL}"),
    ("runs/kit/spec/kit_buf_vs_lsup_x1", remove, f"no run of bench kit_buf_vs_lsup_x1 at {TYPICAL}"),
])
def test_missing_or_garbled_source_fails(tmp_path, relative, change, words):
    folder = sources(tmp_path)
    change(folder / relative)
    with pytest.raises(EstuaryError, match=re.escape(words)):
        write_pages(folder)
    assert not (folder / "pages").exists(), "a page was written from a broken source"


@pytest.mark.parametrize("relative, old, new, words", [
    (VALUES, "lsup_x1_tpd,typ_1p20V_3p30V_25C temp=-40,", "lsup_x1_tpd,typ_1p20V_3p30V_25C temp=-40,fast",
     "is not a number"),
    (VALUES, "lsup_x1_tpd,typ_1p20V_3p30V_25C temp=-40,", "lsup_x1_tpd,nokit temp=-40,", "cannot read where"),
    (SCHEMATIC_VALUES, ",schematic", ",layout", "judged on the layout netlist, not the schematic"),
    (SCHEMATIC_VALUES, "lsup_x1_tpd_typ,typ_1p20V_3p30V_25C,0.668342,", "lsup_x1_tpd_typ,typ_1p20V_3p30V_25C,none,",
     "line 4: 'none' is not a number"),
    (TYPICAL_LIB, "  cell (LSUP_X1) {", "  cell (LSUP_X1) {{", "is not valid Liberty"),
    (TYPICAL_LIB, "max_capacitance : 0.2181", "max_capacitance : x", "pin Y: max_capacitance 'x' is not a number"),
    (SLOW_LIB, "max_capacitance : 0.2181", "max_capacitance : 0.2191", "max_capacitance is 218 fF in"),
    (TYPICAL_LIB, "/* made by:", "/* written by:", "does not say which command made it"),
    (TYPICAL_LIB, "related_power_pin : VDD;", "related_power_pin : VDDL;", "related_power_pin VDDL is not in the voltage_map"),
    (LEF, "SIZE 7.68 BY 7.56", "SIZE 7.2 BY 7.56", "so the Liberty was characterised on another drawing"),
    (LEF, "MACRO LSUP_X1", "MACRO nokit_X1", "cannot be read as LEF"),
])
def test_garbled_source_fails(tmp_path, relative, old, new, words):
    folder = sources(tmp_path)
    replace_in(folder / relative, old, new)
    with pytest.raises(EstuaryError, match=re.escape(words)):
        write_pages(folder)
    assert not (folder / "pages").exists()


# Each check just past its limit

@pytest.mark.parametrize("share, passes", [(1.0009, True), (1.0011, False), (0.9991, True), (0.9989, False)])
def test_liberty_area_against_the_lef(tmp_path, share, passes):
    folder = sources(tmp_path)
    area = 7.68 * 7.56
    for relative in (TYPICAL_LIB, SLOW_LIB):
        text = (folder / relative).read_text(encoding="utf-8")
        (folder / relative).write_text(re.sub(r"area : [\d.]+;", f"area : {area * share:.6f};", text, count=1),
                                       encoding="utf-8")
    config = comparison.read_config()
    arguments = (CELL, config, datasheet.spec_limits(), comparison.Runs([folder / "runs" / "extracted"], config), None,
                 None, kit(), folder / "lib", folder / "lef", folder / "gds", SITE_WIDTH)
    if passes:
        datasheet.build(*arguments)
    else:
        with pytest.raises(datasheet.DatasheetError, match="the Liberty was characterised on another drawing"):
            datasheet.build(*arguments)


def test_drawing_of_another_size_fails(tmp_path):
    folder = sources(tmp_path)
    draw(folder / "gds", CELL, outline=(0, 0, 7200, 7560))
    with pytest.raises(datasheet.DatasheetError, match=r"is 7.2 by 7.56 um, but .* gives 7.68 by 7.56 um"):
        write_pages(folder)


def test_pin_without_a_label_fails(tmp_path):
    folder = sources(tmp_path)
    draw(folder / "gds", CELL, labels=[label for label in drawing.LABELS if label[1] != "VDDH"])
    with pytest.raises(datasheet.DatasheetError, match="has no label for pin VDDH, so the picture cannot name it"):
        write_pages(folder)


def test_row_without_a_value_at_one_point_fails(tmp_path):
    folder = sources(tmp_path)
    path = folder / VALUES
    lines = [line for line in path.read_text(encoding="utf-8").splitlines()
             if not line.startswith("lsup_x1_energy,fast_1p32V_3p60V_m40C temp=125,")]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError,
                       match="row lsup_x1_energy has no value at fast_1p32V_3p60V_m40C and 125 C, where it runs"):
        write_pages(folder)


def test_mismatch_rows_left_out_fail(tmp_path):
    folder = sources(tmp_path)
    path = folder / VALUES
    lines = [line for line in path.read_text(encoding="utf-8").splitlines() if "samples" not in line]
    path.write_text("\n".join(lines) + "\n", encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError, match="no run holds a value of row lsup_x1_tpd_mismatch.*--samples 0"):
        write_pages(folder)


def test_order_of_the_values_does_not_matter(tmp_path):
    pages = []
    for order in ("as_written", "reversed"):
        folder = sources(tmp_path / order)
        path = folder / VALUES
        lines = path.read_text(encoding="utf-8").splitlines()
        if order == "reversed":
            path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n", encoding="utf-8")
        write_pages(folder, schematic=False, kit_run=False)
        pages.append(tables((folder / "pages" / f"{CELL}.md").read_text(encoding="utf-8")))
    assert pages[0]["Specification after extraction"] == pages[1]["Specification after extraction"]
    mismatch = [line for line in pages[1]["Specification after extraction"] if line["Row"] == "lsup_x1_tpd_mismatch"]
    assert mismatch[0]["sf 125 C"] == "1.15 to 1.64"


@pytest.mark.parametrize("row, where, count", [
    ("lsup_x1_tpd_mismatch", '"sf_1p08V_3p60V_m40C temp=125, 3sigma of 30 samples"', 3),
    ("lsup_x1_tpd", "sf_1p08V_3p60V_m40C temp=125", 2),
])
def test_too_many_values_at_one_point_fail(tmp_path, row, where, count):
    folder = sources(tmp_path)
    path = folder / VALUES
    text = path.read_text(encoding="utf-8")
    text += f"{row},{where},1.0,ns,layout\n"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError, match=f"row {row} has {count} values at sf_1p08V_3p60V_m40C and 125 C"):
        write_pages(folder)


@pytest.mark.parametrize("count", [29, 31])
def test_sample_count_other_than_the_configuration_fails(tmp_path, count):
    folder = sources(tmp_path)
    text = (folder / VALUES).read_text(encoding="utf-8").replace("of 30 samples", f"of {count} samples")
    (folder / VALUES).write_text(text, encoding="utf-8")
    with pytest.raises(datasheet.DatasheetError, match=f"{count} samples, but the configuration asks for 30"):
        write_pages(folder)


def test_cell_without_a_power_sequence_fails(tmp_path):
    folder = sources(tmp_path)
    with pytest.raises(datasheet.DatasheetError, match="LSUP_X8 has no row in the power sequence table"):
        write_pages(folder, cells=("LSUP_X8",))


def test_every_built_cell_has_a_power_sequence():
    from estuary.topology import data

    for cell in data().CELLS:
        assert datasheet.sequence_of(cell)


def test_command_line_reports_a_missing_run(tmp_path):
    missing = tmp_path / "nowhere"
    result = subprocess.run([sys.executable, "-m", "estuary", "datasheet", CELL, "--runs", str(missing),
                             "--to", str(tmp_path / "pages")], cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 1
    assert "values of a signoff sim run is missing (give the --out folder of signoff sim)" in result.stderr
    assert not (tmp_path / "pages").exists()
