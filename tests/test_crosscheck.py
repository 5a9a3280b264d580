"""LSUP_X1 figure cross-checks"""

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
from estuary import layers, layout, report as area_report, sizes, template
from estuary.topology import topology_for

CELL = "LSUP_X1"
BENCH = "lsup_x1"
CORNER = "typ_1p20V_3p30V_25C"
CONFIG = ROOT / "signoff" / "estuary.toml"
LIMITS = ROOT / "signoff" / "estuary.limits.toml"
DECKS = CASES / "crosscheck"
KIT = "ihp-sg13g2"
MODELS = Path(KIT) / "libs.tech" / "ngspice" / "models"
BOUNDARY = "prBoundary.boundary"
EPSILON_0 = 8.8541878128e-12
LOAD_CINS = 5
TIMEOUT = 300

# Windows on reported / cross-check
# The bench's cin adds overlap and fringe charge to W L Cox but sees the thick-oxide gate in depletion for much
# of its 1.2 V swing, so the ratio moves with the split between thin and thick gate area (1.09 at in_n_w 1.0 um,
# 1.15 at 2.2 um). The unloaded cell burns more crowbar energy in its output stage than the loaded one.
# Every window stays narrower than a factor of 2.
CIN_WINDOW = (0.9, 1.4)
ENERGY_WINDOW = (0.85, 1.05)
LEAK_WINDOW = (0.97, 1.03)
AREA_WINDOW = (0.999, 1.001)

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?", re.IGNORECASE)
KIT_MODEL = re.compile(r"sg13_(lv|hv)_(nmos|pmos)")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class CrossCheckError(Exception):
    pass


# Comparison

