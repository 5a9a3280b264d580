"""Timing and power characterisation"""

import functools
import glob
import itertools
import json
import math
import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

from estuary.errors import EstuaryError
from estuary.topology import topology_for
from estuary.units import ROOT, read_text, shown_path

LIMITS = ROOT / "signoff" / "estuary.limits.toml"
NETLIST_DIR = ROOT / "build" / "extracted"
RUN_DIR = ROOT / "build" / "lib"
KIT_LIB_DIR = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
MODEL_DIR = "ihp-sg13g2/libs.tech/ngspice/models"
SPICEINIT = "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# The kit ships typ, slow and fast libraries only, so sf borrows slow at the same VDD.
OWN_CORNERS = {"tt": "typ", "ss": "slow", "ff": "fast"}
KIT_CORNERS = {**OWN_CORNERS, "sf": "slow"}

POINTS = 5
OUTPUT = "Y"
SUPPLIES = ("VDD", "VDDH")
GROUND = "VSS"
EDGES = ("rise", "fall")
THRESHOLDS = ("input_threshold_pct", "output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct")
TRANSITIONS = ("rise_transition", "fall_transition")
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# An output edge counts when it starts and ends within this share of its swing from the rails.
SWITCHED = 0.1

# Quiet time before the input's first edge, and room after each input edge for the output
# to settle. The slowest output edge of the range pass is LSDN_X1's rise at slow and 300 fF,
# whose delay and transition add up to 31 ns.
LEAD = 1e-9
SETTLE = 120e-9

# Every point is a transient of its own, so the quiet time between its edges needs few steps
# and the edges take what reltol asks for. reltol 3e-5 keeps delays within 0.22% and slews within
# 0.26% of a run at 1e-5 for LSUP_X1 and LSDN_X1 at typ, where 1e-4 leaves slews 0.7% off.
OPTIONS = "method=gear reltol=3e-5 abstol=1e-13 chgtol=1e-16 trtol=1 klu seed=1"
STEPS_PER_WINDOW = 40

# The search for max_capacitance takes a load whose slowest transition lies between these shares
# below max_transition, and fails after LIMIT_STEPS loads. The tables repeat the search's last
# load in another session, whose history shifts a transition by up to 3e-5, hence the headroom.
LIMIT_TOLERANCE = 0.005
LIMIT_HEADROOM = 0.001
LIMIT_STEPS = 6


class CharacteriseError(EstuaryError):
    pass


# Functions and arcs

@dataclass(frozen=True)
class Arc:
    pin: str
    sense: str
    when: str = ""
    sdf_cond: str = ""
    side: tuple = ()  # (pin, level) of the inputs that hold still

    @property
    def name(self):
        return f"{self.pin}-{OUTPUT}"


FUNCTIONS = {
    "LSUP": "A",
    "LSDN": "A",
    "LSUP_ISO0": "(A&!ISO)",
    "ISO_AND": "(A&!ISO)",
    "LSDN_CC": "A",
}

ISOLATED = (
    Arc("A", "positive_unate", when="!ISO", sdf_cond="ISO == 1'b0", side=(("ISO", 0),)),
    Arc("ISO", "negative_unate", when="A", sdf_cond="A == 1'b1", side=(("A", 1),)),
)

ARCS = {
    "LSUP": (Arc("A", "positive_unate"),),
    "LSDN": (Arc("A", "positive_unate"),),
    "LSUP_ISO0": ISOLATED,
    "ISO_AND": ISOLATED,
    "LSDN_CC": (Arc("A", "positive_unate"),),
}


def function_of(cell):
    topology = topology_for(cell)
    if topology.name not in FUNCTIONS:
        raise CharacteriseError(f"{cell}: no function is known for topology {topology.name}")
    return FUNCTIONS[topology.name]


def arcs_of(cell):
    topology = topology_for(cell)
    if topology.name not in ARCS:
        raise CharacteriseError(f"{cell}: no timing arcs are known for topology {topology.name}")
    return ARCS[topology.name]


def inputs_of(cell):
    return tuple(port for port in topology_for(cell).ports if port not in (*SUPPLIES, GROUND, OUTPUT))


def supplies_of(cell):
    return tuple(port for port in topology_for(cell).ports if port in SUPPLIES)


def domain(cell, pin):
    """The supply of a signal pin's domain."""
    found = dict(topology_for(cell).supplies)
    if pin not in found:
        raise CharacteriseError(f"{cell}: pin {pin} has no supply domain in cells/topologies.py")
    return found[pin]


