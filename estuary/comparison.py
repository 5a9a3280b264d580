"""Library beside the kit"""

import csv
import functools
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from estuary import liberty, template
from estuary.errors import EstuaryError
from estuary.topology import topology_for
from estuary.units import ROOT, read_text, shown_path

CONFIG = ROOT / "signoff" / "estuary.toml"
LEF_DIR = ROOT / "build" / "lef"
DOC = ROOT / "doc" / "comparison.md"
CELLS = ("LSUP_X1", "LSDN_X1", "LSUP_ISO0_X1", "ISO_AND_X1", "LSDN_CC_X1")

KIT_LEF = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"
KIT_GDS = "ihp-sg13g2/libs.ref/sg13g2_io/gds/sg13g2_io.gds"
KIT_LIB = "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LEVEL_UP = "sg13g2_LevelUp"
LEVEL_DOWN = "sg13g2_LevelDown"

# the kit buffer's simulated delay may differ from its Liberty table by this share
LIBERTY_TOLERANCE = 0.10
# a kit bench and the cell's own bench simulate one netlist, so their input capacitances agree this closely
SAME_NETLIST = 1e-3
DIGITS = 3

# LSUP_X1's bench beside sg13g2_LevelUp came first, with its own name and figure prefix
SHIFTER_BENCHES = {"LSUP_X1": ("lsup_x1_vs_kit", "lsup")}