def compare(what, reported, expected, window):
    """Print both values and their ratio, and return the ratio if it lies in the window."""
    for label, value in (("reported", reported), ("cross-check", expected)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise CrossCheckError(f"{what}: the {label} value is {value!r}, not a finite number")
    if expected <= 0:
        raise CrossCheckError(f"{what}: the cross-check value {expected:g} is not positive, so no ratio can be taken")

    ratio = reported / expected
    low, high = window
    print(f"{what}: reported {reported:.6g}, cross-check {expected:.6g}, ratio {ratio:.4f} (window {low} to {high})")
    if not low <= ratio <= high:
        raise CrossCheckError(f"{what}: ratio {ratio:.4f} is outside {low} to {high}")
    return ratio


def assert_catches(what, reported, expected, window):
    # show that half and twice the reported value fall outside the window
    for factor in (0.5, 2.0):
        with pytest.raises(CrossCheckError, match="outside"):
            compare(f"{what} x{factor:g}", factor * reported, expected, window)


def worse(states):
    """(state, power) of the state that draws the most."""
    if not states:
        raise CrossCheckError("no static states to choose from")
    state = max(states, key=states.get)
    return state, states[state]


# Signoff figures

def run_line(output, bench, corner):
    """Figures of the run line at the corner itself, not at its temp= or other points."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in output.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossCheckError(f"signoff sim printed {len(lines)} run lines for {bench} at {corner}, expected one")

    figures = {}
    for pair in lines[0][len(prefix):].split(","):
        match = re.fullmatch(r"\s*([A-Za-z_]\w*)=(\S+)\s*", pair)
        try:
            figures[match.group(1)] = float(match.group(2))
        except (AttributeError, ValueError):
            raise CrossCheckError(f"{bench} at {corner}: cannot read {pair.strip()!r} as name=number") from None
    return figures


def figure(figures, name):
    if name not in figures:
        raise CrossCheckError(f"the run line has no {name} (it holds {', '.join(figures) or 'nothing'})")
    value = figures[name]
    if not math.isfinite(value):
        raise CrossCheckError(f"{name} = {value} is not a finite number")
    return value


def signoff_sim(bench, corner, out):
    if shutil.which("signoff") is None:
        raise CrossCheckError("signoff is not on PATH")
    command = ["signoff", "sim", str(CONFIG), bench, "--schematic", "--corner", corner,
               "--samples", "0", "--out", str(out), "-j", "1"]
    print("$ " + " ".join(command))
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CrossCheckError(f"signoff sim {bench} ran past {TIMEOUT} s") from None
    if done.returncode != 0:
        tail = (done.stdout + done.stderr).strip().splitlines()[-5:]
        raise CrossCheckError(f"signoff sim {bench} exited {done.returncode}: " + " / ".join(tail))
    return run_line(done.stdout, bench, corner)


# Kit models

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CrossCheckError(f"PDK_ROOT is not set, so the {KIT} models cannot be found")
    folder = Path(root) / MODELS
    if not folder.is_dir():
        raise CrossCheckError(f"{folder}: the {KIT} model folder is missing")
    return folder


def corner_parameters(text, section, where):
    """Numeric .param values of one .LIB section."""
    inside = False
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib":
            inside = words[1] == section
        elif words[:1] and words[0].lower() == ".endl":
            inside = False
        elif inside and words[:1] and words[0].lower() == ".param":
            match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    if not found:
        raise CrossCheckError(f"{where}: has no section {section} with numeric parameters")
    return found


def model_parameter(text, model, parameter, where):
    """The text of one parameter of a .model card, quotes removed."""
    cards = re.split(r"(?im)^\.model\s+", text)
    card = next((body for body in cards[1:] if body.split(None, 1)[0] == model), None)
    if card is None:
        raise CrossCheckError(f"{where}: has no .model {model}")
    match = re.search(rf"(?<![\w]){parameter}\s*=\s*('[^']*'|\S+)", card)
    if match is None:
        raise CrossCheckError(f"{where}: .model {model} has no {parameter}")
    return match.group(1).strip("'").strip()


def evaluate(expression, parameters, where):
    """A product of numbers and corner parameters, such as 2.2404e-09*sg13g2_lv_nmos_toxo."""
    value = 1.0
    for term in expression.split("*"):
        term = term.strip()
        if term in parameters:
            value *= parameters[term]
            continue
        try:
            value *= float(term)
        except ValueError:
            raise CrossCheckError(f"{where}: cannot evaluate {term!r} in {expression!r}") from None
    return value


def oxide(model, process, folder):
    """(tox in m, relative permittivity) of a kit MOS model at a process corner."""
    match = KIT_MODEL.fullmatch(model)
    if match is None:
        raise CrossCheckError(f"no oxide thickness is known for model {model}")
    flavour, polarity = match.groups()

    # read the card and the corner's multipliers
    parm = folder / f"sg13g2_mos{flavour}_parm.lib"
    corner = folder / f"cornerMOS{flavour}.lib"
    for path in (parm, corner):
        if not path.is_file():
            raise CrossCheckError(f"{path}: model file is missing")
    parameters = corner_parameters(corner.read_text(errors="replace"), f"mos_{process}", corner)
    card = f"sg13g2_{flavour}_{polarity}_psp"
    text = parm.read_text(errors="replace")

    # evaluate toxo and epsroxo
    tox = evaluate(model_parameter(text, card, "toxo", parm), parameters, parm)
    permittivity = evaluate(model_parameter(text, card, "epsroxo", parm), parameters, parm)
    if not 1e-10 < tox < 1e-7 or not 1 < permittivity < 30:
        raise CrossCheckError(f"{parm}: {card} has toxo {tox:g} m and epsroxo {permittivity:g}, not an oxide")
    return tox, permittivity


# Schematic

def spice_number(text, where):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if match is None:
        raise CrossCheckError(f"{where}: cannot read {text!r} as a number")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


def gate_devices(text, cell, gate):
    """(name, model, w, l, m) of every device of the cell whose gate is on the net."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    inside = False
    found = []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() in "XM":
            if len(words) < 6:
                raise CrossCheckError(f"{cell}: cannot read the device line {line.strip()!r}")
            if words[2].upper() != gate.upper():
                continue
            parameters = dict(word.lower().split("=", 1) for word in words[6:] if "=" in word)
            where = f"{cell} {words[0]}"
            if "w" not in parameters or "l" not in parameters:
                raise CrossCheckError(f"{where}: has no w or l")
            found.append((words[0], words[5], spice_number(parameters["w"], where),
                          spice_number(parameters["l"], where), spice_number(parameters.get("m", "1"), where)))
    if not found:
        raise CrossCheckError(f"{cell}: no device has its gate on {gate}")
    return found


def gate_capacitance(devices, process, folder):
    """Sum of W L eps0 epsr / tox over the devices, in F; w is the width over all fingers."""
    total = 0.0
    for name, model, width, length, count in devices:
        tox, permittivity = oxide(model, process, folder)
        part = width * length * count * EPSILON_0 * permittivity / tox
        print(f"  {name} {model}: {width * 1e6:g} x {length * 1e6:g} um x{count:g}, "
              f"tox {tox * 1e9:.4f} nm, {part * 1e15:.4f} fF")
        total += part
    return total


# Corner and decks

def corner_settings(name, path=LIMITS):
    """(process, vdd, vddh, temp) of a corner in the limits file."""
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise CrossCheckError(f"{path}: cannot be read ({failure})") from None
    rows = [row for row in data.get("corner", []) if row.get("name") == name]
    if len(rows) != 1:
        raise CrossCheckError(f"{path}: holds {len(rows)} corners named {name}, expected one")
    row = rows[0]
    try:
        return row["process"], float(row["vdd"]), float(row["params"]["vddh"]), float(row["temp"])
    except (KeyError, TypeError, ValueError):
        raise CrossCheckError(f"{path}: corner {name} lacks process, vdd, temp or params.vddh") from None


def edge_parameters(text, where):
    """The ramp and edge times of the first .param line that sets trise."""
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".param"] and any(word.startswith("trise=") for word in words):
            pairs = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            return {key: pairs.get(key) for key in ("ramp", "trise", "tfall", "tstop")}
    raise CrossCheckError(f"{where}: has no .param line with trise")


