"""Timing and power characterisation"""

import glob
import itertools
import json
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
UNITS = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# An output edge counts when it starts and ends within this share of its swing from the rails.
SWITCHED = 0.1

# Quiet time before the first input edge, and room after the longest input edge for the
# slowest output edge to settle. The slowest is LSDN_X1's rise at slow and 300 fF, whose
# delay and transition add up to 31 ns.
LEAD = 1e-9
SETTLE = 120e-9

OPTIONS = "method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-16 trtol=1 klu seed=1"
STEPS_PER_WINDOW = 400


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


def read_kit(path, corner):
    """Thresholds, derate, units and index ranges of a kit Liberty, checked against the corner's VDD."""
    from liberty.parser import parse_liberty

    path = Path(path)
    try:
        library = parse_liberty(path.read_text(encoding="utf-8"))
    except FileNotFoundError:
        raise CharacteriseError(f"{path}: kit library is missing") from None
    except Exception as failure:
        first = (str(failure).strip().splitlines() or ["no message"])[0][:200]
        raise CharacteriseError(f"{path}: cannot be read as Liberty ({first})") from None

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
    return Kit(name=str(library.args[0]).strip('"'), borrowed=corner.process not in OWN_CORNERS, thresholds=thresholds,
               derate=value("slew_derate_from_library"), units=units,
               slews=tuple(point * time_scale for point in spread(min(slews), max(slews))),
               loads=tuple(point * load_scale for point in spread(min(loads), max(loads))))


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


# The deck

@dataclass(frozen=True)
class Copy:
    index: int
    levels: tuple  # (pin, level) at time zero
    arc: Arc = None
    slew: float = 0.0
    load: float = 0.0
    at: tuple = ()  # (slew index, load index)

    @property
    def timed(self):
        return self.arc is not None


@dataclass
class Plan:
    cell: str
    corner: Corner
    kit: Kit
    netlist: Path
    ports: tuple
    copies: list
    slews: tuple
    loads: tuple
    rise_at: float  # every switching input crosses its threshold upwards here
    fall_at: float
    starts: tuple  # the earliest start of any input ramp near rise_at and near fall_at
    stop: float


def plan(cell, corner, kit, netlist, ports, slews=None, loads=None, settle=SETTLE):
    """One copy of the cell for each arc and grid point, and one for each static input state."""
    slews = tuple(kit.slews if slews is None else slews)
    loads = tuple(kit.loads if loads is None else loads)
    copies = []
    for arc in arcs_of(cell):
        levels = tuple((pin, dict(arc.side).get(pin, 0)) for pin in inputs_of(cell))
        for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads)):
            copies.append(Copy(len(copies), levels, arc, slew, load, (i, j)))
    for levels in states(cell):
        copies.append(Copy(len(copies), levels, load=loads[0]))

    # Line up every input edge on one instant, so the short time steps are shared.
    longest = max(kit.ramp(slew, edge) for slew in slews for edge in EDGES)
    rise_at = LEAD + longest * kit.share("input_threshold_pct", "rise")
    fall_at = rise_at + longest + settle
    starts = (rise_at - longest * kit.share("input_threshold_pct", "rise"),
              fall_at - longest * (1 - kit.share("input_threshold_pct", "fall")))
    return Plan(cell, corner, kit, Path(netlist), ports, copies, slews, loads, rise_at, fall_at, starts,
                fall_at + longest + settle)


def node(pin, index):
    return f"{pin.lower()}_{index}"


def source_points(plan, copy, pin):
    """(time, volts) of an input: held, or a rise through rise_at and a fall through fall_at."""
    high = plan.corner.volts(domain(plan.cell, pin))
    if not copy.timed or copy.arc.pin != pin:
        return [(0.0, high * dict(copy.levels)[pin])]
    kit = plan.kit
    rise, fall = kit.ramp(copy.slew, "rise"), kit.ramp(copy.slew, "fall")
    rise_start = plan.rise_at - rise * kit.share("input_threshold_pct", "rise")
    fall_start = plan.fall_at - fall * (1 - kit.share("input_threshold_pct", "fall"))
    return [(0.0, 0.0), (rise_start, 0.0), (rise_start + rise, high), (fall_start, high), (fall_start + fall, 0.0)]


def vectors(plan, copy):
    names = [f"i(v{node(supply, copy.index)})" for supply in supplies_of(plan.cell)]
    if copy.timed:
        names += [f"v({node(copy.arc.pin, copy.index)})", f"v({node(OUTPUT, copy.index)})", f"i(v{node(copy.arc.pin, copy.index)})"]
    return names