def states(cell):
    """Every combination of input levels, as ((pin, level), ...)."""
    inputs = inputs_of(cell)
    return [tuple(zip(inputs, levels)) for levels in itertools.product((0, 1), repeat=len(inputs))]


def condition(levels):
    return "&".join(pin if level else f"!{pin}" for pin, level in levels)


def worst(values):
    """The key and value of the greatest entry of {key: value}."""
    if not values:
        raise CharacteriseError("no value to take the worst of")
    key = max(values, key=values.get)
    return key, values[key]


# Corners

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    vddh: float
    temp: float

    def volts(self, supply):
        return {"VDD": self.vdd, "VDDH": self.vddh, GROUND: 0.0}[supply]


def read_corners(path=LIMITS):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CharacteriseError(f"{shown_path(path)}: file is missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as failure:
        raise CharacteriseError(f"{shown_path(path)}: is not valid TOML ({failure})") from None
    entries = data.get("corner", [])
    if not entries:
        raise CharacteriseError(f"{shown_path(path)}: has no [[corner]]")
    corners = []
    for entry in entries:
        try:
            corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["params"]["vddh"]),
                            float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CharacteriseError(f"{shown_path(path)}: corner {entry.get('name', '?')} needs name, process, vdd, "
                                    "temp and params.vddh") from None
        if corner.process not in KIT_CORNERS:
            raise CharacteriseError(f"{shown_path(path)}: corner {corner.name} has process {corner.process}, "
                                    f"not one of {', '.join(KIT_CORNERS)}")
        corners.append(corner)
    return corners


# The kit's library

@dataclass(frozen=True)
class Kit:
    name: str
    borrowed: bool  # the library of another process at the same VDD
    thresholds: dict  # e.g. slew_lower_threshold_pct_rise -> 20.0
    derate: float
    units: dict  # quantity -> the kit's text, e.g. time -> 1ns
    slews: tuple  # s
    loads: tuple  # F
    max_transition: float  # s

    def share(self, name, edge):
        return self.thresholds[f"{name}_{edge}"] / 100

    def ramp(self, slew, edge):
        """Rail-to-rail length of a straight input edge with this table slew."""
        span = self.share("slew_upper_threshold_pct", edge) - self.share("slew_lower_threshold_pct", edge)
        return slew * self.derate / span

    def scale(self, quantity):
        return unit_scale(self.units[quantity], quantity)


def unit_scale(text, quantity):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([munpf]?)[a-z]*", str(text).strip().strip('"'), re.I)
    if not match or float(match[1]) <= 0:
        raise CharacteriseError(f"the {quantity} unit {text!r} cannot be read")
    return float(match[1]) * UNITS[match[2].lower()]