def simulate(deck, folder, netlist, corner):
    """Run a deck in its own folder with the cell netlist and the corner, and return its output."""
    if shutil.which("ngspice") is None:
        raise CrossCheckError("ngspice is not on PATH")
    spiceinit = kit_models().parent / ".spiceinit"
    if not spiceinit.is_file():
        raise CrossCheckError(f"{spiceinit}: the kit's ngspice init file is missing")

    # prepare the run folder
    process, vdd, vddh, temp = corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "set num_threads=1\nset rndseed=1\n")
    (folder / "corner.inc").write_text(
        f".lib cornerMOSlv.lib mos_{process}\n.lib cornerMOShv.lib mos_{process}\n"
        f".temp {temp:g}\n.param vdd={vdd:g} vddh={vddh:g}\n")
    (folder / "cell.spice").write_text(netlist)
    shutil.copy(deck, folder / deck.name)

    # run the deck
    print(f"$ ngspice -b {deck.name} (in {folder})")
    environment = dict(os.environ, PDK=KIT)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CrossCheckError(f"ngspice on {deck.name} ran past {TIMEOUT} s") from None
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines() if "error" in line.lower()]
    if done.returncode != 0 or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise CrossCheckError(f"ngspice on {deck.name} failed: {reason} (see {folder / 'run.log'})")
    return done.stdout


def printed(output, name):
    values = []
    for line in output.splitlines():
        match = PRINTED.match(line)
        if match and match.group(1) == name:
            try:
                values.append(float(match.group(2)))
            except ValueError:
                raise CrossCheckError(f"cannot read {line.strip()!r} as a number") from None
    if len(values) != 1:
        raise CrossCheckError(f"the deck printed {len(values)} values of {name}, expected one")
    if not math.isfinite(values[0]):
        raise CrossCheckError(f"{name} = {values[0]} is not a finite number")
    return values[0]


