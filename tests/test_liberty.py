"""Liberty writer tests"""

import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import ROOT
from estuary import characterise, liberty
from estuary.characterise import CharacteriseError, Kit, Result

CELLS = ("LSUP_X1", "LSDN_X1", "LSUP_ISO0_X1", "ISO_AND_X1", "LSDN_CC_X1")
KIT_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"

# The kit library that each corner's index ranges and thresholds must equal
KIT_LIBRARIES = {
    "typ_1p20V_3p30V_25C": "sg13g2_stdcell_typ_1p20V_25C",
    "slow_1p08V_3p00V_125C": "sg13g2_stdcell_slow_1p08V_125C",
    "fast_1p32V_3p60V_m40C": "sg13g2_stdcell_fast_1p32V_m40C",
    "sf_1p08V_3p60V_m40C": "sg13g2_stdcell_slow_1p08V_125C",
}
THRESHOLDS = [f"{name}_{edge}" for name in characterise.THRESHOLDS for edge in ("rise", "fall")]
CORNERS = characterise.read_corners()


def committed_libs():
    """lib paths of each corner of the sign-off configuration."""
    config = tomllib.loads((ROOT / "signoff" / "estuary.toml").read_text(encoding="utf-8"))
    return {entry["name"]: [ROOT / path for path in entry["lib"]] for entry in config["corner"]}


def sample_kit(borrowed=False):
    return Kit(
        name="sg13g2_stdcell_typ_1p20V_25C",
        borrowed=borrowed,
        thresholds={name: value for name, value in zip(THRESHOLDS, (50, 50, 50, 50, 20, 20, 80, 80))},
        derate=1.0,
        units={"time": "1ns", "voltage": "1V", "current": "1uA", "pulling_resistance": "1kohm",
               "leakage_power": "1pW", "capacitive_load": "1pf"},
        slews=characterise.spread(0.0186e-9, 2.5074e-9),
        loads=characterise.spread(0.001e-12, 0.3e-12),
        max_transition=2.5074e-9,
    )


# Each supply's part of every energy and leakage total in the sample results
PARTS = {"VDD": 0.25, "VDDH": 0.75}


def parts(cell):
    supplies = characterise.supplies_of(cell)
    return {supply: PARTS[supply] / sum(PARTS[other] for other in supplies) for supply in supplies}


def sample_result(cell, corner, kit, leakage=None, greatest=0.2e-12, leakage_shares=None):
    """Tables that grow with slew and load up to greatest, as a characterised cell's would."""
    slews, loads = np.array(kit.slews), np.array(characterise.spread(kit.loads[0], greatest))
    delay = 50e-12 + 0.2 * slews[:, None] + 5e3 * loads[None, :]
    energy = {"rise_power": np.full(delay.shape, 30e-15), "fall_power": np.full(delay.shape, 20e-15)}
    tables, shares = {}, {}
    for arc in characterise.arcs_of(cell):
        tables[arc.name] = {
            "cell_rise": delay.tolist(), "cell_fall": (0.8 * delay).tolist(),
            "rise_transition": (2 * delay).tolist(), "fall_transition": (1.5 * delay).tolist(),
            **{name: values.tolist() for name, values in energy.items()},
        }
        shares[arc.name] = {supply: {name: (part * values).tolist() for name, values in energy.items()}
                            for supply, part in parts(cell).items()}
    states = characterise.states(cell)
    if leakage is None:
        leakage = {characterise.condition(state): (at + 1) * 10e-12 for at, state in enumerate(states)}
    if leakage_shares is None:
        leakage_shares = {when: {supply: part * watts for supply, part in parts(cell).items()} for when, watts in leakage.items()}
    capacitance = {pin: {"rise": 2e-15, "fall": 2.2e-15} for pin in characterise.inputs_of(cell)}
    limit = characterise.Limit(greatest, "slow_1p08V_3p00V_125C", "A-Y", "rise_transition", 2.5e-9, kit.max_transition)
    return Result(cell, corner.name, list(slews), list(loads), tables, capacitance, leakage, asdict(limit),
                  shares=shares, leakage_shares=leakage_shares)