def deck(plan, raw_op, raw_tran):
    corner = plan.corner
    models = Path(os.environ.get("PDK_ROOT", "")) / MODEL_DIR
    lines = [
        f"* {plan.cell} at {corner.name}, {len(plan.copies)} copies",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".temp {corner.temp:g}",
        f".option {OPTIONS}",
        f".include {plan.netlist.resolve()}",
    ]
    for copy in plan.copies:
        if copy.timed:
            lines.append(f"* copy {copy.index}: {copy.arc.name}, slew {copy.slew * 1e9:.4g} ns, load {copy.load * 1e15:.4g} fF")
        else:
            lines.append(f"* copy {copy.index}: {condition(copy.levels)}")
        for supply in supplies_of(plan.cell):
            lines.append(f"v{node(supply, copy.index)} {node(supply, copy.index)} 0 {corner.volts(supply):g}")
        for pin in inputs_of(plan.cell):
            points = " ".join(f"{when:.9g} {volts:.9g}" for when, volts in source_points(plan, copy, pin))
            lines.append(f"v{node(pin, copy.index)} {node(pin, copy.index)} 0 pwl({points})")
        nets = ["0" if port == GROUND else node(port, copy.index) for port in plan.ports]
        lines.append(f"x{copy.index} {' '.join(nets)} {plan.cell}")
        lines.append(f"c{node(OUTPUT, copy.index)} {node(OUTPUT, copy.index)} 0 {copy.load:.9g}")

    static = [name for copy in plan.copies if not copy.timed for name in vectors(plan, copy)]
    timed = [name for copy in plan.copies if copy.timed for name in vectors(plan, copy)]
    longest_step = (plan.fall_at - plan.rise_at) / STEPS_PER_WINDOW
    lines += [
        ".control",
        "set filetype=binary",
        f"save {' '.join(static + timed)}",
        "op",
        f"write {raw_op} {' '.join(static)}",
        f"tran 1p {plan.stop:.9g} 0 {longest_step:.6g}",
        f"write {raw_tran} {' '.join(timed)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Running ngspice

def spiceinit(folder):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CharacteriseError("PDK_ROOT is not set")
    source = Path(root) / SPICEINIT
    try:
        text = source.read_text(encoding="utf-8")
    except FileNotFoundError:
        raise CharacteriseError(f"{source}: the kit's .spiceinit is missing") from None
    (Path(folder) / ".spiceinit").write_text(text + "\nset num_threads=1\n", encoding="utf-8")


def simulate(plan, folder):
    """Run the plan's deck in folder and return (operating point, transient) vectors."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    raw_op, raw_tran, log = folder / "op.raw", folder / "tran.raw", folder / "run.log"
    for stale in (raw_op, raw_tran):
        stale.unlink(missing_ok=True)
    (folder / "run.sp").write_text(deck(plan, raw_op.name, raw_tran.name), encoding="utf-8")

    # The kit's .spiceinit finds its OSDI libraries through PDK, which may name another kit here.
    environment = {**os.environ, "PDK": "ihp-sg13g2"}
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on PATH") from None
    output = done.stdout + done.stderr
    log.write_text(output, encoding="utf-8")
    errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b|aborted|too small", line, re.I)]
    if done.returncode or errors or not raw_op.exists() or not raw_tran.exists():
        reason = errors[0] if errors else f"exit {done.returncode}"
        raise CharacteriseError(f"{plan.cell} at {plan.corner.name}: ngspice failed ({reason}), see {shown_path(log)}")
    op, tran = read_raw(raw_op), read_raw(raw_tran)
    if "time" not in tran or tran["time"][-1] < plan.stop * (1 - 1e-9):
        raise CharacteriseError(f"{plan.cell} at {plan.corner.name}: the transient stopped short of "
                                f"{plan.stop * 1e9:.4g} ns, see {shown_path(log)}")
    return op, tran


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
    copies: int = 0
    seconds: float = 0.0


TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")


def measure(plan, op, tran):
    cell, corner, kit = plan.cell, plan.corner, plan.kit
    swing = corner.volts(domain(cell, OUTPUT))
    result = Result(cell, corner.name, list(plan.slews), list(plan.loads), copies=len(plan.copies))
    times = tran["time"]
    windows = ((plan.starts[0], plan.starts[1], plan.rise_at), (plan.starts[1], plan.stop, plan.fall_at))
    empty = np.full((len(plan.slews), len(plan.loads)), np.nan)

    def wave(name, copy):
        found = tran.get(name)
        if found is None:
            raise CharacteriseError(f"{cell} at {corner.name}: copy {copy.index} has no vector {name}")
        return found

    for copy in filter(lambda copy: copy.timed, plan.copies):
        arc, (i, j) = copy.arc, copy.at
        tables = result.tables.setdefault(arc.name, {name: empty.copy() for name in TABLES})
        output, source = wave(f"v({node(OUTPUT, copy.index)})", copy), wave(f"i(v{node(arc.pin, copy.index)})", copy)
        for input_rises, (start, end, at) in zip((True, False), windows):
            rising = input_rises == (arc.sense == "positive_unate")
            edge = "rise" if rising else "fall"
            try:
                found = output_edge(times, output, swing, rising, start, end, at, kit)
            except CharacteriseError as failure:
                raise CharacteriseError(f"{cell} at {corner.name}: {arc.name} {edge} at slew {copy.slew * 1e9:.4g} ns, "
                                        f"load {copy.load * 1e15:.4g} fF: {failure}") from None
            tables[f"cell_{edge}"][i, j] = found.delay
            tables[f"{edge}_transition"][i, j] = found.slew

            # Energy beyond leakage, less the load's CV2 where the supply charges it
            energy = -sum(corner.volts(supply) * settled_charge(times, wave(f"i(v{node(supply, copy.index)})", copy), start, end)
                          for supply in supplies_of(cell))
            tables[f"{edge}_power"][i, j] = energy - (copy.load * swing ** 2 if rising else 0.0)

            # Capacitance at the lightest load and the second slew
            if j == 0 and i == min(1, len(plan.slews) - 1):
                charge = abs(settled_charge(times, source, start, end))
                result.capacitance.setdefault(arc.pin, {})["rise" if input_rises else "fall"] = charge / corner.volts(domain(cell, arc.pin))

    for name, tables in result.tables.items():
        if any(np.isnan(values).any() for values in tables.values()):
            raise CharacteriseError(f"{cell} at {corner.name}: arc {name} has an empty table entry")
        result.tables[name] = {table: values.tolist() for table, values in tables.items()}

    for copy in filter(lambda copy: not copy.timed, plan.copies):
        power = 0.0
        for supply in supplies_of(cell):
            current = op.get(f"i(v{node(supply, copy.index)})")
            if current is None or not np.isfinite(current[0]):
                raise CharacteriseError(f"{cell} at {corner.name}: copy {copy.index} has no operating point")
            power -= corner.volts(supply) * float(current[0])
        result.leakage[condition(copy.levels)] = power
    return result


def characterise(cell, corner, kit, netlist, folder, say=print, **grid):
    """One ngspice session of the cell at the corner, its tables kept in folder/result.json."""
    start = time.monotonic()
    work = plan(cell, corner, kit, netlist, subcircuit_ports(netlist, cell), **grid)
    op, tran = simulate(work, folder)
    result = measure(work, op, tran)
    result.seconds = time.monotonic() - start

    # Keep the small result, drop the waveforms
    (Path(folder) / "tran.raw").unlink(missing_ok=True)
    (Path(folder) / "result.json").write_text(json.dumps(asdict(result), indent=1), encoding="utf-8")
    say(f"{cell} at {corner.name}: {result.copies} copies in one ngspice session, {result.seconds:.1f} s")
    return result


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
        say(f"reading {path.name} for {corner.name}")
        kits[corner.name] = read_kit(path, corner)

    def one(pair):
        cell, corner = pair
        return characterise(cell, corner, kits[corner.name], Path(netlist_dir) / f"{cell}.spice",
                            Path(run_dir) / cell / corner.name, say)

    # Run the slowest cells first
    pairs = [(cell, corner) for cell in cells for corner in corners]
    pairs.sort(key=lambda pair: -len(arcs_of(pair[0])))
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pair: pool.submit(one, pair) for pair in pairs}
    results, failures = {}, []
    for pair, future in futures.items():
        try:
            results[pair] = future.result()
        except EstuaryError as failure:
            failures.append(str(failure))
    if failures:
        raise CharacteriseError("; ".join(failures))
    return {corner.name: [results[cell, corner] for cell in cells] for corner in corners}, kits