def static_states(output, vdd, vddh):
    """Power of both input states in nW, once A and Y have settled where they should."""
    states = {}
    for state, level, expected in (("low", 0.0, 0.0), ("high", vdd, vddh)):
        input_volts = printed(output, f"{state}_a_v")
        output_volts = printed(output, f"{state}_y_v")
        if abs(input_volts - level) > 1e-6 or abs(output_volts - expected) > 0.1 * vddh:
            raise CrossCheckError(f"A {state}: the operating point has A at {input_volts:g} V and Y at "
                                  f"{output_volts:g} V, not {level:g} V and {expected:g} V")
        states[state] = printed(output, f"{state}_nw")
    return states


# Area

def report_area(lines, cell):
    """Area in um2 of the cell's row of the area report."""
    if not lines or "area um2" not in lines[0]:
        raise CrossCheckError("the area report has no header with 'area um2'")
    rows = [line.split() for line in lines[1:] if line.split()[:1] == [cell]]
    if len(rows) != 1:
        raise CrossCheckError(f"the area report holds {len(rows)} rows for {cell}, expected one")
    try:
        return float(rows[0][4])
    except (IndexError, ValueError):
        raise CrossCheckError(f"cannot read the area of {' '.join(rows[0])!r}") from None


def gds_boundary(path, cell):
    """(width, height) in um of the one prBoundary box of the cell."""
    if not Path(path).is_file():
        raise CrossCheckError(f"{path}: GDS is missing")
    drawing = db.Layout()
    try:
        drawing.read(str(path))
    except RuntimeError as failure:
        raise CrossCheckError(f"{path}: cannot be read as GDS ({str(failure).splitlines()[0]})") from None
    top = drawing.cell(cell)
    if top is None:
        raise CrossCheckError(f"{path}: has no cell {cell}")

    # collect the boundary shapes of the whole hierarchy
    index = drawing.find_layer(*layers.layer(BOUNDARY))
    region = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if region.count() != 1 or not region.is_box():
        raise CrossCheckError(f"{path}: {cell} has {region.count()} {BOUNDARY} shapes, expected one box")
    box = region.bbox().to_dtype(drawing.dbu)
    return box.width(), box.height()


def draw(cell, folder):
    cell_template = template.read(template.DEFAULT_PATH)
    vector = sizes.read(cell, cell_template, sizes.path_for(cell))
    print(f"drawing {cell} into {folder}")
    return layout.draw(cell, topology_for(cell), vector.sizes, template.DEFAULT_PATH, folder)


def cli_report(cell):
    command = [sys.executable, "-m", "estuary", "report", cell]
    print("$ python3 -m estuary report " + cell)
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise CrossCheckError(f"estuary report {cell} ran past {TIMEOUT} s") from None
    if done.returncode != 0:
        raise CrossCheckError(f"estuary report {cell} exited {done.returncode}: {done.stderr.strip()}")
    return done.stdout.splitlines()


# Fixtures

@pytest.fixture(scope="module")
def bench_figures(tmp_path_factory):
    figures = signoff_sim(BENCH, CORNER, tmp_path_factory.mktemp("signoff"))
    print(", ".join(f"{name}={value:g}" for name, value in figures.items()))
    return figures


@pytest.fixture(scope="module")
def corner():
    return corner_settings(CORNER)


@pytest.fixture(scope="module")
def netlist():
    path = ROOT / "cells" / f"{CELL}.spice"
    if not path.is_file():
        pytest.fail(f"{path}: schematic is missing")
    return path.read_text()


@pytest.fixture(scope="module")
def gds_folder(tmp_path_factory):
    if (layout.GDS_DIR / f"{CELL}.gds").is_file():
        return layout.GDS_DIR
    folder = tmp_path_factory.mktemp("gds")
    draw(CELL, folder)
    return folder


# Input capacitance

