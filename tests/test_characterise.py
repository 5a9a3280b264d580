"""Characteriser tests"""

import dataclasses
import importlib.util
import os
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from conftest import CASES, ROOT
from estuary import characterise, liberty
from estuary.characterise import CharacteriseError, Kit, Limit, Result, least, output_edge, worst
from estuary.errors import EstuaryError

STUCK = CASES / "characterise" / "LSUP_X1_stuck.spice"
KIT = CASES / "characterise" / "kit.lib"
SCHEMATIC = ROOT / "cells" / "ISO_AND_X1.spice"
SHIFTER = ROOT / "cells" / "LSUP_X1.spice"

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
        max_transition=2.5e-9,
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
    assert result.points == 2 * 4 + 4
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

    # One supply, whose shares are the totals
    assert {arc: set(shares) for arc, shares in result.shares.items()} == {"A-Y": {"VDD"}, "ISO-Y": {"VDD"}}
    for arc, shares in result.shares.items():
        for name in characterise.POWER_TABLES:
            assert shares["VDD"][name] == result.tables[arc][name], f"{arc} {name}"
    assert result.leakage_shares == {when: {"VDD": watts} for when, watts in result.leakage.items()}
    for pin in ("A", "ISO"):
        assert 0.5e-15 < result.capacitance[pin]["rise"] < 10e-15
        assert result.capacitance[pin]["fall"] == pytest.approx(result.capacitance[pin]["rise"], rel=0.2, abs=0)
    assert (tmp_path / "result.json").exists() and not list(tmp_path.glob("*.raw"))


def test_unknown_cell_before_any_file(tmp_path):
    with pytest.raises(EstuaryError, match="no topology for cell NOPE_X1"):
        characterise.run(["NOPE_X1"], corners=[TYPICAL], netlist_dir=tmp_path, run_dir=tmp_path / "runs", say=print)


def test_ngspice_error_fails_the_run(tmp_path):
    netlist = tmp_path / "LSUP_X1.spice"
    netlist.write_text(".subckt LSUP_X1 A Y VDD VDDH VSS\nX0 Y A VSS VSS nokit_nmos w=1u l=0.13u\n.ends\n", encoding="utf-8")
    with pytest.raises(CharacteriseError, match="ngspice failed \\(Error: unknown subckt.*see .*run.log"):
        characterise.characterise("LSUP_X1", TYPICAL, sample_kit(), netlist, tmp_path / "run", slews=(20e-12,), loads=(1e-15,),
                                  settle=2e-9)


def test_points_of_a_session_are_independent(tmp_path):
    print(f"characterising {SCHEMATIC.name} at one point alone and as the last of a session")
    grid = {"slews": (20e-12, 100e-12), "loads": (1e-15, 10e-15), "settle": 3e-9, "leakage": False}
    together = characterise.characterise("ISO_AND_X1", TYPICAL, sample_kit(), SCHEMATIC, tmp_path / "session", **grid)
    alone = characterise.characterise("ISO_AND_X1", TYPICAL, sample_kit(), SCHEMATIC, tmp_path / "alone",
                                      slews=(100e-12,), loads=(10e-15,), settle=3e-9, leakage=False)
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert together.tables["ISO-Y"][name][1][1] == pytest.approx(alone.tables["ISO-Y"][name][0][0], rel=1e-4, abs=0), name


def test_session_deck_alters_only_what_changes():
    plan = characterise.plan("LSUP_X1", TYPICAL, sample_kit(), SHIFTER, ("A", "Y", "VDD", "VDDH", "VSS"))
    deck = characterise.deck(plan)
    assert deck.count("\ntran ") == 4 and deck.count("\nop\n") == 2
    assert deck.count("alter c_y = ") == 4
    assert deck.count("alter @v_a[pwl]") == 3
    assert "reset" not in deck


# A stop time that %.9g rounds down once failed the run as "stopped short of 241.3 ns".
SHORT_STOP_SLEW = 6.338e-11


