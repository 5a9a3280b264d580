"""Bench deck tests"""

import math
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT

STUBS = CASES / "benches"
FIGURES = ["cin_ff", "switched", "tpd_ns", "energy_fj", "leak_nw"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

# Bench, cell, and the supplies of A and Y
BENCHES = [
    ("lsup_x1", "LSUP_X1", "vdd", "vddh"),
    ("lsdn_x1", "LSDN_X1", "vddh", "vdd"),
]

# Line delays of the two copies of A in the delay stubs
EARLY_NS = 0.10
LATE_NS = 0.30
CIN_FF = 7.0


def write_deck(folder, bench, cell, supply_a, supply_y, stub, parameters=""):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text(encoding="utf-8").splitlines(keepends=True)
    wrapper = (
        f".subckt {cell} a y vdd vddh vss\n"
        f"xstub a y {supply_a} {supply_y} vss {stub} {parameters}\n"
        f".ends {cell}\n"
    )
    deck = folder / "deck.sp"
    deck.write_text(
        lines[0]
        + ".param vdd=1.2\n.param vddh=3.3\n"
        + wrapper
        + (STUBS / f"{stub}.sp").read_text(encoding="utf-8")
        + "".join(lines[1:]),
        encoding="utf-8",
    )
    return deck


def run_bench(folder, bench, cell, supply_a, supply_y, stub, parameters=""):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    deck = write_deck(folder, bench, cell, supply_a, supply_y, stub, parameters)
    (folder / ".spiceinit").write_text("set num_threads=1\n", encoding="utf-8")

    # run the deck
    print(f"$ ngspice -b {deck} ({bench} on stub {stub})")
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=120
        )
    except subprocess.TimeoutExpired:
        pytest.fail(f"ngspice on {bench} with stub {stub} ran past 120 s")
    if result.returncode != 0:
        pytest.fail(
            f"ngspice on {bench} with stub {stub} exited {result.returncode}\n"
            f"{result.stdout[-2000:]}\n{result.stderr[-2000:]}"
        )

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
    return figures


def figure(figures, name):
    values = [value for key, value in figures if key == name]
    if len(values) != 1:
        pytest.fail(f"expected one {name} line, found {len(values)} in {figures}")
    assert math.isfinite(values[0]), f"{name} = {values[0]}"
    return values[0]


# Slower edge

# The bench ramp (0.1n/0.6 = 167 ps) is shorter than the 200 ps between the copies, so on
# each edge Y follows exactly one copy and crosses half of its swing when that copy does.
# AND rises with the late copy (0.30 ns) and falls with the early one (0.10 ns). OR is the
# reverse. Both must print tpd_ns = 0.30, and the faster edge would print 0.10.
@pytest.mark.parametrize("stub, slower", [("delay_and", "rise"), ("delay_or", "fall")])
@pytest.mark.parametrize("bench, cell, supply_a, supply_y", BENCHES, ids=[row[0] for row in BENCHES])
def test_tpd_is_slower_edge(tmp_path, bench, cell, supply_a, supply_y, stub, slower):
    parameters = f"early={EARLY_NS}n late={LATE_NS}n"
    figures = run_bench(tmp_path, bench, cell, supply_a, supply_y, stub, parameters)
    assert [name for name, _ in figures] == FIGURES
    assert figure(figures, "switched") == 1
    assert figure(figures, "tpd_ns") == pytest.approx(LATE_NS, abs=0.01), f"the {slower} edge is the slower one"


# Stuck output

@pytest.mark.parametrize("bench, cell, supply_a, supply_y", BENCHES, ids=[row[0] for row in BENCHES])
def test_stuck_output_prints_no_delay(tmp_path, bench, cell, supply_a, supply_y):
    figures = run_bench(tmp_path, bench, cell, supply_a, supply_y, "stuck_high")
    assert figure(figures, "switched") == 0
    assert "tpd_ns" not in [name for name, _ in figures]
    assert [name for name, _ in figures] == [name for name in FIGURES if name != "tpd_ns"]


# Input capacitance

# A linear 7 fF capacitor takes C * swing on the rising edge of A and gives it back on the
# fall, so (q_fall - q_rise) / (2 * swing) is 7 fF at either input swing.
@pytest.mark.parametrize("bench, cell, supply_a, supply_y", BENCHES, ids=[row[0] for row in BENCHES])
def test_cin_matches_capacitor(tmp_path, bench, cell, supply_a, supply_y):
    figures = run_bench(tmp_path, bench, cell, supply_a, supply_y, "input_cap")
    assert figure(figures, "cin_ff") == pytest.approx(CIN_FF, rel=0.03)