def test_cin_against_gate_oxide(bench_figures, corner, netlist):
    devices = gate_devices(netlist, CELL, "A")
    print(f"{CELL}: {len(devices)} devices with their gate on A")
    hand = gate_capacitance(devices, corner[0], kit_models()) * 1e15
    reported = figure(bench_figures, "cin_ff")

    compare("cin_ff", reported, hand, CIN_WINDOW)
    assert_catches("cin_ff", reported, hand, CIN_WINDOW)


def test_oxide_of_each_model():
    folder = kit_models()
    thicknesses = {}
    for model in ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"):
        thicknesses[model], permittivity = oxide(model, "tt", folder)
        print(f"{model}: toxo {thicknesses[model] * 1e9:.4f} nm, epsroxo {permittivity:g}")

    # thick oxide is the 3.3 V one
    assert thicknesses["sg13_hv_nmos"] > 2 * thicknesses["sg13_lv_nmos"]
    assert thicknesses["sg13_hv_pmos"] > 2 * thicknesses["sg13_lv_pmos"]


# Switching energy

def test_energy_against_load_and_unloaded_run(bench_figures, corner, netlist, tmp_path):
    deck = DECKS / "lsup_x1_unloaded.sp"
    bench_deck = ROOT / "benches" / f"{BENCH}.sp"
    bench_edges = edge_parameters(bench_deck.read_text(), bench_deck)
    deck_edges = edge_parameters(deck.read_text(), deck)
    if bench_edges != deck_edges:
        pytest.fail(f"the bench's edges {bench_edges} differ from the unloaded deck's {deck_edges}")

    output = simulate(deck, tmp_path, netlist, corner)
    internal = printed(output, "internal_fj")
    print(f"unloaded: {printed(output, 'internal_vdd_fj'):.4g} fJ from VDD, "
          f"{printed(output, 'internal_vddh_fj'):.4g} fJ from VDDH")

    # load part from the same run's cin
    vddh = corner[2]
    load = LOAD_CINS * figure(bench_figures, "cin_ff") * vddh**2
    print(f"load: {LOAD_CINS} x cin_ff x {vddh:g} V squared = {load:.4g} fJ, internal {internal:.4g} fJ")
    reported = figure(bench_figures, "energy_fj")

    compare("energy_fj", reported, load + internal, ENERGY_WINDOW)
    assert_catches("energy_fj", reported, load + internal, ENERGY_WINDOW)


# Static power

def test_leak_against_operating_points(bench_figures, corner, netlist, tmp_path):
    output = simulate(DECKS / "lsup_x1_static.sp", tmp_path, netlist, corner)
    states = static_states(output, corner[1], corner[2])
    print(", ".join(f"A {state}: {power:.6g} nW" for state, power in states.items()))
    state, power = worse(states)
    reported = figure(bench_figures, "leak_nw")

    compare(f"leak_nw (A {state})", reported, power, LEAK_WINDOW)
    assert_catches("leak_nw", reported, power, LEAK_WINDOW)


# Area

def test_area_against_boundary(gds_folder):
    if gds_folder == layout.GDS_DIR:
        lines = cli_report(CELL)
    else:
        lines = area_report.table([CELL], gds_folder)
    print("\n".join(lines))
    width, height = gds_boundary(gds_folder / f"{CELL}.gds", CELL)
    print(f"{BOUNDARY}: {width:g} x {height:g} um")
    reported = report_area(lines, CELL)

    compare("area_um2", reported, width * height, AREA_WINDOW)
    assert_catches("area_um2", reported, width * height, AREA_WINDOW)


def test_area_of_fresh_drawing(tmp_path):
    draw(CELL, tmp_path)
    width, height = gds_boundary(tmp_path / f"{CELL}.gds", CELL)
    compare("area_um2 (fresh drawing)", report_area(area_report.table([CELL], tmp_path), CELL),
            width * height, AREA_WINDOW)


# Limits of the comparison

