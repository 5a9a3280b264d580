"""Characteriser tests"""

import os
import shutil

import numpy as np
import pytest

from conftest import CASES, ROOT
from estuary import characterise
from estuary.characterise import CharacteriseError, Kit, output_edge, worst
from estuary.errors import EstuaryError

STUCK = CASES / "characterise" / "LSUP_X1_stuck.spice"
KIT = CASES / "characterise" / "kit.lib"
SCHEMATIC = ROOT / "cells" / "ISO_AND_X1.spice"

TYPICAL = characterise.Corner("typ_1p20V_3p30V_25C", "tt", 1.2, 3.3, 25.0)


def sample_kit():
    return Kit(
        name="sample",
        borrowed=False,
        thresholds={f"{name}_{edge}": value for name, value in zip(characterise.THRESHOLDS, (50, 50, 20, 80))
                    for edge in characterise.EDGES},
        derate=1.0,
        units={"time": "1ns", "voltage": "1V", "current": "1uA", "pulling_resistance": "1kohm",
               "leakage_power": "1pW", "capacitive_load": "1pf"},
        slews=(20e-12, 100e-12),
        loads=(1e-15, 10e-15),
    )


@pytest.fixture(scope="module", autouse=True)
def tools():
    """Fail, never skip, without the kit or ngspice."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set; the characteriser needs the IHP SG13G2 kit (PDK_ROOT=/opt/pdk)", pytrace=False)
    if not shutil.which("ngspice"):
        pytest.fail("ngspice is not on PATH", pytrace=False)


# The netlist

def test_missing_netlist(tmp_path):
    with pytest.raises(CharacteriseError, match="netlist is missing"):
        characterise.subcircuit_ports(tmp_path / "LSUP_X1.spice", "LSUP_X1")


def test_run_refuses_missing_netlist_before_simulating(tmp_path):
    print("characterising LSUP_X1 from an empty folder")
    with pytest.raises(CharacteriseError, match="netlist is missing"):
        characterise.run(["LSUP_X1"], corners=[TYPICAL], netlist_dir=tmp_path, run_dir=tmp_path / "runs", say=print)
    assert not (tmp_path / "runs").exists()


GARBLED = {
    "no_subckt": ("* nothing here\nR1 a b 1k\n", "has 0 .subckt LSUP_X1 lines"),
    "two_subckts": (".subckt LSUP_X1 A Y VDD VDDH VSS\nX0 Y A VSS VSS sg13_lv_nmos\n.ends\n" * 2, "has 2 .subckt"),
    "no_ends": (".subckt LSUP_X1 A Y VDD VDDH VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n", "has no .ends"),
    "no_device": (".subckt LSUP_X1 A Y VDD VDDH VSS\nR0 Y VSS 1k\n.ends\n", "holds no device"),
    "missing_port": (".subckt LSUP_X1 A Y VDD VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", "has ports A Y VDD VSS"),
    "other_cell": (".subckt LSDN_X1 A Y VDD VDDH VSS\nX0 Y A VSS VSS sg13_hv_nmos w=1u l=0.45u\n.ends\n", "has 0 .subckt"),
}


@pytest.mark.parametrize("case", sorted(GARBLED))
def test_garbled_netlist(tmp_path, case):
    text, words = GARBLED[case]
    path = tmp_path / "LSUP_X1.spice"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(CharacteriseError, match=words):
        characterise.subcircuit_ports(path, "LSUP_X1")


def test_binary_netlist(tmp_path):
    path = tmp_path / "LSUP_X1.spice"
    path.write_bytes(bytes(range(256)))
    with pytest.raises(CharacteriseError, match="netlist cannot be read"):
        characterise.subcircuit_ports(path, "LSUP_X1")


def test_continued_subckt_line(tmp_path):
    path = tmp_path / "LSUP_X1.spice"
    path.write_text(".subckt LSUP_X1 A Y\n+ VDD VDDH VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n", encoding="utf-8")
    assert characterise.subcircuit_ports(path, "LSUP_X1") == ("A", "Y", "VDD", "VDDH", "VSS")


# Runs

def test_output_that_never_moves_fails(tmp_path):
    print(f"characterising {STUCK.name} on one grid point")
    with pytest.raises(CharacteriseError) as failure:
        characterise.characterise("LSUP_X1", TYPICAL, sample_kit(), STUCK, tmp_path, slews=(20e-12,), loads=(1e-15,), settle=2e-9)
    message = str(failure.value)
    print(message)
    assert "A-Y rise at slew 0.02 ns, load 1 fF: the output did not switch" in message
    assert not (tmp_path / "result.json").exists()


def test_small_grid_on_the_schematic(tmp_path):
    print(f"characterising {SCHEMATIC.name} on a 2 by 2 grid")
    result = characterise.characterise("ISO_AND_X1", TYPICAL, sample_kit(), SCHEMATIC, tmp_path, settle=3e-9)
    assert result.copies == 2 * 4 + 4
    assert set(result.tables) == {"A-Y", "ISO-Y"}
    for arc, tables in result.tables.items():
        for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
            values = np.array(tables[name])
            assert values.shape == (2, 2)
            assert (values > 0).all() and (values < 1e-9).all(), f"{arc} {name}: {values}"
            assert (values[:, 1] > values[:, 0]).all(), f"{arc} {name} does not grow with the load"
        assert (np.array(tables["rise_power"]) + np.array(tables["fall_power"]) > 0).all()
    assert set(result.leakage) == {"!A&!ISO", "!A&ISO", "A&!ISO", "A&ISO"}
    assert all(0 < watts < 1e-6 for watts in result.leakage.values())
    for pin in ("A", "ISO"):
        assert 0.5e-15 < result.capacitance[pin]["rise"] < 10e-15
        assert result.capacitance[pin]["fall"] == pytest.approx(result.capacitance[pin]["rise"], rel=0.2)
    assert (tmp_path / "result.json").exists() and not (tmp_path / "tran.raw").exists()


def test_unknown_cell_before_any_file(tmp_path):
    with pytest.raises(EstuaryError, match="no topology for cell NOPE_X1"):
        characterise.run(["NOPE_X1"], corners=[TYPICAL], netlist_dir=tmp_path, run_dir=tmp_path / "runs", say=print)


def test_ngspice_error_fails_the_run(tmp_path):
    netlist = tmp_path / "LSUP_X1.spice"
    netlist.write_text(".subckt LSUP_X1 A Y VDD VDDH VSS\nX0 Y A VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n", encoding="utf-8")
    with pytest.raises(CharacteriseError, match="ngspice failed \\(Error: unknown subckt.*see .*run.log"):
        characterise.characterise("LSUP_X1", TYPICAL, sample_kit(), netlist, tmp_path / "run", slews=(20e-12,), loads=(1e-15,),
                                  settle=2e-9)


# Edges on drawn waveforms

def ramp(start, length, swing, rising, stop=10e-9):
    times = np.linspace(0, stop, 10001)
    share = np.clip((times - start) / length, 0, 1)
    return times, swing * (share if rising else 1 - share)


@pytest.mark.parametrize("rising", (True, False))
def test_edge_of_a_ramp(rising):
    times, volts = ramp(2e-9, 1e-9, 3.3, rising)
    found = output_edge(times, volts, 3.3, rising, 0, 10e-9, 1.5e-9, sample_kit())
    assert found.delay == pytest.approx(1e-9, abs=1e-13)
    assert found.slew == pytest.approx(0.6e-9, abs=1e-13)


@pytest.mark.parametrize("end, switched", ((0.89, False), (0.91, True)))
def test_edge_just_short_of_its_rail(end, switched):
    times, volts = ramp(2e-9, 1e-9, 3.3 * end, True)
    if switched:
        output_edge(times, volts, 3.3, True, 0, 10e-9, 1.5e-9, sample_kit())
    else:
        with pytest.raises(CharacteriseError, match="did not switch"):
            output_edge(times, volts, 3.3, True, 0, 10e-9, 1.5e-9, sample_kit())


@pytest.mark.parametrize("start, switched", ((0.11, False), (0.09, True)))
def test_edge_that_starts_off_its_rail(start, switched):
    times, volts = ramp(2e-9, 1e-9, 1.2, False)
    volts = volts * (1 - start)
    volts[times < 2e-9] = 1.2 * (1 - start)
    if switched:
        output_edge(times, volts, 1.2, False, 0, 10e-9, 1.5e-9, sample_kit())
    else:
        with pytest.raises(CharacteriseError, match="did not switch"):
            output_edge(times, volts, 1.2, False, 0, 10e-9, 1.5e-9, sample_kit())


def test_edge_with_a_glitch_takes_the_last_crossing():
    times, volts = ramp(2e-9, 1e-9, 1.2, True)
    glitch = (times > 0.5e-9) & (times < 0.7e-9)
    volts[glitch] = 1.0
    found = output_edge(times, volts, 1.2, True, 0, 10e-9, 1.5e-9, sample_kit())
    assert found.delay == pytest.approx(1e-9, abs=1e-13)


def test_window_without_points():
    times, volts = ramp(2e-9, 1e-9, 1.2, True, stop=1e-9)
    with pytest.raises(CharacteriseError, match="fewer than two time points"):
        output_edge(times, volts, 1.2, True, 5e-9, 6e-9, 5e-9, sample_kit())


def test_charge_less_standing_current():
    times = np.linspace(0, 10e-9, 1001)
    amperes = np.full_like(times, 2e-6)
    amperes[(times >= 2e-9) & (times < 3e-9)] += 1e-3
    assert characterise.settled_charge(times, amperes, 0, 10e-9) == pytest.approx(1e-12, rel=0.02)


# The worst state, in both orders

@pytest.mark.parametrize("values, wanted", (({"!A": 1e-12, "A": 3e-12}, ("A", 3e-12)),
                                            ({"A": 3e-12, "!A": 1e-12}, ("A", 3e-12)),
                                            ({"!A": 3e-12, "A": 1e-12}, ("!A", 3e-12)),
                                            ({"A": 1e-12, "!A": 3e-12}, ("!A", 3e-12))))
def test_worst_state(values, wanted):
    assert worst(values) == wanted


def test_worst_of_nothing():
    with pytest.raises(CharacteriseError, match="no value"):
        worst({})


# Corners and the kit

def test_corners_of_the_specification():
    corners = characterise.read_corners()
    assert [corner.process for corner in corners] == ["tt", "ss", "ff", "sf"]
    assert [(corner.vdd, corner.vddh, corner.temp) for corner in corners][0] == (1.2, 3.3, 25.0)


@pytest.mark.parametrize("text, words", (
    ("[[corner]\nname = 1", "is not valid TOML"),
    ("kind = 'cells'\n", "has no \\[\\[corner\\]\\]"),
    ("[[corner]]\nname = 'a'\nprocess = 'tt'\nvdd = 1.2\ntemp = 25\n", "needs name, process, vdd, temp and params.vddh"),
    ("[[corner]]\nname = 'a'\nprocess = 'nokit'\nvdd = 1.2\ntemp = 25\nparams = {vddh = 3.3}\n", "has process nokit"),
))
def test_bad_corners(tmp_path, text, words):
    path = tmp_path / "limits.toml"
    path.write_text(text, encoding="utf-8")
    with pytest.raises(CharacteriseError, match=words):
        characterise.read_corners(path)


def test_missing_corners(tmp_path):
    with pytest.raises(CharacteriseError, match="file is missing"):
        characterise.read_corners(tmp_path / "limits.toml")


def kit_text(templates):
    text = KIT.read_text(encoding="utf-8")
    return text.replace("  /* templates */\n", "".join(templates))


TEMPLATES = (
    '  lu_table_template (narrow) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n'
    '    index_1 ("0.05, 0.5");\n    index_2 ("0.002, 0.1");\n  }\n',
    '  lu_table_template (wide) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n'
    '    index_1 ("0.01, 0.2, 2");\n    index_2 ("0.004, 0.3");\n  }\n',
)


@pytest.mark.parametrize("order", (1, -1))
def test_kit_range_spans_every_template(tmp_path, order):
    path = tmp_path / "kit.lib"
    path.write_text(kit_text(TEMPLATES[::order]), encoding="utf-8")
    kit = characterise.read_kit(path, TYPICAL)
    assert kit.slews[0] == pytest.approx(0.01e-9) and kit.slews[-1] == pytest.approx(2e-9)
    assert kit.loads[0] == pytest.approx(0.002e-12) and kit.loads[-1] == pytest.approx(0.3e-12)
    assert len(kit.slews) == len(kit.loads) == 5
    assert kit.thresholds["slew_upper_threshold_pct_fall"] == 70
    assert kit.derate == 0.5
    assert kit.ramp(1e-9, "rise") == pytest.approx(1e-9 * 0.5 / 0.4)


def test_kit_without_delay_template(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_text(()), encoding="utf-8")
    with pytest.raises(CharacteriseError, match="has no lu_table_template"):
        characterise.read_kit(path, TYPICAL)


def test_kit_at_another_voltage(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_text(TEMPLATES), encoding="utf-8")
    slow = characterise.Corner("slow", "ss", 1.08, 3.0, 125.0)
    with pytest.raises(CharacteriseError, match="nom_voltage is 1.2 V, corner slow has 1.08 V"):
        characterise.read_kit(path, slow)


def test_kit_without_a_threshold(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_text(TEMPLATES).replace("  output_threshold_pct_fall : 50;\n", ""), encoding="utf-8")
    with pytest.raises(CharacteriseError, match="has no output_threshold_pct_fall"):
        characterise.read_kit(path, TYPICAL)


def test_garbled_kit(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_text(TEMPLATES)[:400], encoding="utf-8")
    with pytest.raises(CharacteriseError, match="cannot be read as Liberty"):
        characterise.read_kit(path, TYPICAL)


def test_missing_kit(tmp_path):
    with pytest.raises(CharacteriseError, match="kit library is missing"):
        characterise.read_kit(tmp_path / "kit.lib", TYPICAL)


def test_kit_path_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(CharacteriseError, match="PDK_ROOT is not set"):
        characterise.kit_path(TYPICAL)


def test_sf_borrows_the_slow_library():
    sf = characterise.Corner("sf_1p08V_3p60V_m40C", "sf", 1.08, 3.6, -40.0)
    assert characterise.kit_path(sf).name == "sg13g2_stdcell_slow_1p08V_125C.lib"


def test_spread_keeps_the_ends():
    points = characterise.spread(0.0186, 2.5074)
    assert points[0] == 0.0186 and points[-1] == 2.5074 and len(points) == 5
    ratios = np.diff(np.log(points))
    assert ratios == pytest.approx(np.full(4, ratios.mean()), rel=1e-3)


# Raw files

def test_raw_file_cut_short(tmp_path):
    path = tmp_path / "tran.raw"
    header = "Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\nNo. Points: 3\nVariables:\n" \
             "\t0\ttime\ttime\n\t1\tv(y_0)\tvoltage\nBinary:\n"
    path.write_bytes(header.encode() + np.arange(5, dtype="<f8").tobytes())
    with pytest.raises(CharacteriseError, match="cut short"):
        characterise.read_raw(path)
    path.write_bytes(header.encode() + np.arange(6, dtype="<f8").tobytes())
    found = characterise.read_raw(path)
    assert list(found["v(y_0)"]) == [1.0, 3.0, 5.0]


def test_raw_file_in_text(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text("Title: t\nValues:\n0 0\n", encoding="utf-8")
    with pytest.raises(CharacteriseError, match="not a binary raw file"):
        characterise.read_raw(path)