def test_written_stop_is_the_one_compared():
    kit = characterise.read_kit(characterise.kit_path(TYPICAL), TYPICAL)
    plan = characterise.plan("LSUP_X1", TYPICAL, kit, SHIFTER, ("A", "Y", "VDD", "VDDH", "VSS"),
                             slews=(SHORT_STOP_SLEW,), loads=(1e-15,), leakage=False)
    point = plan.points[0]
    unrounded = characterise.LEAD + 2.5 * kit.ramp(SHORT_STOP_SLEW, "rise") + 2 * characterise.SETTLE
    assert abs(unrounded - point.stop) > 1e-9 * point.stop
    tran = next(line for line in characterise.deck(plan).splitlines() if line.startswith("tran "))
    assert float(tran.split()[2]) == point.stop


def test_slew_whose_stop_rounds_down(tmp_path):
    print(f"characterising {SHIFTER.name} at slew {SHORT_STOP_SLEW * 1e9:.5g} ns")
    kit = characterise.read_kit(characterise.kit_path(TYPICAL), TYPICAL)
    result = characterise.characterise("LSUP_X1", TYPICAL, kit, SHIFTER, tmp_path, slews=(SHORT_STOP_SLEW,),
                                       loads=(1e-15,), leakage=False)
    assert 0 < result.tables["A-Y"]["cell_rise"][0][0] < 2e-9


def test_point_that_writes_no_vectors(tmp_path):
    plan = characterise.plan("ISO_AND_X1", TYPICAL, sample_kit(), SCHEMATIC, ("A", "ISO", "Y", "VDD", "VSS"),
                             slews=(20e-12,), loads=(1e-15,), leakage=False)
    with pytest.raises(CharacteriseError, match="point 0: A-Y, slew 0.02 ns, load 1 fF wrote no vectors"):
        characterise.read_points(plan, tmp_path)


# Each supply's share against a deck of its own

SUPPLY_DECK = CASES / "characterise" / "lsup_x1_supplies.sp"
EXTRACTED = ROOT / "build" / "extracted" / "LSUP_X1.spice"

# The deck's input transition and load, its measures by supply and edge or input level, and the
# agreement wanted. Leakage is looser because the characteriser's operating point runs at abstol 1e-13,
# which leaves LSUP_X1's 0.4 pA from VDDH with A high about 1% off.
DECK_SLEW, DECK_LOAD = 0.216e-9, 20e-15
DECK_ENERGY = {(supply, edge): f"energy_{supply.lower()}_{edge}" for supply in ("VDD", "VDDH") for edge in ("rise", "fall")}
DECK_LEAKAGE = {(supply, when): f"leakage_{supply.lower()}_{level}" for supply in ("VDD", "VDDH")
                for when, level in (("A", "high"), ("!A", "low"))}
ENERGY_TOLERANCE = 0.01
LEAKAGE_TOLERANCE = 0.05


def deck_figures(text, names):
    """The named "name = value" figures of an ngspice log, every one of them a number."""
    found = {}
    for line in text.splitlines():
        parts = line.split()
        if len(parts) >= 3 and parts[1] == "=" and parts[0] in names:
            try:
                found[parts[0]] = float(parts[2])
            except ValueError:
                raise CharacteriseError(f"the deck's {parts[0]} is {parts[2]!r}, not a number") from None
    missing = sorted(set(names) - set(found))
    if missing:
        raise CharacteriseError(f"the deck gave no {', '.join(missing)}")
    return found


def test_deck_figures_of_a_log():
    text = "energy_vdd_rise     =  -1.69719e-15\nleakage_vdd_high    =  4.13248e-11\nnoise = 3\n"
    assert deck_figures(text, ("energy_vdd_rise", "leakage_vdd_high")) == {"energy_vdd_rise": -1.69719e-15,
                                                                           "leakage_vdd_high": 4.13248e-11}