@pytest.mark.parametrize("window", [CIN_WINDOW, ENERGY_WINDOW, LEAK_WINDOW, AREA_WINDOW])
def test_window_edges(window):
    low, high = window
    compare("low edge", 100.0 * low, 100.0, window)
    compare("high edge", 100.0 * high, 100.0, window)
    with pytest.raises(CrossCheckError, match="outside"):
        compare("below", 100.0 * low * 0.999, 100.0, window)
    with pytest.raises(CrossCheckError, match="outside"):
        compare("above", 100.0 * high * 1.001, 100.0, window)


@pytest.mark.parametrize("window", [CIN_WINDOW, ENERGY_WINDOW, LEAK_WINDOW, AREA_WINDOW])
def test_window_catches_factor_two(window):
    # take the worst case, a cross-check that sits at either edge of the window
    for centre in window:
        for factor in (0.5, 2.0):
            with pytest.raises(CrossCheckError, match="outside"):
                compare("factor", factor * centre * 100.0, 100.0, window)


@pytest.mark.parametrize("reported, expected, message", [
    (None, 1.0, "reported value is None"),
    (float("nan"), 1.0, "reported value is nan"),
    (1.0, float("inf"), "cross-check value is inf"),
    (1.0, 0.0, "not positive"),
    (-1.0, 1.0, "outside"),
])
def test_compare_refuses(reported, expected, message):
    with pytest.raises(CrossCheckError, match=message):
        compare("figure", reported, expected, (0.9, 1.1))


def test_worse_state_either_order():
    assert worse({"low": 0.03, "high": 0.04}) == ("high", 0.04)
    assert worse({"low": 0.04, "high": 0.03}) == ("low", 0.04)
    with pytest.raises(CrossCheckError, match="no static states"):
        worse({})


# Run lines

RUN_OUTPUT = (
    f"{BENCH} {CORNER} temp=-40: cin_ff=7.9, switched=1, energy_fj=711.39, leak_nw=0.010449\n"
    f"{BENCH} {CORNER}: cin_ff=7.9895, switched=1, tpd_ns=0.66834, energy_fj=718.8, leak_nw=0.042739\n"
    f"{BENCH} {CORNER} temp=125: cin_ff=8.0883, switched=1, energy_fj=726.27, leak_nw=3.0412\n"
)


def test_run_line_at_the_corner_itself():
    figures = run_line(RUN_OUTPUT, BENCH, CORNER)
    assert figure(figures, "cin_ff") == 7.9895
    assert figure(figures, "leak_nw") == 0.042739


@pytest.mark.parametrize("output, message", [
    ("", "printed 0 run lines"),
    (RUN_OUTPUT.replace(f"{CORNER}:", f"{CORNER} temp=25:"), "printed 0 run lines"),
    (RUN_OUTPUT + f"{BENCH} {CORNER}: cin_ff=1\n", "printed 2 run lines"),
    (RUN_OUTPUT.replace("cin_ff=7.9895", "cin_ff=seven"), "cannot read 'cin_ff=seven'"),
    (RUN_OUTPUT.replace("tpd_ns=0.66834", "tpd_ns 0.66834"), "cannot read 'tpd_ns 0.66834'"),
])
def test_run_line_refuses(output, message):
    with pytest.raises(CrossCheckError, match=message):
        run_line(output, BENCH, CORNER)


def test_missing_figure_fails():
    figures = run_line(RUN_OUTPUT.replace("energy_fj=718.8, ", ""), BENCH, CORNER)
    with pytest.raises(CrossCheckError, match="has no energy_fj"):
        figure(figures, "energy_fj")
    with pytest.raises(CrossCheckError, match="not a finite number"):
        figure({"leak_nw": float("nan")}, "leak_nw")


def test_failed_signoff_run_fails(tmp_path):
    with pytest.raises(CrossCheckError, match="exited 2"):
        signoff_sim("nobench", CORNER, tmp_path / "out")


# Deck runs

def test_failed_simulation_fails(corner, netlist, tmp_path):
    broken = netlist.replace("sg13_hv_nmos", "nokit_nmos")
    with pytest.raises(CrossCheckError, match="ngspice on lsup_x1_static.sp failed"):
        simulate(DECKS / "lsup_x1_static.sp", tmp_path, broken, corner)


