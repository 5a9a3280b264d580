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
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class Bench(NamedTuple):
    name: str
    cell: str
    ports: tuple
    supply_a: str
    supply_y: str
    figures: list


# Bench, cell pins, the supplies of A and Y, and the figures in their printed order
BENCHES = [
    Bench("lsup_x1", "LSUP_X1", ("a", "y", "vdd", "vddh", "vss"), "vdd", "vddh", FIGURES),
    Bench("lsdn_x1", "LSDN_X1", ("a", "y", "vdd", "vddh", "vss"), "vddh", "vdd", FIGURES),
    Bench(
        "lsup_iso0_x1", "LSUP_ISO0_X1", ("a", "iso", "y", "vdd", "vddh", "vss"), "vdd", "vddh",
        ISO_FIGURES + ["powerup_pct"],
    ),
    Bench("iso_and_x1", "ISO_AND_X1", ("a", "iso", "y", "vdd", "vss"), "vdd", "vdd", ISO_FIGURES),
]
ISO_BENCHES = [bench for bench in BENCHES if "iso" in bench.ports]
VOLTS = {"vdd": 1.2, "vddh": 3.3}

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
    connected = []
    for port in stub_ports(stub):
        if nets.get(port) not in bench.ports:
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


def simulate(folder, bench, stub, parameters=""):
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
    if result.returncode != 0:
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


# Power-up

# With VDD at 0 V and VDDH ramped, a Y tied to VOUT ends at 100% of VDDH and one tied to VSS
# at 0%. unpowered_high reaches VOUT only if VDD, A and ISO all stay at 0 V during the ramp.
@pytest.mark.parametrize("stub, powerup_pct", [("stuck_high", 100.0), ("stuck_low", 0.0), ("unpowered_high", 100.0)])
def test_powerup_pct(tmp_path, stub, powerup_pct):
    bench = next(bench for bench in BENCHES if bench.name == "lsup_iso0_x1")
    figures = run_bench(tmp_path, bench, stub)
    assert figure(figures, "powerup_pct") == pytest.approx(powerup_pct, abs=0.01)