@pytest.mark.parametrize("text, words", (
    ("energy_vdd_rise = -1.7e-15\n", "gave no energy_vddh_rise"),
    ("", "gave no energy_vdd_rise, energy_vddh_rise"),
    ("energy_vdd_rise = failed\nenergy_vddh_rise = 1e-13\n", "energy_vdd_rise is 'failed', not a number"),
))
def test_deck_figures_missing_or_garbled(text, words):
    with pytest.raises(CharacteriseError, match=words):
        deck_figures(text, ("energy_vdd_rise", "energy_vddh_rise"))


def run_supply_deck(folder):
    """The figures of the supply deck, run in folder with the kit's .spiceinit."""
    assert EXTRACTED.is_file(), f"{EXTRACTED.relative_to(ROOT)} is missing; make extract writes it"
    folder.mkdir(parents=True)
    characterise.spiceinit(folder)
    print(f"ngspice -b {SUPPLY_DECK.relative_to(ROOT)}")
    done = subprocess.run(["ngspice", "-b", str(SUPPLY_DECK)], cwd=folder, env={**os.environ, "PDK": "ihp-sg13g2"},
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log, encoding="utf-8")
    assert done.returncode == 0, f"ngspice exit {done.returncode}, see {folder / 'run.log'}"
    return deck_figures(log, (*DECK_ENERGY.values(), *DECK_LEAKAGE.values()))


def test_supply_shares_against_their_own_deck(tmp_path):
    corner = characterise.read_corners()[0]
    assert corner.process == "tt"
    kit = characterise.read_kit(characterise.kit_path(corner), corner)
    assert DECK_SLEW in kit.slews
    for edge in ("rise", "fall"):
        assert kit.ramp(DECK_SLEW, edge) == pytest.approx(0.36e-9, rel=1e-9, abs=0), f"the deck's {edge} ramp"
    deck = run_supply_deck(tmp_path / "deck")

    # Run the characteriser at the deck's point and write its Liberty
    print(f"characterising LSUP_X1 at {corner.name}, slew {DECK_SLEW * 1e9:g} ns, load {DECK_LOAD * 1e15:g} fF")
    result = characterise.characterise("LSUP_X1", corner, kit, EXTRACTED, tmp_path / "run", slews=(DECK_SLEW,),
                                       loads=(DECK_LOAD,))
    for name in characterise.POWER_TABLES:
        total = sum(result.shares["A-Y"][supply][name][0][0] for supply in ("VDD", "VDDH"))
        assert total == pytest.approx(result.tables["A-Y"][name][0][0], rel=1e-12, abs=0), name
    for when, split in result.leakage_shares.items():
        assert sum(split.values()) == pytest.approx(result.leakage[when], rel=1e-12, abs=0), when
    result.limit = dataclasses.asdict(Limit(DECK_LOAD))
    library = parse_liberty(liberty.text(corner, kit, [result], characterise.read_corners(), "test"))
    cell = next(group for group in library.get_groups("cell") if group.args[0] == "LSUP_X1")
    output = next(group for group in cell.get_groups("pin") if group.args[0] == "Y")

    # Compare each supply's energy and leakage with the deck's
    energy_scale = kit.scale("capacitive_load") * kit.scale("voltage") ** 2
    written = {}
    for group in output.get_groups("internal_power"):
        for edge in ("rise", "fall"):
            entry = group.get_group(f"{edge}_power").get_array("values")[0][0]
            written[(str(group["related_pg_pin"]), edge)] = float(entry) * energy_scale
    for group in cell.get_groups("leakage_power"):
        when = str(group["when"]).strip('"')
        written[(str(group["related_pg_pin"]), when)] = float(group["value"]) * kit.scale("leakage_power")
    wanted = {key: deck[name] for key, name in {**DECK_ENERGY, **DECK_LEAKAGE}.items()}
    assert set(written) == set(wanted)
    for (supply, what), value in sorted(wanted.items()):
        tolerance = LEAKAGE_TOLERANCE if what in ("A", "!A") else ENERGY_TOLERANCE
        print(f"{supply} {what}: Liberty {written[(supply, what)]:.5g}, deck {value:.5g}")
        assert written[(supply, what)] == pytest.approx(value, rel=tolerance, abs=0), f"{supply} {what}"

        # The two supplies differ by more than the tolerance, so swapping them fails
        other = deck[{**DECK_ENERGY, **DECK_LEAKAGE}[("VDDH" if supply == "VDD" else "VDD", what)]]
        assert abs(other - value) > 2 * tolerance * abs(value), f"{supply} {what}: the supplies are too close to tell apart"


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
    assert characterise.settled_charge(times, amperes, 0, 10e-9) == pytest.approx(1e-12, rel=0.02, abs=0)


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