@pytest.mark.parametrize("output, message", [
    ("internal_vdd_fj = 9.9\n", "printed 0 values of internal_fj"),
    ("internal_fj = 1\ninternal_fj = 2\n", "printed 2 values"),
    ("internal_fj = garbled\n", "cannot read"),
    ("internal_fj = nan\n", "not a finite number"),
])
def test_printed_refuses(output, message):
    with pytest.raises(CrossCheckError, match=message):
        printed(output, "internal_fj")


STATIC_OUTPUT = ("low_a_v = 0\nlow_y_v = 1e-9\nlow_nw = 0.0287\n"
                 "high_a_v = 1.2\nhigh_y_v = 3.3\nhigh_nw = 0.0429\n")


def test_static_states_read():
    assert static_states(STATIC_OUTPUT, 1.2, 3.3) == {"low": 0.0287, "high": 0.0429}


@pytest.mark.parametrize("old, new, message", [
    ("high_a_v = 1.2", "high_a_v = 0", "A high: the operating point has A at 0 V"),
    ("low_y_v = 1e-9", "low_y_v = 3.3", "A low: the operating point has A at 0 V and Y at 3.3 V"),
    ("high_nw = 0.0429\n", "", "printed 0 values of high_nw"),
])
def test_static_states_refuse(old, new, message):
    with pytest.raises(CrossCheckError, match=message):
        static_states(STATIC_OUTPUT.replace(old, new), 1.2, 3.3)


def test_edges_differ_from_bench():
    bench_deck = ROOT / "benches" / f"{BENCH}.sp"
    text = bench_deck.read_text()
    edges = edge_parameters(text, bench_deck)
    assert edge_parameters(text.replace("tfall=6n", "tfall=5n"), bench_deck) != edges
    with pytest.raises(CrossCheckError, match="no .param line with trise"):
        edge_parameters("title\n.param vdd=1.2\n", "deck")


# Corner and kit files

def test_corner_refuses(tmp_path):
    with pytest.raises(CrossCheckError, match="holds 0 corners named nocorner"):
        corner_settings("nocorner")
    garbled = tmp_path / "limits.toml"
    garbled.write_text('[[corner]]\nname = "typ"\nprocess = "tt"\n')
    with pytest.raises(CrossCheckError, match="lacks process, vdd, temp or params.vddh"):
        corner_settings("typ", garbled)
    garbled.write_text("[[corner]\n")
    with pytest.raises(CrossCheckError, match="cannot be read"):
        corner_settings("typ", garbled)


def test_oxide_refuses_unknown_model():
    with pytest.raises(CrossCheckError, match="no oxide thickness is known for model nokit_nmos"):
        oxide("nokit_nmos", "tt", kit_models())
    with pytest.raises(CrossCheckError, match="no section mos_nokit"):
        oxide("sg13_lv_nmos", "nokit", kit_models())


CARD = ".model sg13g2_lv_nmos_psp psp103va type = +1\n+ toxo = '2.2404e-09*sg13g2_lv_nmos_toxo' epsroxo = 3.9\n"


def test_model_card_read():
    expression = model_parameter(CARD, "sg13g2_lv_nmos_psp", "toxo", "card")
    assert expression == "2.2404e-09*sg13g2_lv_nmos_toxo"
    assert evaluate(expression, {"sg13g2_lv_nmos_toxo": 1.04}, "card") == pytest.approx(2.2404e-9 * 1.04, rel=1e-6, abs=0)


@pytest.mark.parametrize("card, message", [
    (CARD.replace("toxo =", "toxovo ="), "has no toxo"),
    (CARD.replace("sg13g2_lv_nmos_psp", "sg13g2_lv_nmos_psp_rf"), "has no .model sg13g2_lv_nmos_psp"),
    (CARD.replace("*sg13g2_lv_nmos_toxo", "*nokit_toxo"), "cannot evaluate 'nokit_toxo'"),
])
def test_model_card_refuses(card, message):
    with pytest.raises(CrossCheckError, match=message):
        expression = model_parameter(card, "sg13g2_lv_nmos_psp", "toxo", "card")
        evaluate(expression, {"sg13g2_lv_nmos_toxo": 1.0}, "card")


