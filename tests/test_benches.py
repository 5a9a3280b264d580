"""Bench deck tests"""

import math
import re
import shutil
import subprocess
from typing import NamedTuple

import pytest

from conftest import CASES, ROOT

STUBS = CASES / "benches"
FIGURES = ["cin_ff", "switched", "tpd_ns", "energy_fj", "leak_nw"]
ISO_FIGURES = FIGURES + ["clamp_pct", "iso_leak_nw"]
POWER_FIGURES = ["powerup_pct", "powerup_vddh_nw", "vdd_off_pct", "vdd_off_leak_nw"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Bench(NamedTuple):
    name: str
    cell: str
    ports: tuple
    supply_a: str
    supply_y: str
    figures: list
    inner: tuple = ()


# Bench, cell pins, the supplies of A and Y, and the figures in their printed order
BENCHES = [
    Bench("lsup_x1", "LSUP_X1", ("a", "y", "vdd", "vddh", "vss"), "vdd", "vddh", FIGURES),
    Bench("lsdn_x1", "LSDN_X1", ("a", "y", "vdd", "vddh", "vss"), "vddh", "vdd", FIGURES),
    Bench("lsup_iso0_x1", "LSUP_ISO0_X1", ("a", "iso", "y", "vdd", "vddh", "vss"), "vdd", "vddh", ISO_FIGURES),
    Bench("iso_and_x1", "ISO_AND_X1", ("a", "iso", "y", "vdd", "vss"), "vdd", "vdd", ISO_FIGURES),
    Bench("lsdn_cc_x1", "LSDN_CC_X1", ("a", "y", "vdd", "vddh", "vss"), "vddh", "vdd", FIGURES),
]
ISO_BENCHES = [bench for bench in BENCHES if "iso" in bench.ports]
VOLTS = {"vdd": 1.2, "vddh": 3.3}

# The power bench reads the latch nodes X and XB inside the cell, so its stubs bring them out as ports
POWER = Bench(
    "lsup_iso0_x1_power", "LSUP_ISO0_X1", ("a", "iso", "y", "vdd", "vddh", "vss"), "vdd", "vddh",
    POWER_FIGURES, ("x", "xb"),
)
POWERUP_ERROR = "error: the power-up run stopped early, or Y, X or XB moved by 1% of VDDH or more after tquiet"
VDD_OFF_ERROR = "error: the VDD-off run stopped early, or Y, X or XB moved by 1% of VDDH or more after tquiet"

# Line delays of the two copies of A in the delay stubs
EARLY_NS = 0.10
LATE_NS = 0.30
CIN_FF = 7.0


def stub_ports(stub):
    for line in (STUBS / f"{stub}.sp").read_text(encoding="utf-8").splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"]:
            ports = []
            for word in words[2:]:
                if word.startswith("params:"):
                    break
                ports.append(word)
            return ports
    pytest.fail(f"stub {stub} has no .subckt line")


def write_deck(folder, bench, stub, parameters=""):
    lines = (ROOT / "benches" / f"{bench.name}.sp").read_text(encoding="utf-8").splitlines(keepends=True)

    # connect the stub ports by name, its supplies to the domains of A and Y
    nets = {"a": "a", "iso": "iso", "y": "y", "vin": bench.supply_a, "vout": bench.supply_y, "vss": "vss"}
    nets.update({node: node for node in bench.inner})
    connected = []
    for port in stub_ports(stub):
        if nets.get(port) not in bench.ports + bench.inner:
            pytest.fail(f"stub {stub} port {port} has no pin on {bench.cell}")
        connected.append(nets[port])
    wrapper = (
        f".subckt {bench.cell} {' '.join(bench.ports)}\n"
        f"xstub {' '.join(connected)} {stub} {parameters}\n"
        f".ends {bench.cell}\n"
    )

    deck = folder / "deck.sp"
    deck.write_text(
        lines[0]
        + "".join(f".param {name}={volts}\n" for name, volts in VOLTS.items())
        + wrapper
        + (STUBS / f"{stub}.sp").read_text(encoding="utf-8")
        + "".join(lines[1:]),
        encoding="utf-8",
    )
    return deck


def simulate(folder, bench, stub, parameters="", may_exit=False):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = write_deck(folder, bench, stub, parameters)
    (folder / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")

    # run the deck
    print(f"$ ngspice -b {deck} ({bench.name} on stub {stub} {parameters})")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice on {bench.name} with stub {stub} ran past 120 s")
    log = result.stdout + result.stderr
    if result.returncode != 0 and not may_exit:
        pytest.fail(f"ngspice on {bench.name} with stub {stub} exited {result.returncode}\n{log[-4000:]}")

    # collect the printed figures in order
    figures = []
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures.append((match.group(1), float(match.group(2))))
            except ValueError:
                continue
    print("  " + ", ".join(f"{name} = {value:.6g}" for name, value in figures))
    return figures, log


def run_bench(folder, bench, stub, parameters=""):
    figures, log = simulate(folder, bench, stub, parameters)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if errors:
        pytest.fail(f"ngspice on {bench.name} with stub {stub} reported errors\n" + "\n".join(errors[:20]))
    return figures


def figure(figures, name):
    values = [value for key, value in figures if key == name]
    if len(values) != 1:
        pytest.fail(f"expected one {name} line, found {len(values)} in {figures}")
    assert math.isfinite(values[0]), f"{name} = {values[0]}"
    return values[0]


def names(figures):
    return [name for name, _ in figures]


# Slower edge

# The bench ramp (0.1n/0.6 = 167 ps) is shorter than the 200 ps between the copies, so on
# each edge Y follows exactly one copy and crosses half of its swing when that copy does.
# AND rises with the late copy (0.30 ns) and falls with the early one (0.10 ns). OR is the
# reverse. Both must print tpd_ns = 0.30, and the faster edge would print 0.10.
@pytest.mark.parametrize("stub, slower", [("delay_and", "rise"), ("delay_or", "fall")])
@pytest.mark.parametrize("bench", BENCHES, ids=[bench.name for bench in BENCHES])
def test_tpd_is_slower_edge(tmp_path, bench, stub, slower):
    parameters = f"early={EARLY_NS}n late={LATE_NS}n"
    figures = run_bench(tmp_path, bench, stub, parameters)
    assert names(figures) == bench.figures
    assert figure(figures, "switched") == 1
    assert figure(figures, "tpd_ns") == pytest.approx(LATE_NS, abs=0.01), f"the {slower} edge is the slower one"


# Stuck output

@pytest.mark.parametrize("bench", BENCHES, ids=[bench.name for bench in BENCHES])
def test_stuck_output_prints_no_delay(tmp_path, bench):
    figures = run_bench(tmp_path, bench, "stuck_high")
    assert figure(figures, "switched") == 0
    assert "tpd_ns" not in names(figures)
    assert names(figures) == [name for name in bench.figures if name != "tpd_ns"]


# Output swing

# switched needs Y below 10% and above 90% of its swing. A swing that stops 1% short of
# either level prints 0, and one that passes it by 1% prints 1.
@pytest.mark.parametrize(
    "low, high, switched",
    [(0.0, 0.89, 0), (0.0, 0.91, 1), (0.11, 1.0, 0), (0.09, 1.0, 1)],
    ids=["top_short", "top_past", "bottom_short", "bottom_past"],
)
@pytest.mark.parametrize("bench", BENCHES, ids=[bench.name for bench in BENCHES])
def test_switched_needs_both_levels(tmp_path, bench, low, high, switched):
    figures = run_bench(tmp_path, bench, "partial_swing", f"low={low} high={high}")
    assert figure(figures, "switched") == switched
    assert ("tpd_ns" in names(figures)) == bool(switched)


# Input capacitance

# A linear 7 fF capacitor takes C * swing on the rising edge of A and gives it back on the
# fall, so (q_fall - q_rise) / (2 * swing) is 7 fF at either input swing.
@pytest.mark.parametrize("bench", BENCHES, ids=[bench.name for bench in BENCHES])
def test_cin_matches_capacitor(tmp_path, bench):
    figures = run_bench(tmp_path, bench, "input_cap")
    assert figure(figures, "cin_ff") == pytest.approx(CIN_FF, rel=0.03)


# Clamp level

# clamp_and holds Y at exactly 0 V with ISO high. buffer passes A, so Y reaches its whole
# supply at A = VIN. divider pulls Y up through 19k against 1k to 0 V, which is 1/20 = 5.0%.
@pytest.mark.parametrize("stub, clamp_pct", [("clamp_and", 0.0), ("buffer", 100.0), ("divider", 5.0)])
@pytest.mark.parametrize("bench", ISO_BENCHES, ids=[bench.name for bench in ISO_BENCHES])
def test_clamp_pct(tmp_path, bench, stub, clamp_pct):
    figures = run_bench(tmp_path, bench, stub)
    assert names(figures) == bench.figures
    assert figure(figures, "clamp_pct") == pytest.approx(clamp_pct, abs=0.01)


# A cell that clamps correctly still switches with ISO low and prints its figures in order.
@pytest.mark.parametrize("bench", ISO_BENCHES, ids=[bench.name for bench in ISO_BENCHES])
def test_clamping_cell_switches(tmp_path, bench):
    figures = run_bench(tmp_path, bench, "clamp_and")
    assert names(figures) == bench.figures
    assert figure(figures, "switched") == 1
    assert figure(figures, "leak_nw") == pytest.approx(0, abs=1e-3)
    assert figure(figures, "iso_leak_nw") == pytest.approx(0, abs=1e-3)


# Static power with ISO high

# 100 Mohm across the supply of Y with ISO high draws V^2 / R: 3.3^2 / 1e8 = 108.9 nW on VDDH,
# 1.2^2 / 1e8 = 14.4 nW on VDD. With ISO low its far end sits at VOUT and draws nothing.
@pytest.mark.parametrize("bench", ISO_BENCHES, ids=[bench.name for bench in ISO_BENCHES])
def test_iso_leak_matches_resistor(tmp_path, bench):
    resistance = 100e6
    figures = run_bench(tmp_path, bench, "iso_resistor", f"r={resistance:g}")
    expected_nw = 1e9 * VOLTS[bench.supply_y] ** 2 / resistance
    assert figure(figures, "iso_leak_nw") == pytest.approx(expected_nw, rel=0.02)
    assert figure(figures, "leak_nw") == pytest.approx(0, abs=1e-3)
    assert figure(figures, "clamp_pct") == pytest.approx(0, abs=0.01)


# Worst clamp state

# bad_state lifts Y by 30% and draws V^2 / R at A = bad * VIN, 1/16 of that at half swing and
# nothing a full swing away. With the bad state first (A = 0) or last (A = VIN), both figures
# must come from it.
@pytest.mark.parametrize("bad", [0, 1], ids=["bad_at_a_low", "bad_at_a_high"])
@pytest.mark.parametrize("bench", ISO_BENCHES, ids=[bench.name for bench in ISO_BENCHES])
def test_worst_clamp_state(tmp_path, bench, bad):
    resistance = 100e6
    figures = run_bench(tmp_path, bench, "bad_state", f"bad={bad} r={resistance:g}")
    expected_nw = 1e9 * VOLTS[bench.supply_y] ** 2 / resistance
    assert figure(figures, "clamp_pct") == pytest.approx(30.0, abs=0.01)
    assert figure(figures, "iso_leak_nw") == pytest.approx(expected_nw, rel=0.02)


# Unsolved sweep points

# unsolvable has no operating point at A = VIN with ISO at the given level. ngspice then falls
# back on a transient operating point, which takes A at its time-zero value of 0 V and would
# pass as a quiet state. The figures of that sweep must be left out with a message.
@pytest.mark.parametrize(
    "at_iso, message, missing",
    [
        (1, "the clamp sweep did not settle A at 0 V, half and full swing with ISO high", ("clamp_pct", "iso_leak_nw")),
        (0, "the leakage sweep did not settle A at 0 V and at its full swing with ISO low", ("leak_nw",)),
    ],
    ids=["iso_high", "iso_low"],
)
@pytest.mark.parametrize("bench", ISO_BENCHES, ids=[bench.name for bench in ISO_BENCHES])
def test_unsolved_state_prints_no_figure(tmp_path, bench, at_iso, message, missing):
    figures, log = simulate(tmp_path, bench, "unsolvable", f"at_iso={at_iso}")
    assert message in log
    assert names(figures) == [name for name in bench.figures if name not in missing]


# The shifters' leakage sweep carries the same guard.
@pytest.mark.parametrize("bench", [bench for bench in BENCHES if bench not in ISO_BENCHES], ids=lambda bench: bench.name)
def test_unsolved_leakage_prints_no_figure(tmp_path, bench):
    figures, log = simulate(tmp_path, bench, "unsolvable_plain")
    assert "the leakage sweep did not settle A at 0 V and at its full swing" in log
    assert names(figures) == [name for name in bench.figures if name != "leak_nw"]


# Power-up level

# With VDD at 0 V and VDDH ramped, a Y that follows VOUT ends at 100% of VDDH and one tied to VSS
# at 0%. unpowered_latch reaches VOUT only if VDD, A and ISO all stay at 0 V during the ramp, and
# its VDD-off run holds Y at 0 V. drifting holds Y at 5% of VDDH in both runs.
@pytest.mark.parametrize(
    "stub, parameters, powerup_pct, vdd_off_pct",
    [
        ("unpowered_latch", "", 100.0, 0.0),
        ("drifting", "level=0", 0.0, 0.0),
        ("drifting", "level=0.05", 5.0, 5.0),
    ],
    ids=["unpowered", "low", "five_percent"],
)
def test_power_levels(tmp_path, stub, parameters, powerup_pct, vdd_off_pct):
    figures = run_bench(tmp_path, POWER, stub, parameters)
    assert names(figures) == POWER_FIGURES
    assert figure(figures, "powerup_pct") == pytest.approx(powerup_pct, abs=0.01)
    assert figure(figures, "vdd_off_pct") == pytest.approx(vdd_off_pct, abs=0.01)


# Settling check

# drifting moves each node by the given share of VOUT between 10 s and 100 s, in a straight line.
# A move of 0.99% of VDDH prints the figures, with Y at the end of the move (5% + 0.99%), and
# 1.01% on any one node prints the error in place of them. The check keeps the largest move of
# the three nodes, so the smaller move stands both before and after the larger one.
@pytest.mark.parametrize(
    "moves, settled",
    [
        ("y_move=0.0099", True),
        ("x_move=0.0099 xb_move=0.0099", True),
        ("y_move=0.0101", False),
        ("x_move=0.0101", False),
        ("xb_move=0.0101", False),
        ("y_move=0.0099 x_move=0.0101", False),
        ("y_move=0.0101 x_move=0.0099", False),
        ("x_move=0.0099 xb_move=0.0101", False),
        ("x_move=0.0101 xb_move=0.0099", False),
    ],
    ids=[
        "y_under", "latch_under", "y_over", "x_over", "xb_over",
        "x_over_y_under", "y_over_x_under", "xb_over_x_under", "x_over_xb_under",
    ],
)
def test_power_needs_settled_state(tmp_path, moves, settled):
    figures, log = simulate(tmp_path, POWER, "drifting", f"level=0.05 {moves}")
    if settled:
        assert names(figures) == POWER_FIGURES
        level_pct = 5.0 + (0.99 if "y_move" in moves else 0.0)
        assert figure(figures, "powerup_pct") == pytest.approx(level_pct, abs=0.01)
        assert figure(figures, "vdd_off_pct") == pytest.approx(level_pct, abs=0.01)
        assert "error" not in log.lower()
    else:
        assert names(figures) == []
        assert POWERUP_ERROR in log
        assert VDD_OFF_ERROR in log


# A move in one run leaves out only that run's figures.
@pytest.mark.parametrize(
    "runs, message, kept",
    [
        ("powerup=1 vdd_off=0", POWERUP_ERROR, ["vdd_off_pct", "vdd_off_leak_nw"]),
        ("powerup=0 vdd_off=1", VDD_OFF_ERROR, ["powerup_pct", "powerup_vddh_nw"]),
    ],
    ids=["powerup_moves", "vdd_off_moves"],
)
def test_power_settling_per_run(tmp_path, runs, message, kept):
    figures, log = simulate(tmp_path, POWER, "drifting", f"level=0.05 y_move=0.0101 {runs}")
    assert message in log
    assert names(figures) == kept
    other = VDD_OFF_ERROR if message == POWERUP_ERROR else POWERUP_ERROR
    assert other not in log


# Worst distance while VDD is off

# vdd_off_bump lifts Y by early of VOUT at the middle of the VDD fall and by late at the middle of
# its return, so vdd_off_pct is 100 x the larger magnitude, whichever ramp holds it, and a Y below
# 0 V counts by its distance. The power-up run keeps VDD at 0 V, where the stub holds Y at 0 V.
@pytest.mark.parametrize(
    "early, late, vdd_off_pct",
    [(0.3, 0.2, 30.0), (0.2, 0.3, 30.0), (-0.3, 0.2, 30.0)],
    ids=["fall_worse", "return_worse", "below_zero"],
)
def test_vdd_off_worst_distance(tmp_path, early, late, vdd_off_pct):
    figures = run_bench(tmp_path, POWER, "vdd_off_bump", f"early={early} late={late}")
    assert names(figures) == POWER_FIGURES
    assert figure(figures, "vdd_off_pct") == pytest.approx(vdd_off_pct, abs=0.01)
    assert figure(figures, "powerup_pct") == pytest.approx(0, abs=0.01)


# VDDH power

# 100 Mohm from VDDH to VSS draws V^2 / R = 3.3^2 / 1e8 = 108.9 nW. With when_off=1 it draws only
# while VDD is at 0 V, which holds for the whole power-up run and for the VDD-off window. With
# when_off=0 it draws only while VDD is up, which is before and after that window, so a leak read
# at the wrong time shows up as 108.9 nW.
@pytest.mark.parametrize(
    "when_off, expected_nw",
    [(1, 108.9), (0, 0.0)],
    ids=["drawn_while_off", "drawn_while_on"],
)
def test_power_matches_resistor(tmp_path, when_off, expected_nw):
    resistance = 100e6
    figures = run_bench(tmp_path, POWER, "vdd_off_resistor", f"r={resistance:g} when_off={when_off}")
    assert figure(figures, "vdd_off_leak_nw") == pytest.approx(expected_nw, rel=0.01, abs=0.01)
    assert figure(figures, "powerup_vddh_nw") == pytest.approx(expected_nw, rel=0.01, abs=0.01)
    assert figure(figures, "vdd_off_pct") == pytest.approx(0, abs=0.01)


# Runs that cannot be judged

# stuck_high has no latch nodes, so the settling check has nothing to read, and unsolvable_late has
# no solution after 50 s, so neither run reaches its end. Both must print the errors and no figure.
# ngspice may also exit non-zero after an aborted run, which signoff takes as a failed run.
@pytest.mark.parametrize("stub", ["stuck_high", "unsolvable_late"], ids=["no_latch_nodes", "unsolvable_late"])
def test_power_without_state_prints_no_figure(tmp_path, stub):
    figures, log = simulate(tmp_path, POWER, stub, may_exit=True)
    assert names(figures) == []
    assert POWERUP_ERROR in log
    assert VDD_OFF_ERROR in log