def library_text(corner=CORNERS[0], kit=None, results=None):
    kit = kit or sample_kit()
    results = results or [sample_result(cell, corner, kit) for cell in CELLS]
    return liberty.text(corner, kit, results, CORNERS, "python -m estuary characterise (test)")


def cell_group(library, name):
    found = [group for group in library.get_groups("cell") if group.args[0] == name]
    assert len(found) == 1, f"{len(found)} cells {name}"
    return found[0]


def pin_group(cell, name):
    found = [group for group in cell.get_groups("pin") if group.args[0] == name]
    assert len(found) == 1, f"{len(found)} pins {name}"
    return found[0]


def text_of(value):
    return str(value).strip('"')


# Readers

@pytest.fixture(scope="module")
def readers():
    """Fail, never skip, without OpenSTA or Yosys."""
    missing = [tool for tool in ("sta", "yosys") if not shutil.which(tool)]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH", pytrace=False)


def complaints(path, folder):
    """Warnings and errors of OpenSTA and Yosys reading one Liberty file."""
    script = folder / "read.tcl"
    script.write_text(f'read_liberty {path}\nputs "CELLS [llength [get_lib_cells */*]]"\n', encoding="utf-8")
    sta = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    yosys = subprocess.run(["yosys", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True, timeout=120)
    print(f"{path.name}: sta exit {sta.returncode}, yosys exit {yosys.returncode}")
    said = [line for line in (sta.stdout + sta.stderr).splitlines() if re.match(r"\[?(warning|error)", line, re.I)]
    said += [line for line in (yosys.stdout + yosys.stderr).splitlines() if re.search(r"\b(warning|error)\b", line, re.I)]
    said += [f"sta exit {sta.returncode}"] * bool(sta.returncode) + [f"yosys exit {yosys.returncode}"] * bool(yosys.returncode)
    cells = re.search(r"CELLS (\d+)", sta.stdout)
    return said, int(cells[1]) if cells else 0


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_written_library_reads_without_warning(readers, tmp_path, corner):
    kit = sample_kit(borrowed=corner.process == "sf")
    path = liberty.write(corner, kit, [sample_result(cell, corner, kit) for cell in CELLS], CORNERS,
                         "python -m estuary characterise (test)", tmp_path)
    said, cells = complaints(path, tmp_path)
    assert not said, said
    assert cells == len(CELLS)


@pytest.mark.parametrize("corner", sorted(committed_libs()))
def test_committed_library_reads_without_warning(readers, tmp_path, corner):
    for path in committed_libs()[corner]:
        assert path.is_file(), f"{path.relative_to(ROOT)} is missing; make lib writes it"
        said, cells = complaints(path, tmp_path)
        assert not said, said
        assert cells == len(CELLS)


# Contents

def test_cell_attributes():
    library = parse_liberty(library_text())
    assert [text_of(pair[0]) for pair in library.get_attributes("voltage_map")] == ["VDD", "VDDH", "VSS"]
    assert [float(pair[1]) for pair in library.get_attributes("voltage_map")] == [1.2, 3.3, 0.0]

    up, down = cell_group(library, "LSUP_X1"), cell_group(library, "LSDN_X1")
    both, gate = cell_group(library, "LSUP_ISO0_X1"), cell_group(library, "ISO_AND_X1")
    assert text_of(up["level_shifter_type"]) == "LH" and text_of(down["level_shifter_type"]) == "HL"
    assert text_of(both["level_shifter_type"]) == "LH" and text_of(both["is_isolation_cell"]) == "true"
    assert gate.get("is_level_shifter") is None and text_of(gate["is_isolation_cell"]) == "true"
    assert up.get("is_isolation_cell") is None
    assert [float(value) for value in up["input_voltage_range"]] == [1.08, 1.32]
    assert [float(value) for value in up["output_voltage_range"]] == [3.0, 3.6]
    assert [float(value) for value in down["input_voltage_range"]] == [3.0, 3.6]
    assert [group.args[0] for group in gate.get_groups("pg_pin")] == ["VDD", "VSS"]
    assert [group.args[0] for group in both.get_groups("pg_pin")] == ["VDD", "VDDH", "VSS"]

    # Domains of the signal pins
    assert text_of(pin_group(up, "A")["related_power_pin"]) == "VDD"
    assert text_of(pin_group(up, "Y")["related_power_pin"]) == "VDDH"
    assert text_of(pin_group(down, "A")["related_power_pin"]) == "VDDH"
    assert text_of(pin_group(down, "Y")["related_power_pin"]) == "VDD"
    assert text_of(pin_group(down, "A")["level_shifter_data_pin"]) == "true"
    assert text_of(pin_group(both, "ISO")["isolation_cell_enable_pin"]) == "true"
    assert text_of(pin_group(both, "A")["isolation_cell_data_pin"]) == "true"
    assert all(text_of(pin["related_ground_pin"]) == "VSS" for cell in (up, down, both, gate) for pin in cell.get_groups("pin"))

    # Conditional arcs
    timings = {text_of(timing["related_pin"]): timing for timing in pin_group(both, "Y").get_groups("timing")}
    assert text_of(timings["A"]["when"]) == "!ISO" and text_of(timings["A"]["sdf_cond"]) == "ISO == 1'b0"
    assert text_of(timings["ISO"]["when"]) == "A" and text_of(timings["ISO"]["timing_sense"]) == "negative_unate"
    assert text_of(pin_group(both, "Y")["function"]) == "(A&!ISO)"


def test_units_of_the_tables():
    corner, kit = CORNERS[0], sample_kit()
    library = parse_liberty(library_text(corner, kit))
    up = cell_group(library, "LSUP_X1")
    timing = pin_group(up, "Y").get_groups("timing")[0]
    delays = timing.get_group("cell_rise").get_array("values")
    assert delays[0][0] == pytest.approx((50e-12 + 0.2 * kit.slews[0] + 5e3 * kit.loads[0]) * 1e9, rel=1e-4)
    powers = {text_of(group["related_pg_pin"]): group for group in pin_group(up, "Y").get_groups("internal_power")}
    assert powers["VDD"].get_group("rise_power").get_array("values")[0][0] == pytest.approx(0.0075)
    assert powers["VDDH"].get_group("rise_power").get_array("values")[0][0] == pytest.approx(0.0225)
    assert float(pin_group(up, "A")["capacitance"]) == pytest.approx(0.0021)
    assert float(up["area"]) == pytest.approx(liberty.area("LSUP_X1"))


@pytest.mark.parametrize("leakage", ({"!A": 5e-12, "A": 9e-12}, {"!A": 9e-12, "A": 5e-12}))
def test_cell_leakage_is_the_worse_state(leakage):
    corner, kit = CORNERS[0], sample_kit()
    text = liberty.text(corner, kit, [sample_result("LSUP_X1", corner, kit, leakage)], CORNERS, "test")
    assert float(cell_group(parse_liberty(text), "LSUP_X1")["cell_leakage_power"]) == 9


# !A has the greatest single share, A the greatest total
SPLIT_LEAKAGE = {"!A": {"VDD": 1e-12, "VDDH": 8e-12}, "A": {"VDD": 5e-12, "VDDH": 5e-12}}


@pytest.mark.parametrize("order", (1, -1))
def test_cell_leakage_is_the_worse_total(order):
    corner, kit = CORNERS[0], sample_kit()
    shares = dict(list(SPLIT_LEAKAGE.items())[::order])
    leakage = {when: sum(split.values()) for when, split in shares.items()}
    result = sample_result("LSUP_X1", corner, kit, leakage, leakage_shares=shares)
    cell = cell_group(parse_liberty(liberty.text(corner, kit, [result], CORNERS, "test")), "LSUP_X1")
    assert float(cell["cell_leakage_power"]) == 10
    written = {(text_of(group["when"]), text_of(group["related_pg_pin"])): float(group["value"])
               for group in cell.get_groups("leakage_power")}
    assert written == {(when, supply): watts * 1e12 for when, split in SPLIT_LEAKAGE.items() for supply, watts in split.items()}


def test_first_line_names_the_command():
    assert library_text().splitlines()[0] == "/* made by: python -m estuary characterise (test) */"


def test_borrowed_library_is_named():
    corner = next(corner for corner in CORNERS if corner.process == "sf")
    text = library_text(corner, sample_kit(borrowed=True))
    assert "The kit has no sf library" in text.splitlines()[1]


def test_missing_leakage_state():
    corner, kit = CORNERS[0], sample_kit()
    result = sample_result("ISO_AND_X1", corner, kit)
    del result.leakage["A&ISO"]
    with pytest.raises(CharacteriseError, match="do not cover its inputs"):
        liberty.text(corner, kit, [result], CORNERS, "test")


def test_missing_arc():
    corner, kit = CORNERS[0], sample_kit()
    result = sample_result("ISO_AND_X1", corner, kit)
    del result.tables["ISO-Y"]
    with pytest.raises(CharacteriseError, match="no tables for arc ISO-Y"):
        liberty.text(corner, kit, [result], CORNERS, "test")


def test_missing_capacitance():
    corner, kit = CORNERS[0], sample_kit()
    result = sample_result("LSUP_X1", corner, kit)
    del result.capacitance["A"]["fall"]
    with pytest.raises(CharacteriseError, match="no rise and fall capacitance of A"):
        liberty.text(corner, kit, [result], CORNERS, "test")


def test_cells_at_different_slews():
    corner, kit = CORNERS[0], sample_kit()
    results = [sample_result(cell, corner, kit) for cell in ("LSUP_X1", "LSDN_X1")]
    results[1].slews = results[1].slews[::-1]
    with pytest.raises(CharacteriseError, match="different input slews"):
        liberty.text(corner, kit, results, CORNERS, "test")


def test_each_cell_spans_its_own_loads():
    corner, kit = CORNERS[0], sample_kit()
    results = [sample_result("LSUP_X1", corner, kit), sample_result("LSDN_X1", corner, kit, greatest=0.042e-12)]
    library = parse_liberty(liberty.text(corner, kit, results, CORNERS, "test"))
    for cell, greatest in (("LSUP_X1", 0.2), ("LSDN_X1", 0.042)):
        output = pin_group(cell_group(library, cell), "Y")
        assert float(output["max_capacitance"]) == greatest
        tables = [table for timing in output.get_groups("timing") for table in timing.groups]
        tables += [table for power in output.get_groups("internal_power") for table in power.groups]
        assert len(tables) == 4 + 2 * len(characterise.supplies_of(cell))
        assert all(table.get_array("index_2")[0][-1] == greatest for table in tables)
    template = library.get_groups("lu_table_template")[0]
    assert template.get_array("index_2")[0][-1] == pytest.approx(0.3)


# Each supply's share

def power_groups(library, cell):
    """{(related_pin, related_pg_pin): internal_power group} of Y, refused where a pair repeats."""
    found = {}
    for group in pin_group(cell_group(library, cell), "Y").get_groups("internal_power"):
        key = (text_of(group["related_pin"]), text_of(group.get("related_pg_pin")))
        assert key not in found, f"{cell}: two internal_power groups for {key}"
        found[key] = group
    return found


def leakage_groups(library, cell):
    found = {}
    for group in cell_group(library, cell).get_groups("leakage_power"):
        key = (text_of(group.get("when")), text_of(group.get("related_pg_pin")))
        assert key not in found, f"{cell}: two leakage_power groups for {key}"
        found[key] = float(group["value"])
    return found


def test_one_power_group_per_arc_and_supply():
    library = parse_liberty(library_text())
    for cell in CELLS:
        supplies = characterise.supplies_of(cell)
        arcs = characterise.arcs_of(cell)
        groups = power_groups(library, cell)
        assert set(groups) == {(arc.pin, supply) for arc in arcs for supply in supplies}, cell
        for arc in arcs:
            for supply, part in parts(cell).items():
                group = groups[(arc.pin, supply)]
                assert text_of(group.get("when") or "") == arc.when
                for name, total in (("rise_power", 0.03), ("fall_power", 0.02)):
                    values = group.get_group(name).get_array("values")
                    assert values == pytest.approx(np.full(values.shape, part * total)), f"{cell} {arc.name} {supply} {name}"
        leakage = leakage_groups(library, cell)
        assert set(leakage) == {(characterise.condition(state), supply) for state in characterise.states(cell)
                                for supply in supplies}
    assert {supply for _, supply in power_groups(library, "ISO_AND_X1")} == {"VDD"}


def test_shares_add_up_to_the_totals():
    corner, kit = CORNERS[0], sample_kit()
    results = [sample_result(cell, corner, kit) for cell in CELLS]
    library = parse_liberty(liberty.text(corner, kit, results, CORNERS, "test"))
    energy_scale = kit.scale("capacitive_load") * kit.scale("voltage") ** 2
    for result in results:
        groups = power_groups(library, result.cell)
        for arc in characterise.arcs_of(result.cell):
            for name in characterise.POWER_TABLES:
                written = sum(groups[(arc.pin, supply)].get_group(name).get_array("values")
                              for supply in characterise.supplies_of(result.cell))
                total = np.array(result.tables[arc.name][name]) / energy_scale
                assert written == pytest.approx(total, rel=1e-4), f"{result.cell} {arc.name} {name}"


def broken_shares(result, case):
    """The result with one share changed as case says."""
    arc = next(iter(result.shares))
    if case == "missing_supply":
        del result.shares[arc]["VDDH"]
    elif case == "missing_table":
        del result.shares[arc]["VDD"]["fall_power"]
    elif case == "one_entry_off":
        result.shares[arc]["VDDH"]["rise_power"][2][3] *= 1 + 1e-6
    elif case == "garbled":
        result.shares[arc]["VDD"]["rise_power"][0][0] = "fast"
    elif case == "not_a_number":
        result.shares[arc]["VDD"]["rise_power"][0][0] = float("nan")
    elif case == "short_row":
        result.shares[arc]["VDD"]["rise_power"] = [row[:-1] for row in result.shares[arc]["VDD"]["rise_power"]]
    elif case == "leakage_missing_supply":
        del result.leakage_shares["A"]["VDD"]
    elif case == "leakage_off":
        result.leakage_shares["!A"]["VDDH"] *= 1 + 1e-6
    elif case == "leakage_missing_state":
        del result.leakage_shares["!A"]
    return result


BROKEN = {
    "missing_supply": "rise_power of A-Y: shares of VDD, the cell has VDD, VDDH",
    "missing_table": "fall_power of A-Y: shares of VDDH, the cell has VDD, VDDH",
    "one_entry_off": "rise_power of A-Y: the shares of VDD, VDDH do not add up to the total",
    "garbled": "rise_power of A-Y: a share or the total is not a number",
    "not_a_number": "rise_power of A-Y: a share or the total is not a finite number",
    "short_row": "rise_power of A-Y: a share or the total is not a number or a table of them",
    "leakage_missing_supply": "leakage when A: shares of VDDH, the cell has VDD, VDDH",
    "leakage_off": "leakage when !A: the shares of VDD, VDDH do not add up to the total",
    "leakage_missing_state": "leakage when !A: shares of no supply",
}


@pytest.mark.parametrize("case", sorted(BROKEN))
def test_shares_that_do_not_fit_fail(case):
    corner, kit = CORNERS[0], sample_kit()
    result = broken_shares(sample_result("LSUP_X1", corner, kit), case)
    with pytest.raises(CharacteriseError, match=re.escape(f"LSUP_X1 at {corner.name}: {BROKEN[case]}")):
        liberty.text(corner, kit, [result], CORNERS, "test")


def test_shares_just_within_the_sum():
    corner, kit = CORNERS[0], sample_kit()
    result = sample_result("LSUP_X1", corner, kit)
    result.shares["A-Y"]["VDDH"]["rise_power"][2][3] *= 1 + 1e-10
    liberty.text(corner, kit, [result], CORNERS, "test")


def test_max_transition_of_the_kit():
    library = parse_liberty(library_text())
    assert float(library["default_max_transition"]) == 2.5074
    for cell in CELLS:
        pins = cell_group(library, cell).get_groups("pin")
        assert [float(pin["max_transition"]) for pin in pins if text_of(pin["direction"]) == "input"] == \
            [2.5074] * len(characterise.inputs_of(cell))
        assert pin_group(cell_group(library, cell), "Y").get("max_transition") is None


def test_what_sets_max_capacitance_is_written():
    text = library_text()
    assert text.count("/* max_capacitance: rise_transition of A-Y is 2.5 at slow_1p08V_3p00V_125C, "
                      "max_transition 2.5074 */") == len(CELLS)


def test_missing_max_capacitance():
    corner, kit = CORNERS[0], sample_kit()
    result = sample_result("LSUP_X1", corner, kit)
    result.limit = {}
    with pytest.raises(CharacteriseError, match="no max_capacitance was found"):
        liberty.text(corner, kit, [result], CORNERS, "test")


@pytest.mark.parametrize("text, words", (
    (None, "LEF is missing"),
    ("MACRO OTHER\n  SIZE 1 BY 2 ;\nEND OTHER\n", "has no MACRO LSUP_X1"),
    ("MACRO LSUP_X1\n  CLASS CORE ;\nEND LSUP_X1\n", "has no readable SIZE"),
    ("MACRO LSUP_X1\n  SIZE wide BY 7.56 ;\nEND LSUP_X1\n", "has no readable SIZE"),
))
def test_bad_lef(tmp_path, text, words):
    if text is not None:
        (tmp_path / "LSUP_X1.lef").write_text(text, encoding="utf-8")
    with pytest.raises(CharacteriseError, match=words):
        liberty.area("LSUP_X1", tmp_path)


# The committed libraries against the kit

@pytest.fixture(scope="module")
def kits():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the kit's libraries are needed (PDK_ROOT=/opt/pdk)", pytrace=False)
    found = {}
    for name in sorted(set(KIT_LIBRARIES.values())):
        path = Path(root) / KIT_DIR / f"{name}.lib"
        print(f"reading the header of {path.name}")
        found[name] = characterise.kit_header(path)
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_committed_thresholds_and_ranges_equal_the_kit(kits, corner):
    kit = kits[KIT_LIBRARIES[corner.name]]
    paths = committed_libs()[corner.name]
    assert len(paths) == 1 and paths[0].is_file(), f"{paths} is missing; make lib writes it"
    library = parse_liberty(paths[0].read_text(encoding="utf-8"))
    for name in THRESHOLDS + ["slew_derate_from_library", "default_max_transition"]:
        assert float(library[name]) == float(kit[name]), name
    for name in ("time_unit", "voltage_unit", "leakage_power_unit"):
        assert text_of(library[name]) == text_of(kit[name]), name
    assert float(library["nom_voltage"]) == corner.vdd and float(library["nom_temperature"]) == corner.temp
    assert [float(pair[1]) for pair in library.get_attributes("voltage_map")] == [corner.vdd, corner.vddh, 0.0]

    # Every template spans the kit's delay index
    ranges = [(template.get_array("index_1"), template.get_array("index_2")) for template in kit.get_groups("lu_table_template")
              if text_of(template["variable_1"]) == "input_net_transition"]
    least_slew, greatest_slew = min(index[0].min() for index in ranges), max(index[0].max() for index in ranges)
    least_load, greatest_load = min(index[1].min() for index in ranges), max(index[1].max() for index in ranges)
    templates = library.get_groups("lu_table_template") + library.get_groups("power_lut_template")
    assert len(templates) == 2
    for template in templates:
        slews, loads = template.get_array("index_1")[0], template.get_array("index_2")[0]
        assert len(slews) == len(loads) == 5
        assert (slews[0], slews[-1]) == (least_slew, greatest_slew)
        assert (loads[0], loads[-1]) == (least_load, greatest_load)
    if corner.process == "sf":
        assert "The kit has no sf library" in paths[0].read_text(encoding="utf-8").splitlines()[1]


# max_capacitance of the committed libraries

NETLIST_DIR = ROOT / "build" / "extracted"


@pytest.fixture(scope="module")
def committed():
    found = {}
    for corner in CORNERS:
        paths = committed_libs()[corner.name]
        assert len(paths) == 1 and paths[0].is_file(), f"{paths} is missing; make lib writes it"
        found[corner.name] = parse_liberty(paths[0].read_text(encoding="utf-8"))
    return found


@pytest.mark.parametrize("corner", CORNERS, ids=[corner.name for corner in CORNERS])
def test_committed_power_per_supply(committed, corner):
    library = committed[corner.name]
    for cell in CELLS:
        supplies = characterise.supplies_of(cell)
        pg_pins = [group.args[0] for group in cell_group(library, cell).get_groups("pg_pin")
                   if text_of(group["pg_type"]) == "primary_power"]
        assert pg_pins == list(supplies), f"{cell} at {corner.name}: power pins {pg_pins}"
        groups = power_groups(library, cell)
        assert set(groups) == {(arc.pin, supply) for arc in characterise.arcs_of(cell) for supply in supplies}, \
            f"{cell} at {corner.name}: internal_power groups {sorted(groups)}"
        for arc in characterise.arcs_of(cell):
            indexes = {supply: [list(groups[(arc.pin, supply)].get_group(name).get_array(index)[0])
                                for name in characterise.POWER_TABLES for index in ("index_1", "index_2")]
                       for supply in supplies}
            assert all(found == indexes[supplies[0]] for found in indexes.values()), f"{cell} {arc.name} at {corner.name}"

        # The worst state's total is cell_leakage_power
        leakage = leakage_groups(library, cell)
        conditions = [characterise.condition(state) for state in characterise.states(cell)]
        assert set(leakage) == {(when, supply) for when in conditions for supply in supplies}, \
            f"{cell} at {corner.name}: leakage_power groups {sorted(leakage)}"
        totals = {when: sum(leakage[(when, supply)] for supply in supplies) for when in conditions}
        print(f"{cell} at {corner.name}: leakage {totals}, cell_leakage_power {cell_group(library, cell)['cell_leakage_power']}")
        assert max(totals.values()) == pytest.approx(float(cell_group(library, cell)["cell_leakage_power"]), rel=2e-4)


def at_limit(library, cell):
    """max_capacitance of Y, the index_2 of each of its tables, and the greatest transition at its last
    load with that entry's input slew."""
    output = pin_group(cell_group(library, cell), "Y")
    tables = [table for timing in output.get_groups("timing") for table in timing.groups]
    tables += [table for power in output.get_groups("internal_power") for table in power.groups]
    last = [(float(table.get_array("values")[row, -1]), float(table.get_array("index_1")[0][row]))
            for table in tables if table.group_name in characterise.TRANSITIONS
            for row in range(len(table.get_array("index_1")[0]))]
    return float(output["max_capacitance"]), [list(table.get_array("index_2")[0]) for table in tables], max(last)


@pytest.mark.parametrize("cell", CELLS)
def test_committed_max_capacitance(committed, cell):
    found = {name: at_limit(library, cell) for name, library in committed.items()}
    limits = {name: float(library["default_max_transition"]) for name, library in committed.items()}
    loads = {capacitance for capacitance, _, _ in found.values()}
    assert len(loads) == 1, f"{cell}: max_capacitance differs between corners: {found}"
    load = loads.pop()
    for name, (_, indexes, (transition, _)) in found.items():
        assert all(index[0] == 0.001 and index[-1] == load for index in indexes), f"{cell} at {name}: {indexes}"
        print(f"{cell} at {name}: greatest transition {transition} ns at max_capacitance {load} pF")
        assert transition <= limits[name], f"{cell} at {name}: {transition} ns at {load} pF"

    # The slowest corner reaches max_transition there
    slowest = max(found, key=lambda name: found[name][2][0])
    assert found[slowest][2][0] >= limits[slowest] * (1 - characterise.LIMIT_TOLERANCE)


@pytest.mark.parametrize("cell", CELLS)
def test_one_table_step_past_max_capacitance(committed, cell, tmp_path):
    found = {name: at_limit(library, cell) for name, library in committed.items()}
    name = max(found, key=lambda name: found[name][2][0])
    load, indexes, (_, slew) = found[name]
    library = committed[name]
    step = indexes[0][-1] / indexes[0][-2]
    corner = next(corner for corner in CORNERS if corner.name == name)
    kit = characterise.read_kit(characterise.kit_path(corner), corner)
    loads = (load * kit.scale("capacitive_load"), load * step * kit.scale("capacitive_load"))
    print(f"simulating {cell} at {name}, slew {slew} ns, at {load} pF and one step past it, {load * step:.4g} pF")
    result = characterise.characterise(cell, corner, kit, NETLIST_DIR / f"{cell}.spice", tmp_path,
                                       slews=(slew * kit.scale("time"),), loads=loads, leakage=False)
    limit = float(library["default_max_transition"]) * kit.scale("time")
    within, past = (characterise.slowest(result, column)[0] for column in (0, 1))
    print(f"{cell}: {within * 1e9:.4g} ns at max_capacitance, {past * 1e9:.4g} ns one step past it")
    assert within <= limit < past