def kit_path(corner, root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    folder = Path(root) / KIT_LIB_DIR
    volts = f"{corner.vdd:.2f}".replace(".", "p")
    pattern = f"sg13g2_stdcell_{KIT_CORNERS[corner.process]}_{volts}V_*.lib"
    found = sorted(glob.glob(str(folder / pattern)))
    if len(found) != 1:
        raise CharacteriseError(f"corner {corner.name}: {len(found)} kit libraries match {folder / pattern}, one expected")
    return Path(found[0])


def spread(least, greatest, count=POINTS):
    """Geometric points from least to greatest, the inner ones to four significant digits."""
    inner = [float(f"{point:.4g}") for point in np.geomspace(least, greatest, count)[1:-1]]
    return (float(least), *inner, float(greatest))


CELL_GROUP = re.compile(r"\s*cell\s*\(")


def kit_header(path):
    """The kit library's group up to its first cell, as liberty-parser reads it. Units, thresholds,
    defaults and templates all come before the cells, so the rest of the file is never read."""
    path = Path(path)
    try:
        stamp = path.stat()
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: kit library is missing") from None
    return parsed_header(str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)


@functools.lru_cache(maxsize=None)
def parsed_header(name, modified, size):
    from liberty.parser import parse_liberty

    lines = []
    try:
        with open(name, encoding="utf-8") as source:
            for line in source:
                if CELL_GROUP.match(line):
                    lines.append("}\n")
                    break
                lines.append(line)
    except UnicodeDecodeError:
        raise CharacteriseError(f"{name}: kit library cannot be read as UTF-8 text") from None
    try:
        return parse_liberty("".join(lines))
    except Exception as failure:
        first = (str(failure).strip().splitlines() or ["no message"])[0][:200]
        raise CharacteriseError(f"{name}: cannot be read as Liberty ({first})") from None


def read_kit(path, corner):
    """Thresholds, derate, units, max_transition and index ranges of a kit Liberty, checked
    against the corner's VDD."""
    path = Path(path)
    library = kit_header(path)

    def value(name, kind=float):
        found = library.get(name)
        if found is None:
            raise CharacteriseError(f"{path}: has no {name}")
        try:
            return kind(str(found).strip('"')) if kind is str else kind(found)
        except (TypeError, ValueError):
            raise CharacteriseError(f"{path}: {name} is not a number ({found})") from None

    thresholds = {f"{name}_{edge}": value(f"{name}_{edge}") for name in THRESHOLDS for edge in EDGES}
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise CharacteriseError(f"{path}: has no capacitive_load_unit (number, unit)")
    units = {quantity: value(f"{quantity}_unit", str) for quantity in ("time", "voltage", "current", "pulling_resistance", "leakage_power")}
    units["capacitive_load"] = f"{load_unit[0]}{load_unit[1]}"
    nominal = value("nom_voltage") * unit_scale(units["voltage"], "voltage")
    if abs(nominal - corner.vdd) > 1e-6:
        raise CharacteriseError(f"{path}: nom_voltage is {nominal:g} V, corner {corner.name} has {corner.vdd:g} V")

    # Range over every delay template
    slews, loads = [], []
    for template in library.get_groups("lu_table_template"):
        if (template.get("variable_1"), template.get("variable_2")) == ("input_net_transition", "total_output_net_capacitance"):
            slews += list(template.get_array("index_1").flatten())
            loads += list(template.get_array("index_2").flatten())
    if not slews or not loads:
        raise CharacteriseError(f"{path}: has no lu_table_template over input_net_transition and total_output_net_capacitance")
    if min(slews) <= 0 or min(loads) <= 0:
        raise CharacteriseError(f"{path}: a delay template index holds zero or less")

    time_scale = unit_scale(units["time"], "time")
    load_scale = unit_scale(units["capacitive_load"], "capacitive_load")
    max_transition = value("default_max_transition") * time_scale
    if max_transition <= 0:
        raise CharacteriseError(f"{path}: default_max_transition is zero or less")
    return Kit(name=str(library.args[0]).strip('"'), borrowed=corner.process not in OWN_CORNERS, thresholds=thresholds,
               derate=value("slew_derate_from_library"), units=units,
               slews=tuple(point * time_scale for point in spread(min(slews), max(slews))),
               loads=tuple(point * load_scale for point in spread(min(loads), max(loads))),
               max_transition=max_transition)


# The netlist

def subcircuit_ports(path, cell):
    """Ports of the cell's .subckt in a SPICE netlist, checked against its topology."""
    path = Path(path)
    text = read_text(path, CharacteriseError, "netlist", " (make extract writes it)")

    lines = re.sub(r"\n\+", " ", text).splitlines()
    start = [at for at, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(start) != 1:
        raise CharacteriseError(f"{shown_path(path)}: has {len(start)} .subckt {cell} lines, one expected")
    ends = [at for at in range(start[0] + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[at], re.I)]
    if not ends:
        raise CharacteriseError(f"{shown_path(path)}: .subckt {cell} has no .ends")
    if not any(re.match(r"\s*[xm]\S*\s", line, re.I) for line in lines[start[0] + 1:ends[0]]):
        raise CharacteriseError(f"{shown_path(path)}: .subckt {cell} holds no device")
    ports = tuple(word for word in lines[start[0]].split()[2:] if "=" not in word)
    wanted = topology_for(cell).ports
    if sorted(ports) != sorted(wanted):
        raise CharacteriseError(f"{shown_path(path)}: .subckt {cell} has ports {' '.join(ports)}, "
                                f"its topology has {' '.join(wanted)}")
    return ports


# The session

@dataclass(frozen=True)
class Point:
    index: int
    levels: tuple  # (pin, level) of every input at time zero
    arc: Arc = None
    slew: float = 0.0
    load: float = 0.0
    at: tuple = ()  # (slew index, load index)
    rise_at: float = 0.0  # the switching input crosses its threshold upwards here
    fall_at: float = 0.0
    starts: tuple = ()  # where its rising and its falling ramp begin
    stop: float = 0.0

    @property
    def timed(self):
        return self.arc is not None

    @property
    def raw(self):
        return f"point_{self.index}.raw"

    def describe(self):
        if not self.timed:
            return f"point {self.index}: {condition(self.levels)}"
        return f"point {self.index}: {self.arc.name}, slew {self.slew * 1e9:.4g} ns, load {self.load * 1e15:.4g} fF"


@dataclass
class Plan:
    cell: str
    corner: Corner
    kit: Kit
    netlist: Path
    ports: tuple
    points: list
    slews: tuple
    loads: tuple


def written(value):
    """A number as the deck writes it, so that checks compare what ngspice was given."""
    return float(f"{value:.9g}")


def timed_point(index, levels, arc, slew, load, at, kit, settle):
    """A point whose input rises and then falls, each edge followed by settle."""
    rise, fall = kit.ramp(slew, "rise"), kit.ramp(slew, "fall")
    before, after = kit.share("input_threshold_pct", "rise"), 1 - kit.share("input_threshold_pct", "fall")
    rise_at = written(LEAD + rise * before)
    fall_at = written(rise_at + max(rise, fall) + settle)
    starts = (written(rise_at - rise * before), written(fall_at - fall * after))
    return Point(index, levels, arc, slew, load, at, rise_at, fall_at, starts, written(fall_at + max(rise, fall) + settle))


def plan(cell, corner, kit, netlist, ports, slews=None, loads=None, settle=SETTLE, leakage=True):
    """A transient for each arc and grid point, then an operating point for each static input state."""
    slews = tuple(kit.slews if slews is None else slews)
    loads = tuple(kit.loads if loads is None else loads)
    points = []
    for arc in arcs_of(cell):
        levels = tuple((pin, dict(arc.side).get(pin, 0)) for pin in inputs_of(cell))
        for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
            points.append(timed_point(len(points), levels, arc, slew, load, (i, j), kit, settle))
    if leakage:
        for levels in states(cell):
            points.append(Point(len(points), levels, load=loads[0]))
    return Plan(cell, corner, kit, Path(netlist), ports, points, slews, loads)


def node(pin):
    return "0" if pin == GROUND else pin.lower()


def source(pin):
    return f"v_{pin.lower()}"


# Op points hold their inputs at these PWL corners.
HELD = (1e-9, 2e-9, 3e-9, 4e-9)


def source_points(plan, point, pin):
    """Five (time, volts) of an input: a rise and a fall, or a level held at the corners of the switching input."""
    high = plan.corner.volts(domain(plan.cell, pin))
    level = high * dict(point.levels)[pin]
    if not point.timed:
        return [(0.0, level), *((when, level) for when in HELD)]
    rise_start, fall_start = point.starts
    times = (0.0, rise_start, rise_start + plan.kit.ramp(point.slew, "rise"), fall_start,
             fall_start + plan.kit.ramp(point.slew, "fall"))
    levels = (0.0, 0.0, high, high, 0.0) if point.arc.pin == pin else (level,) * 5
    return list(zip(times, levels))


def pwl(plan, point, pin):
    return " ".join(f"{when:.9g} {volts:.9g}" for when, volts in source_points(plan, point, pin))


def vectors(plan, point):
    names = [f"i({source(supply)})" for supply in supplies_of(plan.cell)]
    if point.timed:
        names += [f"v({node(point.arc.pin)})", f"v({node(OUTPUT)})", f"i({source(point.arc.pin)})"]
    return names


def step(point):
    return (point.fall_at - point.rise_at) / STEPS_PER_WINDOW


def deck(plan):
    corner, first = plan.corner, plan.points[0]
    models = Path(os.environ.get("PDK_ROOT", "")) / MODEL_DIR
    lines = [
        f"* {plan.cell} at {corner.name}, {len(plan.points)} points, one analysis each",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f".include {plan.netlist.resolve()}",
    ]
    for supply in supplies_of(plan.cell):
        lines.append(f"{source(supply)} {node(supply)} 0 {corner.volts(supply):g}")
    for pin in inputs_of(plan.cell):
        lines.append(f"{source(pin)} {node(pin)} 0 pwl({pwl(plan, first, pin)})")
    lines.append(f"x0 {' '.join(node(port) for port in plan.ports)} {plan.cell}")
    lines.append(f"c_{node(OUTPUT)} {node(OUTPUT)} 0 {first.load:.9g}")

    # One analysis per point. Loads and inputs change with alter, not alterparam, because the reset
    # that alterparam needs parses the deck again, 0.05 s a point against about 0.1 s for an LSDN_X1 transient.
    lines += [".control", "set filetype=binary"]
    present = first
    for point in plan.points:
        lines.append(f"* {point.describe()}")
        if f"{point.load:.9g}" != f"{present.load:.9g}":
            lines.append(f"alter c_{node(OUTPUT)} = {point.load:.9g}")
        for pin in inputs_of(plan.cell):
            if pwl(plan, point, pin) != pwl(plan, present, pin):
                lines.append(f"alter @{source(pin)}[pwl] = [ {pwl(plan, point, pin)} ]")
        present = point
        names = " ".join(vectors(plan, point))
        lines.append(f"save {names}")
        lines.append(f"tran 1p {point.stop:.9g} 0 {step(point):.6g}" if point.timed else "op")
        lines += [f"write {point.raw} {names}", "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Running ngspice

def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    source_path = Path(root) / SPICEINIT
    try:
        text = source_path.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharacteriseError(f"{source_path}: the kit's .spiceinit is missing") from None
    (Path(folder) / ".spiceinit").write_text(text + "\nset num_threads=1\n", encoding="utf-8")


def ngspice(folder, text, label):
    """Run one deck in folder, which holds the kit's .spiceinit, and return its wall time in seconds."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    for stale in folder.glob("point_*.raw"):
        stale.unlink()
    (folder / "run.sp").write_text(text, encoding="utf-8")
    log = folder / "run.log"

    # The kit's .spiceinit finds its OSDI libraries through PDK, which may name another kit here.
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    start = time.monotonic()
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    seconds = time.monotonic() - start
    output = done.stdout + done.stderr
    log.write_text(output, encoding="utf-8")
    errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b|aborted|too small", line, re.I)]
    if done.returncode or errors:
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise CharacteriseError(f"{label}: ngspice failed ({reason}), see {shown_path(log)}")
    return seconds


def read_points(plan, folder):
    """The vectors of each point of the plan that ran in folder, by point index."""
    folder, log = Path(folder), shown_path(Path(folder) / "run.log")
    found = {}
    for point in plan.points:
        path = folder / point.raw
        if not path.exists():
            raise CharacteriseError(f"{plan.cell} at {plan.corner.name}: {point.describe()} wrote no vectors, see {log}")
        found[point.index] = read_raw(path)
        times = found[point.index].get("time")
        if point.timed and (times is None or times[-1] < point.stop * (1 - 1e-9)):
            raise CharacteriseError(f"{plan.cell} at {plan.corner.name}: {point.describe()}: the transient stopped short "
                                    f"of {point.stop * 1e9:.4g} ns, see {log}")
    return found


def simulate(plan, folder):
    """Run the plan's deck in folder and return the vectors of each point, by point index."""
    ngspice(folder, deck(plan), f"{plan.cell} at {plan.corner.name}")
    return read_points(plan, folder)


def read_raw(path):
    """Vectors of a binary ngspice raw file holding one real plot, by lower-case name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise CharacteriseError(f"{shown_path(path)}: raw file is missing") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise CharacteriseError(f"{shown_path(path)}: is not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    try:
        count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
        flags = next(line for line in header if line.startswith("Flags:")).split(":")[1].split()
        listed = header.index("Variables:")
    except (StopIteration, ValueError, IndexError):
        raise CharacteriseError(f"{shown_path(path)}: raw header cannot be read") from None
    if "complex" in flags:
        raise CharacteriseError(f"{shown_path(path)}: holds complex data")
    names = [line.split()[1].lower() for line in header[listed + 1:listed + 1 + count] if len(line.split()) >= 3]
    values = np.frombuffer(data[marker + len(b"Binary:\n"):], dtype="<f8")
    if len(names) != count or points < 1 or values.size < count * points:
        raise CharacteriseError(f"{shown_path(path)}: raw file is cut short ({values.size} of {count * points} values)")
    return dict(zip(names, values[:count * points].reshape(points, count).T))


# Measurement

@dataclass(frozen=True)
class Edge:
    delay: float
    slew: float


def crossings(times, volts, level, rising):
    """Interpolated times at which volts passes level in one direction."""
    over = (volts - level) * (1 if rising else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return times[at] + (times[at + 1] - times[at]) * over[at] / (over[at] - over[at + 1])


def clip(times, values, start, end):
    inside = (times >= start) & (times <= end)
    if np.count_nonzero(inside) < 2:
        raise CharacteriseError(f"fewer than two time points between {start * 1e9:.4g} ns and {end * 1e9:.4g} ns")
    return times[inside], values[inside]


def settled_charge(times, amperes, start, end):
    """Charge that a source delivers from start to end, less its current at end."""
    window, current = clip(times, amperes, start, end)
    current = current - current[-1]
    return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(window)))


def output_edge(times, volts, swing, rising, start, end, at, kit):
    """Delay from at, and slew, of the output edge between start and end. An output that does
    not start and end within SWITCHED of the rails is refused."""
    edge = "rise" if rising else "fall"
    window, trace = clip(times, volts, start, end)
    origin, target = (0.0, swing) if rising else (swing, 0.0)
    if abs(trace[0] - origin) > SWITCHED * swing or abs(trace[-1] - target) > SWITCHED * swing:
        raise CharacteriseError(f"the output did not switch: for a {edge} to {target:.3g} V it went from "
                                f"{trace[0]:.3g} V to {trace[-1]:.3g} V in {(end - start) * 1e9:.4g} ns")
    found = {}
    for name in ("output_threshold_pct", "slew_lower_threshold_pct", "slew_upper_threshold_pct"):
        level = swing * kit.share(name, edge)
        passed = crossings(window, trace, level, rising)
        if not passed.size:
            raise CharacteriseError(f"the output never passes {level:.3g} V on its {edge}")
        found[name] = passed[-1]
    slew = abs(found["slew_upper_threshold_pct"] - found["slew_lower_threshold_pct"]) / kit.derate
    return Edge(found["output_threshold_pct"] - at, slew)


@dataclass
class Result:
    cell: str
    corner: str
    slews: list  # s
    loads: list  # F
    tables: dict = field(default_factory=dict)  # arc -> table name -> rows by slew of entries by load (s or J)
    capacitance: dict = field(default_factory=dict)  # pin -> {rise, fall} in F
    leakage: dict = field(default_factory=dict)  # when -> W
    limit: dict = field(default_factory=dict)  # what sets max_capacitance, as Limit
    points: int = 0
    seconds: float = 0.0
    shares: dict = field(default_factory=dict)  # arc -> supply -> rise_power or fall_power -> rows (J)
    leakage_shares: dict = field(default_factory=dict)  # when -> supply -> W


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")
POWER_TABLES = ("rise_power", "fall_power")


def measure(plan, found):
    cell, corner, kit = plan.cell, plan.corner, plan.kit
    supplies, output_supply = supplies_of(cell), domain(cell, OUTPUT)
    swing = corner.volts(output_supply)
    result = Result(cell, corner.name, list(plan.slews), list(plan.loads), points=len(plan.points))
    empty = np.full((len(plan.slews), len(plan.loads)), np.nan)
    shares = {}

    def wave(name, point):
        vector = found[point.index].get(name)
        if vector is None:
            raise CharacteriseError(f"{cell} at {corner.name}: {point.describe()} has no vector {name}")
        return vector

    for point in filter(lambda point: point.timed, plan.points):
        arc, (i, j) = point.arc, point.at
        tables = result.tables.setdefault(arc.name, {name: empty.copy() for name in TABLES})
        split = shares.setdefault(arc.name, {supply: {name: empty.copy() for name in POWER_TABLES} for supply in supplies})
        times = wave("time", point)
        output, current = wave(f"v({node(OUTPUT)})", point), wave(f"i({source(arc.pin)})", point)
        windows = ((point.starts[0], point.starts[1], point.rise_at), (point.starts[1], point.stop, point.fall_at))
        for input_rises, (start, end, at) in zip((True, False), windows):
            rising = input_rises == (arc.sense == "positive_unate")
            edge = "rise" if rising else "fall"
            try:
                found_edge = output_edge(times, output, swing, rising, start, end, at, kit)
            except CharacteriseError as failure:
                raise CharacteriseError(f"{cell} at {corner.name}: {arc.name} {edge} at slew {point.slew * 1e9:.4g} ns, "
                                        f"load {point.load * 1e15:.4g} fF: {failure}") from None
            tables[f"cell_{edge}"][i, j] = found_edge.delay
            tables[f"{edge}_transition"][i, j] = found_edge.slew

            # Energy of each supply beyond its leakage, less the load's CV2 where the supply charges it
            energy = 0.0
            for supply in supplies:
                share = -corner.volts(supply) * settled_charge(times, wave(f"i({source(supply)})", point), start, end)
                if rising and supply == output_supply:
                    share -= point.load * swing ** 2
                split[supply][f"{edge}_power"][i, j] = share
                energy += share
            tables[f"{edge}_power"][i, j] = energy

            # Capacitance at the lightest load and the second slew
            if j == 0 and i == min(1, len(plan.slews) - 1):
                charge = abs(settled_charge(times, current, start, end))
                result.capacitance.setdefault(arc.pin, {})["rise" if input_rises else "fall"] = charge / corner.volts(domain(cell, arc.pin))

    for name, tables in result.tables.items():
        if any(np.isnan(values).any() for values in tables.values()):
            raise CharacteriseError(f"{cell} at {corner.name}: arc {name} has an empty table entry")
        result.tables[name] = {table: values.tolist() for table, values in tables.items()}
    result.shares = {name: {supply: {table: values.tolist() for table, values in tables.items()}
                            for supply, tables in by_supply.items()} for name, by_supply in shares.items()}

    for point in filter(lambda point: not point.timed, plan.points):
        split = {}
        for supply in supplies:
            current = found[point.index].get(f"i({source(supply)})")
            if current is None or not np.isfinite(current[0]):
                raise CharacteriseError(f"{cell} at {corner.name}: {point.describe()} has no operating point")
            split[supply] = -corner.volts(supply) * float(current[0])
        result.leakage[condition(point.levels)] = sum(split.values())
        result.leakage_shares[condition(point.levels)] = split
    return result


def characterise(cell, corner, kit, netlist, folder, say=print, **grid):
    """One ngspice session of the cell at the corner, its tables kept in folder/result.json."""
    start = time.monotonic()
    work = plan(cell, corner, kit, netlist, subcircuit_ports(netlist, cell), **grid)
    found = simulate(work, folder)
    result = measure(work, found)
    result.seconds = time.monotonic() - start

    # Keep the small result, drop the waveforms
    for point in work.points:
        (Path(folder) / point.raw).unlink(missing_ok=True)
    (Path(folder) / "result.json").write_text(json.dumps(asdict(result), indent=1), encoding="utf-8")
    say(f"{cell} at {corner.name}: {result.points} points in one ngspice session, {result.seconds:.1f} s "
        f"({shown_path(folder)})")
    return result


# max_capacitance

@dataclass(frozen=True)
class Limit:
    load: float  # F
    corner: str = ""  # empty where the kit's greatest load sets it
    arc: str = ""
    table: str = ""
    transition: float = 0.0  # s, at load
    max_transition: float = 0.0  # s, of the corner's kit


def least(values):
    """The key and value of the least entry of {key: value}."""
    if not values:
        raise CharacteriseError("no value to take the least of")
    key = min(values, key=values.get)
    return key, values[key]


def slowest(result, column):
    """(transition, arc, table) of the greatest output transition at one load index of a result."""
    found = {(arc, table): max(row[column] for row in tables[table])
             for arc, tables in result.tables.items() for table in TRANSITIONS}
    (arc, table), value = worst(found)
    return value, arc, table


def bracket(loads, transitions, limit):
    """Index of the last load before transitions, which grow with the loads, pass limit, or None
    where the last stays within it."""
    over = [at for at, value in enumerate(transitions) if value > limit]
    if not over:
        return None
    if over[0] == 0:
        raise CharacteriseError(f"the output transition is {transitions[0] * 1e9:.4g} ns at the least load, "
                                f"{loads[0] * 1e15:.4g} fF, over the kit's max_transition of {limit * 1e9:.4g} ns")
    return over[0] - 1


def interpolate(low, high, target):
    """Load at which the line through (load, transition) low and high reaches target, to four digits."""
    (least_load, least_value), (greatest_load, greatest_value) = low, high
    estimate = least_load + (greatest_load - least_load) * (target - least_value) / (greatest_value - least_value)
    return float(f"{estimate:.4g}")


def load_limit(cell, corners, kits, ranges, probe, say=print):
    """The load at which the slowest corner's output transition reaches max_transition. ranges holds
    each corner's Result at the kit's loads; probe(corner, load, step) simulates every slew at one load."""
    brackets = {}
    for corner in corners:
        result, limit = ranges[corner.name], kits[corner.name].max_transition
        transitions = [slowest(result, column)[0] for column in range(len(result.loads))]
        try:
            at = bracket(result.loads, transitions, limit)
        except CharacteriseError as failure:
            raise CharacteriseError(f"{cell} at {corner.name}: {failure}") from None
        if at is not None:
            brackets[corner.name] = ((result.loads[at], transitions[at]), (result.loads[at + 1], transitions[at + 1]))
    if not brackets:
        greatest = min(kits[corner.name].loads[-1] for corner in corners)
        say(f"{cell}: every output transition stays within max_transition up to {greatest * 1e15:.4g} fF")
        return Limit(greatest)

    # Search the slowest corner's bracket, the one that reaches max_transition at the least load
    def target(name):
        return kits[name].max_transition * (1 - (LIMIT_TOLERANCE + LIMIT_HEADROOM) / 2)

    name, load = least({name: interpolate(*found, target(name)) for name, found in brackets.items()})
    corner = next(corner for corner in corners if corner.name == name)
    limit = kits[name].max_transition
    low, high = brackets[name]
    for step in range(1, LIMIT_STEPS + 1):
        if not low[0] < load < high[0]:
            break
        value, arc, table = slowest(probe(corner, load, step), 0)
        say(f"{cell} at {name}: {table} of {arc} is {value * 1e9:.4g} ns at {load * 1e15:.4g} fF "
            f"(max_transition {limit * 1e9:.4g} ns)")
        if limit * (1 - LIMIT_TOLERANCE) <= value <= limit * (1 - LIMIT_HEADROOM):
            return Limit(load, name, arc, table, value, limit)
        if value > limit * (1 - LIMIT_HEADROOM):
            high = (load, value)
        else:
            low = (load, value)
        load = interpolate(low, high, target(name))
    raise CharacteriseError(f"{cell} at {name}: no load between {low[0] * 1e15:.4g} fF and {high[0] * 1e15:.4g} fF "
                            f"brings the output transition within {LIMIT_TOLERANCE:.1%} below max_transition "
                            f"in {LIMIT_STEPS} simulations")


def check_limit(cell, corners, kits, results, limit):
    """Refuse tables whose output transition passes max_transition at their greatest load."""
    for corner in corners:
        result = results[corner.name]
        if not math.isclose(result.loads[-1], limit.load, rel_tol=1e-12):
            raise CharacteriseError(f"{cell} at {corner.name}: the tables end at {result.loads[-1] * 1e15:.4g} fF, "
                                    f"not at max_capacitance {limit.load * 1e15:.4g} fF")
        value, arc, table = slowest(result, -1)
        if value > kits[corner.name].max_transition:
            raise CharacteriseError(f"{cell} at {corner.name}: {table} of {arc} is {value * 1e9:.4g} ns at max_capacitance "
                                    f"{limit.load * 1e15:.4g} fF, over max_transition "
                                    f"{kits[corner.name].max_transition * 1e9:.4g} ns")


def characterise_cell(cell, corners, kits, netlist, folder, sessions, say=print):
    """{corner name: Result} of one cell: the range of the kit's loads at the greatest slew, the
    search for max_capacitance, then the tables up to it. sessions runs the ngspice sessions."""
    def session(corner, where, **grid):
        return sessions.submit(characterise, cell, corner, kits[corner.name], netlist, Path(folder) / corner.name / where,
                               say, **grid)

    ranges = {corner.name: session(corner, "range", slews=kits[corner.name].slews[-1:], leakage=False) for corner in corners}
    ranges = {name: future.result() for name, future in ranges.items()}

    def probe(corner, load, step):
        return session(corner, f"limit_{step}", loads=(load,), leakage=False).result()

    limit = load_limit(cell, corners, kits, ranges, probe, say)
    least_load = min(kits[corner.name].loads[0] for corner in corners)
    loads = spread(least_load, limit.load)
    finals = {corner.name: session(corner, "", loads=loads) for corner in corners}
    results = {name: future.result() for name, future in finals.items()}
    check_limit(cell, corners, kits, results, limit)
    for result in results.values():
        result.limit = asdict(limit)
    return results


def run(cells, jobs=1, corners=None, netlist_dir=NETLIST_DIR, run_dir=RUN_DIR, say=print):
    """Characterise every cell at every corner, jobs sessions at a time. Returns
    ({corner name: [Result in the order of cells]}, {corner name: Kit})."""
    corners = corners or read_corners()
    for cell in cells:
        function_of(cell)
        arcs_of(cell)
        subcircuit_ports(Path(netlist_dir) / f"{cell}.spice", cell)
    kits = {}
    for corner in corners:
        path = kit_path(corner)
        say(f"reading the header of {path.name} for {corner.name}")
        kits[corner.name] = read_kit(path, corner)

    # Start the slowest cells first
    ordered = sorted(cells, key=lambda cell: -len(arcs_of(cell)))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as sessions, ThreadPoolExecutor(max_workers=max(1, len(cells))) as drivers:
        futures = {cell: drivers.submit(characterise_cell, cell, corners, kits, Path(netlist_dir) / f"{cell}.spice",
                                        Path(run_dir) / cell, sessions, say) for cell in ordered}
        found, failures = {}, []
        for cell in ordered:
            try:
                found[cell] = futures[cell].result()
            except EstuaryError as failure:
                failures.append(str(failure))
    if failures:
        raise CharacteriseError("; ".join(failures))
    return {corner.name: [found[cell][corner.name] for cell in cells] for corner in corners}, kits