# Schematic

SCHEMATIC = (".subckt SAMPLE A Y VDD VSS\n"
             "XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1\n"
             "XMP Y A VDD VDD sg13_lv_pmos w=1u l=0.13u ng=2 m=2\n"
             "XMO Z Y VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1\n"
             ".ends\n")


def test_gate_devices_read():
    devices = gate_devices(SCHEMATIC, "SAMPLE", "A")
    assert [(name, model) for name, model, *_ in devices] == [("XMN", "sg13_lv_nmos"), ("XMP", "sg13_lv_pmos")]
    assert devices[1][2:] == pytest.approx((1e-6, 0.13e-6, 2.0))


@pytest.mark.parametrize("old, new, message", [
    ("Y A ", "Y B ", "no device has its gate on A"),
    (".subckt SAMPLE", ".subckt OTHER", "no device has its gate on A"),
    ("w=0.5u", "w=wide", "cannot read 'wide'"),
    ("l=0.13u ng=1\nXMP", "ng=1\nXMP", "has no w or l"),
    ("XMN Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1", "XMN Y A VSS", "cannot read the device line"),
])
def test_gate_devices_refuse(old, new, message):
    with pytest.raises(CrossCheckError, match=message):
        gate_devices(SCHEMATIC.replace(old, new), "SAMPLE", "A")


def test_spice_numbers():
    assert spice_number("0.45u", "w") == pytest.approx(0.45e-6)
    assert spice_number("2MEG", "r") == pytest.approx(2e6)
    assert spice_number("3m", "r") == pytest.approx(3e-3)
    assert spice_number("1e-6", "w") == pytest.approx(1e-6)


# Area inputs

def test_report_area_refuses():
    header = f"{'cell':<14} {'sites':>5} {'width um':>9} {'height um':>9} {'area um2':>9} {'x buf_1':>8}"
    row = f"{CELL:<14} {21:>5} {10.08:>9.2f} {7.56:>9.2f} {76.2:>9.2f} {10.5:>8.1f}"
    assert report_area([header, row], CELL) == 76.2
    with pytest.raises(CrossCheckError, match="holds 0 rows for LSUP_X1"):
        report_area([header], CELL)
    with pytest.raises(CrossCheckError, match="no header"):
        report_area([row], CELL)
    with pytest.raises(CrossCheckError, match="cannot read the area"):
        report_area([header, f"{CELL} 21 10.08"], CELL)


def test_gds_boundary_refuses(tmp_path):
    with pytest.raises(CrossCheckError, match="GDS is missing"):
        gds_boundary(tmp_path / "none.gds", CELL)

    # write a cell without a boundary, then with two
    drawing = db.Layout()
    drawing.dbu = 0.001
    top = drawing.create_cell(CELL)
    metal = drawing.layer(8, 0)
    top.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / f"{CELL}.gds"
    drawing.write(str(path))
    with pytest.raises(CrossCheckError, match="has 0 prBoundary.boundary shapes"):
        gds_boundary(path, CELL)
    with pytest.raises(CrossCheckError, match="has no cell OTHER"):
        gds_boundary(path, "OTHER")

    boundary = drawing.layer(*layers.layer(BOUNDARY))
    top.shapes(boundary).insert(db.Box(0, 0, 4800, 7560))
    top.shapes(boundary).insert(db.Box(6000, 0, 9600, 7560))
    drawing.write(str(path))
    with pytest.raises(CrossCheckError, match="has 2 prBoundary.boundary shapes"):
        gds_boundary(path, CELL)

    path.write_text("not a GDS")
    with pytest.raises(CrossCheckError, match="cannot be read as GDS"):
        gds_boundary(path, CELL)