@pytest.mark.parametrize("values, wanted", (({"slow": 40e-15, "typ": 90e-15}, ("slow", 40e-15)),
                                            ({"typ": 90e-15, "slow": 40e-15}, ("slow", 40e-15))))
def test_least_corner(values, wanted):
    assert least(values) == wanted


def test_least_of_nothing():
    with pytest.raises(CharacteriseError, match="no value"):
        least({})


# max_capacitance

LIMIT = 2.5e-9
KIT_LOADS = characterise.spread(1e-15, 300e-15)


def transition_result(corner, loads, slope, arcs=("A-Y",), slews=(1e-9,)):
    """A result whose rise transition is 0.1 ns plus slope times the load, the later arcs and slews 1% slower."""
    tables = {}
    for order, arc in enumerate(arcs):
        rows = [[(0.1e-9 + slope * load) * (1 + 0.01 * (order + row)) for load in loads] for row in range(len(slews))]
        tables[arc] = {"rise_transition": rows, "fall_transition": [[0.5 * value for value in values] for values in rows]}
    return Result("LSDN_X1", corner, list(slews), list(loads), tables)


def test_slowest_transition_in_both_orders():
    result = transition_result("slow", (1e-15,), 1e4, arcs=("A-Y", "ISO-Y"), slews=(1e-9, 2e-9))
    assert characterise.slowest(result, 0)[1:] == ("ISO-Y", "rise_transition")
    result.tables = dict(reversed(result.tables.items()))
    assert characterise.slowest(result, 0)[1:] == ("ISO-Y", "rise_transition")
    result.tables["A-Y"]["fall_transition"] = [[9e-9], [1e-9]]
    assert characterise.slowest(result, 0) == (9e-9, "A-Y", "fall_transition")


@pytest.mark.parametrize("last, wanted", ((LIMIT, None), (LIMIT * (1 + 1e-9), 1)))
def test_bracket_just_past_the_limit(last, wanted):
    assert characterise.bracket((1e-15, 10e-15, 20e-15), (1e-9, 2e-9, last), LIMIT) == wanted


def test_over_the_limit_at_the_least_load():
    with pytest.raises(CharacteriseError, match="2.6 ns at the least load, 1 fF"):
        characterise.bracket((1e-15, 10e-15), (2.6e-9, 3e-9), LIMIT)


def kits(*names, max_transition=LIMIT):
    return {name: dataclasses.replace(sample_kit(), loads=KIT_LOADS, max_transition=max_transition) for name in names}


def corners(*names):
    return [dataclasses.replace(TYPICAL, name=name) for name in names]


def linear_probe(slope, calls):
    def probe(corner, load, step):
        calls.append((corner.name, load, step))
        return transition_result(corner.name, (load,), slope)
    return probe


@pytest.mark.parametrize("order", (1, -1))
def test_slowest_corner_sets_the_limit(order):
    names = ("typ", "slow")[::order]
    ranges = {"typ": transition_result("typ", KIT_LOADS, 1e4), "slow": transition_result("slow", KIT_LOADS, 4e4)}
    calls = []
    limit = characterise.load_limit("LSDN_X1", corners(*names), kits(*names), ranges, linear_probe(4e4, calls), say=print)
    assert limit.corner == "slow" and limit.arc == "A-Y" and limit.table == "rise_transition"
    assert LIMIT * (1 - characterise.LIMIT_TOLERANCE) <= limit.transition <= LIMIT * (1 - characterise.LIMIT_HEADROOM)
    assert limit.load == pytest.approx((LIMIT - 0.1e-9) / 4e4, rel=characterise.LIMIT_TOLERANCE, abs=0)
    assert [call[0] for call in calls] == ["slow"] * len(calls) and len(calls) <= 2