FIGURES = ("tpd_ns", "energy_fj", "leak_nw")
WHERE = re.compile(r"^(?P<corner>[A-Za-z0-9_]+)(?: temp=(?P<temp>-?\d+(?:\.\d+)?))?(?:, (?P<statistic>[^,]+))?$")
RUN_FOLDER = re.compile(r"^(?P<corner>.+?)(?:_temp_(?P<temp>-?\d+(?:\.\d+)?))?$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
UNITS = {"ns": 1e-9, "ps": 1e-12, "pf": 1e-12, "ff": 1e-15}


class ComparisonError(EstuaryError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str
    samples: int


@dataclass(frozen=True)
class Config:
    corners: dict
    typical: Corner
    rows: dict


@dataclass(frozen=True)
class Value:
    number: float
    corner: str
    temp: float
    statistic: str = ""

    def where(self):
        text = f"{self.corner}, {temperature(self.temp)}"
        return f"{text}, {self.statistic}" if self.statistic else text


@dataclass(frozen=True)
class Kit:
    lef: Path
    gds: Path
    lib: Path


@dataclass
class CellFigures:
    cell: str
    sites: int
    area: float
    cin_ff: float
    typical: dict = field(default_factory=dict)  # figure -> Value
    worst: dict = field(default_factory=dict)  # figure -> Value
    mismatch: Value = None


@dataclass
class Beside:
    cell: str
    kit_cell: str
    bench: str
    figures: dict  # cell_tpd_ns, kit_tpd_ns, tpd_ratio and so on, with the cell's prefix as cell_
    kit_area: float
    area_ratio: float
    liberty: dict = None  # rise, fall -> ns, for the kit buffer
    liberty_difference: float = None  # the greater of the two edges


def temperature(value):
    return f"{value:g} C"


def shown(value, digits=DIGITS):
    """value to a number of significant digits, written without an exponent."""
    text = format(Decimal(f"{value:.{digits - 1}e}"), "f")
    return "0" if float(text) == 0 else text


def kit_paths(root=None):
    root = root or os.environ.get("PDK_ROOT")
    if not root:
        raise ComparisonError("PDK_ROOT is not set, so the kit's LEF, GDS and Liberty cannot be found")
    root = Path(root)
    return Kit(lef=root / KIT_LEF, gds=root / KIT_GDS, lib=root / KIT_LIB)


# Configuration

def read_toml(path):
    try:
        return tomllib.loads(read_text(path, ComparisonError, "signoff configuration"))
    except tomllib.TOMLDecodeError as failure:
        raise ComparisonError(f"{shown_path(path)}: is not valid TOML ({failure})") from None


def read_config(path=CONFIG):
    """Corners and rows of the signoff configuration and the files it includes."""
    path = Path(path)
    tables, pending = [], [path]
    while pending:
        current = pending.pop(0)
        data = read_toml(current)
        tables.append(data)
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]

    # gather the corners, whose keys the files share out, and the rows
    entries, rows = {}, {}
    for data in tables:
        for entry in data.get("corner", []):
            entries.setdefault(entry.get("name"), {}).update(entry)
        for entry in data.get("spec", []):
            rows[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("unit", ""), int(entry.get("samples", 0)))
    corners = {}
    for name, entry in entries.items():
        try:
            corners[name] = Corner(name, entry["process"], float(entry["vdd"]), float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise ComparisonError(f"{shown_path(path)}: corner {name} lacks a process, vdd or temp") from None
    typical = [corner for corner in corners.values() if corner.process == "tt"]
    if len(typical) != 1:
        raise ComparisonError(f"{shown_path(path)}: {len(typical)} corners have process tt, one expected")
    return Config(corners=corners, typical=typical[0], rows=rows)


# Signoff runs

def parse_where(text, config, source):
    match = WHERE.match(text)
    if not match or match["corner"] not in config.corners:
        raise ComparisonError(f"{source}: cannot read where {text!r} (a corner, then temp= and a statistic)")
    corner = config.corners[match["corner"]]
    temp = float(match["temp"]) if match["temp"] is not None else corner.temp
    return corner.name, temp, match["statistic"] or ""


def read_values(folder, config):
    """Values of every row in one run's spec/values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    source = shown_path(path)
    lines = read_text(path, ComparisonError, "values of a signoff sim run", " (give the --out folder of signoff sim)")
    rows = list(csv.reader(lines.splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise ComparisonError(f"{source}: the first line is not row,where,value,unit,netlist")

    # check each line and keep the rows of the configuration
    values = {}
    for number, line in enumerate(rows[1:], start=2):
        if len(line) != 5:
            raise ComparisonError(f"{source}, line {number}: {len(line)} fields, 5 expected")
        name, where, value, unit, netlist = line
        if name not in config.rows:
            raise ComparisonError(f"{source}, line {number}: row {name} is not in the configuration")
        try:
            figure = float(value)
        except ValueError:
            raise ComparisonError(f"{source}, line {number}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise ComparisonError(f"{source}, line {number}: {value} is not a finite number")
        if unit != config.rows[name].unit:
            raise ComparisonError(f"{source}, line {number}: unit {unit!r}, but row {name} is in {config.rows[name].unit!r}")
        if netlist != "layout":
            raise ComparisonError(f"{source}, line {number}: judged on the {netlist or 'unnamed'} netlist, not the extracted layout")
        corner, temp, statistic = parse_where(where, config, f"{source}, line {number}")
        values.setdefault(name, []).append(Value(figure, corner, temp, statistic))
    return values


class Runs:
    """The output folders of signoff sim runs."""

    def __init__(self, folders, config):
        if not folders:
            raise ComparisonError("no signoff sim run was given")
        self.folders = [Path(folder) for folder in folders]
        self.config = config
        self.values = {}
        for folder in self.folders:
            for name, found in read_values(folder, config).items():
                # one run may add a row's other corners or temperatures, never the same point twice
                known = {(value.corner, value.temp, value.statistic) for value in self.values.get(name, [])}
                twice = [value for value in found if (value.corner, value.temp, value.statistic) in known]
                if twice:
                    raise ComparisonError(f"row {name} has values at {twice[0].corner} and {temperature(twice[0].temp)} "
                                          "in two runs, so the table cannot choose")
                self.values.setdefault(name, []).extend(found)

    def log(self, bench, corner):
        """The log of one bench's run at a corner and its own temperature."""
        found = []
        for folder in self.folders:
            runs = folder / "spec" / bench
            for path in sorted(runs.iterdir()) if runs.is_dir() else []:
                match = RUN_FOLDER.match(path.name)
                if not (path.is_dir() and match and match["corner"] == corner.name):
                    continue
                if match["temp"] is None or float(match["temp"]) == corner.temp:
                    found.append(path)
        shown_runs = ", ".join(shown_path(folder) for folder in self.folders)
        if not found:
            raise ComparisonError(f"no run of bench {bench} at {corner.name} and {temperature(corner.temp)} in {shown_runs}")
        if len(found) > 1:
            raise ComparisonError(f"bench {bench} ran at {corner.name} in {' and '.join(shown_path(path) for path in found)}")
        for name in ("command.log", "run.log"):
            if (found[0] / name).is_file():
                return found[0] / name
        raise ComparisonError(f"{shown_path(found[0])}: holds neither command.log nor run.log")

    def folder_of(self, bench):
        """The run folder that holds the bench's typical run."""
        return self.log(bench, self.config.typical).parents[3]

    def figures(self, bench, corner, names):
        """Named figures that one run printed, each exactly once."""
        path = self.log(bench, corner)
        source = shown_path(path)
        figures = {}
        for line in read_text(path, ComparisonError, "run log").splitlines():
            match = FIGURE_LINE.match(line)
            if not match or match[1] not in names:
                continue
            if match[1] in figures:
                raise ComparisonError(f"{source}: {match[1]} is printed twice")
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise ComparisonError(f"{source}: {match[1]} is not a number ({match[2]})") from None
            if not (math.isfinite(figures[match[1]]) and figures[match[1]] > 0):
                raise ComparisonError(f"{source}: {match[1]} = {match[2]} is not a positive number")
        missing = [name for name in names if name not in figures]
        if missing:
            raise ComparisonError(f"{source}: prints no {', '.join(missing)} (the run failed or is not this bench)")
        return figures


# Areas

def outline(path, cell, what):
    """Width and height in um of a macro's SIZE."""
    return liberty.macro_outline(path, cell, ComparisonError, what)


def library_area(cell, lef_dir, site_width):
    width, height = outline(Path(lef_dir) / f"{cell}.lef", cell, "LEF")
    sites = width / site_width
    if abs(sites - round(sites)) > 1e-6:
        raise ComparisonError(f"{shown_path(Path(lef_dir) / f'{cell}.lef')}: width {width:g} um is not a whole number of "
                              f"{site_width:g} um sites")
    return round(sites), width * height


@functools.lru_cache(maxsize=None)
def read_gds(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as failure:
        raise ComparisonError(f"{shown_path(path)}: cannot be read as GDS ({str(failure).splitlines()[0]})") from None
    return layout


def gds_area(path, cell):
    """Area in um2 of the bounding box of a kit cell, which draws no boundary layer."""
    if not Path(path).is_file():
        raise ComparisonError(f"{shown_path(path)}: the kit's IO GDS is missing")
    layout = read_gds(str(path))
    found = layout.cell(cell)
    if found is None or found.bbox().empty():
        raise ComparisonError(f"{shown_path(path)}: has no drawn cell {cell}")
    box = found.dbbox()
    return box.width() * box.height()


# Kit Liberty

def unit_scale(text, source, quantity):
    match = re.fullmatch(r"(\d+(?:\.\d*)?)\s*([a-z]+)", str(text).strip().strip('"').lower())
    if not match or match[2] not in UNITS:
        raise ComparisonError(f"{source}: cannot read the {quantity} unit {text!r}")
    return float(match[1]) * UNITS[match[2]]


@functools.lru_cache(maxsize=None)
def parse_library(path, modified):
    from liberty.parser import parse_liberty

    source = shown_path(path)
    text = read_text(path, ComparisonError, "kit Liberty")
    try:
        return parse_liberty(text)
    except Exception as failure:
        first = (str(failure).strip().splitlines() or ["no message"])[0][:200]
        raise ComparisonError(f"{source}: cannot be read as Liberty ({first})") from None


def first_group(parent, kind, name, source):
    found = parent.get_groups(kind)
    if name:
        found = [group for group in found if str(group.args[0]).strip('"') == name]
    if not found:
        raise ComparisonError(f"{source}: has no {kind} {name or ''}".rstrip())
    return found[0]


def liberty_delays(path, cell, corner, slew_ns, load_ff, pin="A", output="X"):
    """cell_rise and cell_fall of a kit cell in ns at one input slew and load, interpolated bilinearly."""
    path = Path(path)
    source = shown_path(path)
    if not path.is_file():
        raise ComparisonError(f"{source}: kit Liberty is missing")
    library = parse_library(str(path), path.stat().st_mtime_ns)

    # check the library is the corner's
    try:
        voltage, temp = float(library.get("nom_voltage")), float(library.get("nom_temperature"))
    except (TypeError, ValueError):
        raise ComparisonError(f"{source}: has no nom_voltage or nom_temperature") from None
    if abs(voltage - corner.vdd) > 1e-6 or abs(temp - corner.temp) > 1e-6:
        raise ComparisonError(f"{source}: is for {voltage:g} V and {temp:g} C, not {corner.name}")
    time_scale = unit_scale(library.get("time_unit"), source, "time")
    load_unit = library.get("capacitive_load_unit")
    if not isinstance(load_unit, list) or len(load_unit) != 2:
        raise ComparisonError(f"{source}: has no capacitive_load_unit (number, unit)")
    load_scale = unit_scale(f"{load_unit[0]}{load_unit[1]}", source, "capacitance")
    templates = {str(group.args[0]).strip('"'): group for group in library.get_groups("lu_table_template")}

    # find the arc from the input to the output
    group = first_group(library, "cell", cell, source)
    timings = [timing for timing in first_group(group, "pin", output, source).get_groups("timing")
               if str(timing.get("related_pin")).strip('"') == pin]
    if len(timings) != 1:
        raise ComparisonError(f"{source}: {cell} has {len(timings)} timing groups from {pin} to {output}, one expected")

    delays = {}
    for edge in ("rise", "fall"):
        table = first_group(timings[0], f"cell_{edge}", None, source)
        name = str(table.args[0]).strip('"')
        layout = templates.get(name)
        variables = (layout.get("variable_1"), layout.get("variable_2")) if layout else None
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise ComparisonError(f"{source}: template {name} of {cell} cell_{edge} is not input_net_transition by "
                                  f"total_output_net_capacitance")
        slews = [value * time_scale * 1e9 for value in table.get_array("index_1").flatten()]
        loads = [value * load_scale * 1e15 for value in table.get_array("index_2").flatten()]
        values = table.get_array("values") * time_scale * 1e9
        if values.shape != (len(slews), len(loads)):
            raise ComparisonError(f"{source}: {cell} cell_{edge} has {values.shape} values for a "
                                  f"{len(slews)} by {len(loads)} index")
        delays[edge] = bilinear(slews, loads, values, slew_ns, load_ff, f"{source}: {cell} cell_{edge}")
    return delays


def bracket(index, point, what):
    # allow for the rounding of unit scaling at the table's ends
    slack = 1e-9 * (index[-1] - index[0])
    for low in range(len(index) - 1):
        if index[low] - slack <= point <= index[low + 1] + slack:
            return low
    raise ComparisonError(f"{what}: {point:g} lies outside the table ({index[0]:g} to {index[-1]:g})")


def bilinear(first, second, values, x, y, what):
    i = bracket(first, x, f"{what}, input transition")
    j = bracket(second, y, f"{what}, load")
    u = (x - first[i]) / (first[i + 1] - first[i])
    v = (y - second[j]) / (second[j + 1] - second[j])
    return float((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
                 + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def difference(simulated, liberty):
    return (simulated - liberty) / liberty


def check_liberty(cell, simulated, liberty):
    """The greater difference of the two edges, refused beyond LIBERTY_TOLERANCE."""
    differences = {edge: difference(simulated[edge], liberty[edge]) for edge in ("rise", "fall")}
    edge = max(differences, key=lambda name: abs(differences[name]))
    if abs(differences[edge]) > LIBERTY_TOLERANCE:
        raise ComparisonError(
            f"the kit buffer beside {cell}: its simulated {edge} delay {simulated[edge]:.4g} ns differs from its Liberty "
            f"table's {liberty[edge]:.4g} ns by {100 * differences[edge]:+.1f}%, more than "
            f"{100 * LIBERTY_TOLERANCE:g}% (check the bench's load and edges)"
        )
    return differences[edge]


# Figures

def worst(values):
    """The greatest value, the first in the file among equals."""
    return max(values, key=lambda value: value.number)


def typical_value(values, corner, what):
    found = {value.number for value in values if value.corner == corner.name and value.temp == corner.temp
             and not value.statistic}
    if not found:
        raise ComparisonError(f"{what} has no value at {corner.name} and {temperature(corner.temp)}")
    if len(found) > 1:
        raise ComparisonError(f"{what} has {len(found)} different values at {corner.name}")
    return Value(found.pop(), corner.name, corner.temp)


def cell_figures(cell, runs, config, lef_dir, site_width):
    bench = cell.lower()
    sites, area = library_area(cell, lef_dir, site_width)
    figures = CellFigures(cell=cell, sites=sites, area=area,
                          cin_ff=runs.figures(bench, config.typical, ["cin_ff"])["cin_ff"])

    # take the typical and worst value of each figure over its rows
    for name in FIGURES:
        rows = [row for row in config.rows.values() if row.figure == f"{bench}.{name}" and not row.samples]
        if not rows:
            raise ComparisonError(f"the configuration has no row on {bench}.{name}")
        values = [value for row in rows for value in runs.values.get(row.name, [])]
        if not values:
            raise ComparisonError(f"no run holds a value of {', '.join(row.name for row in rows)}")
        figures.typical[name] = typical_value(values, config.typical, f"{bench}.{name}")
        figures.worst[name] = worst(values)

    # take the worst mismatch delay where a row asks for one
    rows = [row for row in config.rows.values() if row.figure == f"{bench}.tpd_ns" and row.samples]
    if rows:
        values = [value for row in rows for value in runs.values.get(row.name, [])]
        if not values:
            raise ComparisonError(f"no run holds a value of {', '.join(row.name for row in rows)} "
                                  f"(signoff sim with --samples 0 leaves mismatch rows out)")
        figures.mismatch = worst(values)
    return figures


def shifter_of(cell):
    """The kit's shifter of the cell's direction, or None for a cell within one domain."""
    domains = dict(topology_for(cell).supplies)
    direction = (domains.get("A"), domains.get("Y"))
    return {("VDD", "VDDH"): LEVEL_UP, ("VDDH", "VDD"): LEVEL_DOWN}.get(direction)


def buffer_of(cell):
    match = re.search(r"_X(\d+)$", cell)
    if not match:
        raise ComparisonError(f"{cell}: the name gives no drive (_X1, _X2 and so on)")
    return f"sg13g2_buf_{match[1]}"


def beside(cell, kit_cell, bench, prefix, runs, config, area, cin_ff, kit, energy):
    names = [f"{prefix}_cin_ff", f"{prefix}_tpd_ns", "kit_tpd_ns", "tpd_ratio", "load_ff"]
    if energy:
        names += [f"{prefix}_energy_fj", "kit_energy_fj", "energy_ratio"]
    else:
        names += ["kit_rise_ns", "kit_fall_ns", "input_slew_ns"]
    printed = runs.figures(bench, config.typical, names)
    figures = {name.replace(f"{prefix}_", "cell_", 1) if name.startswith(f"{prefix}_") else name: value
               for name, value in printed.items()}

    # check the kit bench saw the netlist of the cell's own runs
    if abs(figures["cell_cin_ff"] - cin_ff) > SAME_NETLIST * cin_ff:
        raise ComparisonError(
            f"{bench} measured {cell}'s input capacitance as {figures['cell_cin_ff']:.6g} fF and the cell's own bench "
            f"as {cin_ff:.6g} fF, so the runs simulated different netlists (run both again on one layout)"
        )
    if energy:
        kit_area = gds_area(kit.gds, kit_cell)
        return Beside(cell, kit_cell, bench, figures, kit_area, area / kit_area)

    # compare the kit buffer with its own Liberty at the bench's slew and load
    width, height = outline(kit.lef, kit_cell, "kit's standard-cell LEF")
    kit_area = width * height
    liberty = liberty_delays(kit.lib, kit_cell, config.typical, figures["input_slew_ns"], figures["load_ff"])
    greater = check_liberty(cell, {"rise": figures["kit_rise_ns"], "fall": figures["kit_fall_ns"]}, liberty)
    return Beside(cell, kit_cell, bench, figures, kit_area, area / kit_area, liberty, greater)


def collect(cells, runs, config, lef_dir, kit, site_width):
    rows, buffers, shifters = [], [], []
    for cell in cells:
        say(f"reading the figures of {cell}")
        figures = cell_figures(cell, runs, config, lef_dir, site_width)
        rows.append(figures)
        buffer = buffer_of(cell)
        buffers.append(beside(cell, buffer, f"kit_buf_vs_{cell.lower()}", "cell", runs, config, figures.area,
                              figures.cin_ff, kit, energy=False))
        shifter = shifter_of(cell)
        if shifter:
            short = "levelup" if shifter == LEVEL_UP else "leveldown"
            bench, prefix = SHIFTER_BENCHES.get(cell, (f"kit_{short}_vs_{cell.lower()}", "cell"))
            shifters.append(beside(cell, shifter, bench, prefix, runs, config, figures.area, figures.cin_ff, kit,
                                   energy=True))
    return rows, buffers, shifters


# Document

def where(value):
    return f"{shown(value.number)} ({value.where()})"


def table(header, lines):
    text = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return text + ["| " + " | ".join(line) + " |" for line in lines]


def document(rows, buffers, shifters, config, made_by, commands):
    typical = config.typical
    text = [
        f"<!-- made by: {made_by} -->",
        "# The library beside the kit",
        "",
        "Each built cell is set here beside the nearest cells of the kit. Every simulated figure comes from the "
        "extracted netlists through `signoff sim`, and every area from a LEF or GDS. The cell figures come from "
        "each cell's own bench over the corners of the specification. Each kit cell is simulated at "
        f"{typical.name} and {temperature(typical.temp)} in one deck with the library cell, from the same input "
        "edge (100 ps from 20% to 80%) into the same load, five times the library cell's input capacitance. A "
        "ratio is the library cell's figure over the kit cell's, so a ratio below 1 favours the library.",
        "",
        "## Cells",
        "",
        "The typical figures are at the typical corner and its own temperature. A worst figure is the greatest "
        "value over the rows of the specification on that figure, given with the corner and temperature where it "
        "occurs. The mismatch delay is the greatest value of the cell's mismatch row, with the statistic that "
        "signoff names, and a cell without such a row has none. The input capacitance is that of A at the "
        "typical corner.",
        "",
    ]
    lines = []
    for row in rows:
        lines.append([
            row.cell, str(row.sites), shown(row.area),
            shown(row.typical["tpd_ns"].number), where(row.worst["tpd_ns"]),
            where(row.mismatch) if row.mismatch else "no row",
            shown(row.typical["energy_fj"].number), where(row.worst["energy_fj"]),
            shown(row.typical["leak_nw"].number), where(row.worst["leak_nw"]),
            shown(row.cin_ff),
        ])
    text += table(["Cell", "Sites", "Area (um2)", "Typical tpd (ns)", "Worst tpd (ns)", "Mismatch tpd (ns)",
                   "Typical energy (fJ)", "Worst energy (fJ)", "Typical leakage (nW)", "Worst leakage (nW)",
                   "Input capacitance (fF)"], lines)

    text += [
        "",
        "## Beside the kit buffer",
        "",
        "Each cell stands beside the kit buffer of its drive. The buffer's area is the SIZE of its macro in the "
        "kit's standard-cell LEF, and its delay is the slower of its two edges, as for the library cells.",
        "",
    ]
    text += table(["Cell", "Kit cell", "Load (fF)", "Cell tpd (ns)", "Kit tpd (ns)", "tpd ratio", "Kit area (um2)",
                   "Area ratio"],
                  [[item.cell, item.kit_cell, shown(item.figures["load_ff"]), shown(item.figures["cell_tpd_ns"]),
                    shown(item.figures["kit_tpd_ns"]), shown(item.figures["tpd_ratio"]), shown(item.kit_area),
                    shown(item.area_ratio)] for item in buffers])

    text += [
        "",
        "## Beside the kit's level shifters",
        "",
        f"Each level shifter stands beside the kit's own shifter of the same direction, {LEVEL_UP} or "
        f"{LEVEL_DOWN} from the kit's IO library. The kit draws no boundary layer in these cells, so their area "
        "is the bounding box of the cell in the kit's IO GDS, every layer included. The energy is drawn from both "
        "supplies over one rising and one falling edge of the input.",
        "",
        f"The bench leaves one device of {LEVEL_DOWN} out, the diode from VSS to its inverter's input in its "
        "secondary protection, because ngspice stops on that diode's model as the node falls to 0 V. The diode is "
        "reverse biased over the whole swing and adds about 2 fF.",
        "",
    ]
    text += table(["Cell", "Kit cell", "Load (fF)", "Cell tpd (ns)", "Kit tpd (ns)", "tpd ratio", "Cell energy (fJ)",
                   "Kit energy (fJ)", "Energy ratio", "Kit area (um2)", "Area ratio"],
                  [[item.cell, item.kit_cell, shown(item.figures["load_ff"]), shown(item.figures["cell_tpd_ns"]),
                    shown(item.figures["kit_tpd_ns"]), shown(item.figures["tpd_ratio"]),
                    shown(item.figures["cell_energy_fj"]), shown(item.figures["kit_energy_fj"]),
                    shown(item.figures["energy_ratio"]), shown(item.kit_area), shown(item.area_ratio)]
                   for item in shifters])

    text += [
        "",
        "## The kit buffer against its Liberty",
        "",
        "The kit buffer's delay of each edge is compared with the kit's own Liberty table of the typical corner, "
        "interpolated bilinearly in input transition and load. The page is not written when either edge differs "
        f"by more than {100 * LIBERTY_TOLERANCE:g}%, as a wrong load or a swapped edge would make it.",
        "",
    ]
    lines = []
    for item in buffers:
        figures = item.figures
        lines.append([item.cell, item.kit_cell, shown(figures["load_ff"]), shown(figures["input_slew_ns"]),
                      shown(figures["kit_rise_ns"]), shown(item.liberty["rise"]), shown(figures["kit_fall_ns"]),
                      shown(item.liberty["fall"]), shown(100 * item.liberty_difference)])
    text += table(["Beside", "Kit cell", "Load (fF)", "Input slew (ns)", "Rise (ns)", "Rise, Liberty (ns)",
                   "Fall (ns)", "Fall, Liberty (ns)", "Greater difference (%)"], lines)

    text += [
        "",
        "## Remaking this page",
        "",
        "Run the cells' own benches at every corner and the kit benches at the typical corner, then the writer:",
        "",
        "```",
        *commands,
        "```",
        "",
        "Both runs must simulate the same layout. The writer stops when a kit bench measures a cell's input "
        f"capacitance more than {100 * SAME_NETLIST:g}% away from the cell's own bench.",
    ]
    return "\n".join(text) + "\n"


def say(line):
    print(f"estuary: {line}", flush=True)


def write(folders, cells=CELLS, to=DOC, lef_dir=LEF_DIR, config_path=CONFIG, kit=None, site_width=None):
    """Read the runs, the LEF and the kit, and write the comparison page."""
    config = read_config(config_path)
    kit = kit or kit_paths()
    if site_width is None:
        site_width = template.read().value("site.width")
    for folder in folders:
        say(f"reading {shown_path(Path(folder) / 'spec' / 'values.csv')}")
    runs = Runs(folders, config)
    rows, buffers, shifters = collect(cells, runs, config, lef_dir, kit, site_width)

    # name the command and what it read
    shown_runs = " ".join(shown_path(folder) for folder in folders)
    command = f"python -m estuary comparison {shown_runs}"
    if tuple(cells) != CELLS:
        command += f" --cells {' '.join(cells)}"
    if Path(lef_dir).resolve() != LEF_DIR.resolve():
        command += f" --lef {shown_path(lef_dir)}"
    if Path(to).resolve() != DOC.resolve():
        command += f" --to {shown_path(to)}"
    read = " and ".join(shown_path(folder) for folder in folders)
    made_by = f"{command}, from the signoff sim runs in {read} and the LEF in {shown_path(lef_dir)}"
    own = [cell.lower() for cell in cells]
    kit_benches = [item.bench for item in buffers + shifters]
    commands = [
        f"signoff sim {shown_path(config_path)} {' '.join(own)} --out {shown_path(runs.folder_of(own[0]))}",
        f"signoff sim {shown_path(config_path)} {' '.join(kit_benches)} --corner {config.typical.name} "
        f"--at temp={config.typical.temp:g} --out {shown_path(runs.folder_of(kit_benches[0]))}",
        command,
    ]
    text = document(rows, buffers, shifters, config, made_by, commands)
    Path(to).parent.mkdir(parents=True, exist_ok=True)
    Path(to).write_text(text, encoding="utf-8")
    say(f"wrote {shown_path(to)} ({len(rows)} cells, {len(buffers)} beside the kit buffer, "
        f"{len(shifters)} beside a kit shifter)")
    return text


def run(arguments):
    write(arguments.runs, tuple(arguments.cells or CELLS), arguments.to or DOC, arguments.lef or LEF_DIR)