def test_limit_within_the_kit_range():
    names = ("typ", "slow")
    ranges = {name: transition_result(name, KIT_LOADS, 1e3) for name in names}
    limit = characterise.load_limit("LSDN_X1", corners(*names), kits(*names), ranges, linear_probe(1e3, []), say=print)
    assert limit == Limit(KIT_LOADS[-1])


def test_limit_search_that_never_settles():
    ranges = {"slow": transition_result("slow", KIT_LOADS, 4e4)}

    def jumping(corner, load, step):
        return transition_result("slow", (load,), 1e3 if step % 2 else 1e5)

    with pytest.raises(CharacteriseError, match=f"in {characterise.LIMIT_STEPS} simulations"):
        characterise.load_limit("LSDN_X1", corners("slow"), kits("slow"), ranges, jumping, say=print)


@pytest.mark.parametrize("share, passes", ((1 - 1e-9, True), (1 + 1e-9, False)))
def test_tables_at_max_capacitance(share, passes):
    names = ("typ", "slow")
    limit = Limit(60e-15, "slow", "A-Y", "rise_transition", LIMIT, LIMIT)
    loads = characterise.spread(1e-15, 60e-15)
    results = {name: transition_result(name, loads, (LIMIT * share - 0.1e-9) / 60e-15 / (1 if name == "slow" else 2))
               for name in names}
    if passes:
        characterise.check_limit("LSDN_X1", corners(*names), kits(*names), results, limit)
    else:
        with pytest.raises(CharacteriseError, match="rise_transition of A-Y is 2.5 ns at max_capacitance 60 fF"):
            characterise.check_limit("LSDN_X1", corners(*names), kits(*names), results, limit)


def test_tables_that_end_short_of_max_capacitance():
    results = {"slow": transition_result("slow", characterise.spread(1e-15, 50e-15), 1e4)}
    with pytest.raises(CharacteriseError, match="end at 50 fF, not at max_capacitance 60 fF"):
        characterise.check_limit("LSDN_X1", corners("slow"), kits("slow"), results, Limit(60e-15, "slow"))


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


def kit_text(templates, limits="  default_max_transition : 2.5;\n"):
    text = KIT.read_text(encoding="utf-8")
    return text.replace("  /* templates */\n", limits + "".join(templates))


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
    assert kit.slews[0] == pytest.approx(0.01e-9, rel=1e-6, abs=0) and kit.slews[-1] == pytest.approx(2e-9, rel=1e-6, abs=0)
    assert kit.loads[0] == pytest.approx(0.002e-12, rel=1e-6, abs=0) and kit.loads[-1] == pytest.approx(0.3e-12, rel=1e-6, abs=0)
    assert len(kit.slews) == len(kit.loads) == 5
    assert kit.thresholds["slew_upper_threshold_pct_fall"] == 70
    assert kit.derate == 0.5
    assert kit.ramp(1e-9, "rise") == pytest.approx(1e-9 * 0.5 / 0.4, rel=1e-6, abs=0)
    assert kit.max_transition == pytest.approx(2.5e-9, rel=1e-6, abs=0)


def test_kit_without_max_transition(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_text(TEMPLATES, limits=""), encoding="utf-8")
    with pytest.raises(CharacteriseError, match="has no default_max_transition"):
        characterise.read_kit(path, TYPICAL)


def test_kit_is_read_up_to_its_first_cell(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(kit_text(TEMPLATES).rstrip().removesuffix("}") + "  cell (a) {\n    garbled ( ;\n", encoding="utf-8")
    assert characterise.read_kit(path, TYPICAL).max_transition == pytest.approx(2.5e-9, rel=1e-6, abs=0)


def test_kit_header_is_parsed_once(tmp_path, monkeypatch):
    path = tmp_path / "kit.lib"
    path.write_text(kit_text(TEMPLATES), encoding="utf-8")
    import liberty.parser

    parsed = []
    original = liberty.parser.parse_liberty
    monkeypatch.setattr(liberty.parser, "parse_liberty", lambda text: parsed.append(text) or original(text))
    for _ in range(3):
        characterise.read_kit(path, TYPICAL)
    assert len(parsed) == 1

    # A changed file is read again
    path.write_text(kit_text(TEMPLATES, limits="  default_max_transition : 1.25;\n"), encoding="utf-8")
    assert characterise.read_kit(path, TYPICAL).max_transition == pytest.approx(1.25e-9, rel=1e-6, abs=0)
    assert len(parsed) == 2


def test_each_kit_library_is_read_once_up_to_its_cells(monkeypatch):
    import liberty.parser

    parsed = []
    original = liberty.parser.parse_liberty
    monkeypatch.setattr(liberty.parser, "parse_liberty", lambda text: parsed.append(text) or original(text))
    characterise.parsed_header.cache_clear()
    corners = characterise.read_corners()
    for corner in corners:
        characterise.read_kit(characterise.kit_path(corner), corner)
    print(f"{len(corners)} corners, {len(parsed)} kit headers parsed, {sum(map(len, parsed))} characters")
    assert len(parsed) == len({characterise.kit_path(corner) for corner in corners}) == 3
    assert not any(characterise.CELL_GROUP.search(text) for text in parsed)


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


# The timing probe of benches/probes

@pytest.fixture(scope="module")
def probe():
    spec = importlib.util.spec_from_file_location("session_floor", ROOT / "benches" / "probes" / "session_floor.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_probe_times_the_committed_grid(probe):
    slews, loads = probe.grid("LSDN_X1", probe.TYPICAL_LIB)
    assert len(slews) == len(loads) == 5
    assert slews[0] == pytest.approx(0.0186e-9, rel=1e-6, abs=0) and loads[0] == pytest.approx(1e-15, rel=1e-6, abs=0)


@pytest.mark.parametrize("text, cell, words", (
    (None, "LSDN_X1", "Liberty is missing"),
    ("library (x) {\n  cell (LSDN_X1) {\n", "LSDN_X1", "cannot be read as Liberty"),
    ('library (x) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n}\n', "LSDN_X1", "has 0 cells LSDN_X1"),
    ('library (x) {\n  time_unit : "1ns";\n  capacitive_load_unit (1,pf);\n  cell (LSDN_X1) {\n  }\n}\n', "LSDN_X1",
     "LSDN_X1 has no cell_rise table"),
))
def test_probe_refuses_a_bad_library(probe, tmp_path, text, cell, words):
    path = tmp_path / "case.lib"
    if text is not None:
        path.write_text(text, encoding="utf-8")
    with pytest.raises(EstuaryError, match=words):
        probe.grid(cell, path)


@pytest.mark.parametrize("order", (1, -1))
def test_probe_reports_the_largest_difference(probe, order):
    results = [Result("LSUP_X1", "typ", [], [], {"A-Y": {name: [[1.0, 2.0]] for name in characterise.TABLES}},
                      {"A": {"rise": 1.0, "fall": 1.0}}, {"A": 1.0}) for _ in range(2)]
    results[1].tables["A-Y"]["cell_fall"] = [[1.0, 2.1]]
    results[1].leakage["A"] = 1.01
    assert probe.largest_difference(*results[::order]) == pytest.approx(0.05, rel=0.1)


def test_probe_start_up_runs_no_analysis(probe):
    plan = characterise.plan("LSUP_X1", TYPICAL, sample_kit(), SHIFTER, ("A", "Y", "VDD", "VDDH", "VSS"))
    deck = probe.startup_deck(plan)
    assert ".include" in deck and "\n.control\nquit\n.endc\n.end\n" in deck
    assert not any(line.startswith(("tran", "op", "alter")) for line in deck.splitlines())

