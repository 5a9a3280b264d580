"""Cell datasheets"""

import csv
import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from estuary import comparison, layers, liberty, report, template, verilog
from estuary.comparison import Runs, Value, temperature
from estuary.errors import EstuaryError
from estuary.layout import GDS_DIR
from estuary.units import ROOT, read_text, shown_path

CONFIG = comparison.CONFIG
LIB_DIR = ROOT / "lib"
LEF_DIR = comparison.LEF_DIR
TO = ROOT / "doc" / "datasheets"

# Required power sequence, one row for each group of cells
POWER_SEQUENCE = (
    (("LSUP_X1", "LSUP_X2", "LSUP_X4"),
     "VDD up before VDDH, VDDH down before VDD, and VDD never off while VDDH is on"),
    (("LSUP_ISO0_X1",),
     "as LSUP_X1, except that VDD may go off while VDDH stays on when ISO is asserted before VDD falls and held "
     "high by an always-on source until VDD is back (rows vdd_off, met for the nominal devices). Under local "
     "mismatch a cell can lose its state while VDD is off and draw far more from VDDH than "
     "lsup_iso0_x1_vdd_off_leak allows until VDD returns, although Y stays near 0 V"),
    (("LSUP_ISO1_X1",),
     "as LSUP_X1, except that VDD may go off while VDDH stays on when ISO is asserted before VDD falls and held "
     "high by an always-on source until VDD is back (rows vdd_off)"),
    (("LSDN_X1", "LSDN_X2", "LSDN_CC_X1"),
     "none for safety. Y is undefined while either supply is off, and the down-direction study measures the "
     "current drawn then"),
    (("LSDN_ISO0_X1",), "ISO asserted whenever VDDH is below its range, which holds Y low"),
    (("ISO_AND_X1", "ISO_OR_X1"), "VDD only"),
)

DATA_PIN = "A"
OUTPUT_PIN = "Y"
ENABLE_PIN = "ISO"
# the benches drive A with this edge, from 20% to 80% as the Liberty measures a transition
INPUT_TRANSITION_NS = 0.10
LIMIT_BYTES = 100_000

ISOLATION_FIGURES = ("clamp_pct", "iso_leak_nw", "powerup_pct", "vdd_off_pct", "vdd_off_leak_nw")
SCHEMATIC_NETLIST = "schematic"
STATISTIC = re.compile(r"\bof (\d+) samples\b")
MADE_BY = re.compile(r"made by:\s*(.+?)\s*(?:\*/|-->)?\s*$")

LAYOUT_HEIGHT_PX = 520
LABEL_UM = 0.45
PLOT_INCHES = (6.4, 2.6)
PLOT_DPI = 100
PLOT_FONT_PT = 8


class DatasheetError(EstuaryError):
    pass


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    unit: str
    maximum: float = None
    minimum: float = None
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    corners: tuple = ()
    temps: tuple = ()  # empty for each corner's own temperature

    def text(self):
        parts = []
        if self.minimum is not None:
            parts.append(f"at least {self.minimum:g}")
        if self.maximum is not None:
            parts.append(f"at most {self.maximum:g}")
        shown_limit = " and ".join(parts) + (f" {self.unit}" if self.unit else "")
        return f"{shown_limit} (stretch)" if self.stretch else shown_limit


@dataclass
class Pin:
    name: str
    direction: str
    domain: str
    capacitance_ff: float = None
    max_capacitance_ff: float = None


@dataclass
class LibertyCell:
    path: Path
    corner: object
    made_by: str
    area: float
    kind: str
    function: str
    pins: list
    clamped: str = None  # the level that ISO holds Y at
    loads: list = field(default_factory=list)  # fF
    curves: dict = field(default_factory=dict)  # cell_rise and so on -> ns at each load


@dataclass
class Beside:
    cell: str
    sites: object
    width: float
    height: float
    area: float
    tpd_ns: float = None


def shown(value):
    """Three significant digits, with a power of ten below 0.001."""
    if value != 0 and abs(value) < 1e-3:
        mantissa, exponent = f"{value:.2e}".split("e")
        return f"{mantissa}e{int(exponent)}"
    return comparison.shown(value)


# Configuration

def spec_limits(path=CONFIG):
    """Every spec row of the configuration and the files it includes, with its bound and reach."""
    pending, found = [Path(path)], {}
    while pending:
        data = comparison.read_toml(pending.pop(0))
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
        for entry in data.get("spec", []):
            reach = entry.get("at", {}).get("temp", [])
            found[entry["name"]] = Limit(
                name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                maximum=entry.get("max"), minimum=entry.get("min"), stretch=bool(entry.get("stretch", False)),
                samples=int(entry.get("samples", 0)), statistic=entry.get("statistic", ""),
                corners=tuple(entry.get("corners", ())),
                temps=tuple(float(value) for value in (reach if isinstance(reach, list) else [reach])))
    return found


def rows_of(cell, limits):
    """The rows whose bench is the cell's own or named after it, such as lsup_iso0_x1_power."""
    own = cell.lower()
    found = []
    for limit in limits.values():
        bench = limit.figure.split(".")[0]

        # leave out the area rows, which signoff sim does not report
        if bench == cell:
            continue
        if bench == own or bench.startswith(f"{own}_"):
            found.append(limit)
    if not found:
        raise DatasheetError(f"the configuration has no row on the benches of {cell}")
    return found


def sequence_of(cell):
    for cells, sequence in POWER_SEQUENCE:
        if cell in cells:
            return sequence
    raise DatasheetError(f"{cell} has no row in the power sequence table (estuary/datasheet.py)")


def short(corner):
    return corner.split("_")[0]


def corner_order(config):
    names = [config.typical.name] + [name for name in config.corners if name != config.typical.name]
    return {name: position for position, name in enumerate(names)}


# Schematic runs

def schematic_values(folder, config):
    """Values of every row in a schematic run's spec/values.csv, which the extracted reader refuses."""
    path = Path(folder) / "spec" / "values.csv"
    source = shown_path(path)
    lines = read_text(path, DatasheetError, "values of a signoff sim --schematic run",
                      " (give the --out folder of signoff sim --schematic)")
    rows = list(csv.reader(lines.splitlines()))
    if not rows or rows[0] != ["row", "where", "value", "unit", "netlist"]:
        raise DatasheetError(f"{source}: the first line is not row,where,value,unit,netlist")
    values = {}
    for number, line in enumerate(rows[1:], start=2):
        at = f"{source}, line {number}"
        if len(line) != 5:
            raise DatasheetError(f"{at}: {len(line)} fields, 5 expected")
        name, where, value, unit, netlist = line
        if name not in config.rows:
            raise DatasheetError(f"{at}: row {name} is not in the configuration")
        if netlist != SCHEMATIC_NETLIST:
            raise DatasheetError(f"{at}: judged on the {netlist or 'unnamed'} netlist, not the schematic")
        if unit != config.rows[name].unit:
            raise DatasheetError(f"{at}: unit {unit!r}, but row {name} is in {config.rows[name].unit!r}")
        try:
            figure = float(value)
        except ValueError:
            raise DatasheetError(f"{at}: {value!r} is not a number") from None
        if not math.isfinite(figure):
            raise DatasheetError(f"{at}: {value} is not a finite number")
        corner, temp, statistic = comparison.parse_where(where, config, at)
        values.setdefault(name, []).append(Value(figure, corner, temp, statistic))
    return values


class SchematicRuns:
    """The --out folders of schematic runs and the values of their rows."""

    def __init__(self, folders, config):
        self.folders = [Path(folder) for folder in folders]
        self.values = {}
        for folder in self.folders:
            for name, found in schematic_values(folder, config).items():
                if name in self.values:
                    raise DatasheetError(f"row {name} has schematic values in two runs, so the page cannot choose")
                self.values[name] = found


# Figures

def expected_points(limit, config):
    corners = limit.corners or tuple(config.corners)
    points = []
    for name in corners:
        if name not in config.corners:
            raise DatasheetError(f"row {limit.name} names corner {name}, which the configuration lacks")
        for temp in limit.temps or (config.corners[name].temp,):
            points.append((name, temp))
    return points


def row_values(limit, runs, config):
    """The row's value at each point where it runs, keyed by (corner, temperature)."""
    found = runs.values.get(limit.name, [])
    if not found:
        hint = " (signoff sim with --samples 0 leaves mismatch rows out)" if limit.samples else ""
        raise DatasheetError(f"no run holds a value of row {limit.name}; run bench "
                             f"{limit.figure.split('.')[0]}{hint}")
    grouped = {}
    for value in found:
        grouped.setdefault((value.corner, value.temp), []).append(value)

    # a mismatch row may give two values at a point, such as the mean less and plus three sigma
    values = {}
    for (corner, temp), group in grouped.items():
        if len(group) > (2 if limit.samples else 1):
            raise DatasheetError(f"row {limit.name} has {len(group)} values at {corner} and {temperature(temp)}")
        if limit.samples:
            for value in group:
                sample_count(limit, value)
        values[(corner, temp)] = tuple(sorted(group, key=lambda value: value.number)) if limit.samples else group[0]
    for corner, temp in expected_points(limit, config):
        if (corner, temp) not in values and not limit.stretch:
            raise DatasheetError(f"row {limit.name} has no value at {corner} and {temperature(temp)}, where it runs")
    return values


def sample_count(limit, value):
    match = STATISTIC.search(value.statistic)
    if not match:
        raise DatasheetError(f"row {limit.name} at {value.corner}: cannot read a sample count from {value.statistic!r}")
    if int(match[1]) != limit.samples:
        raise DatasheetError(f"row {limit.name} at {value.corner}: {match[1]} samples, but the configuration asks "
                             f"for {limit.samples}")
    return limit.samples


def typical_of(values, config):
    typical = config.typical
    value = values.get((typical.name, typical.temp))
    return value if isinstance(value, Value) and not value.statistic else None


def slow_corner(config):
    found = [corner for corner in config.corners.values() if corner.process == "ss"]
    if len(found) != 1:
        raise DatasheetError(f"{len(found)} corners have process ss, one expected")
    return found[0]


def colder_and_slower(limits, values, cell, config):
    """The slow corner's delay at -40 C where it exceeds the delay at 125 C."""
    slow = slow_corner(config)
    bench = cell.lower()
    for limit in limits:
        if limit.figure != f"{bench}.tpd_ns" or limit.samples:
            continue
        cold, hot = values[limit.name].get((slow.name, -40.0)), values[limit.name].get((slow.name, slow.temp))
        if cold and hot and cold.number > hot.number:
            return slow, cold, hot
    return slow, None, None


# Liberty

def made_by(path, what):
    lines = read_text(path, DatasheetError, what).splitlines()
    match = MADE_BY.search(lines[0]) if lines else None
    if not match:
        raise DatasheetError(f"{shown_path(path)}: the first line does not say which command made it (made by:)")
    return match[1]


def number_of(group, key, where):
    value = verilog.single(group, key, where)
    if value is None:
        raise DatasheetError(f"{where}: has no {key}")
    try:
        found = float(verilog.plain(value) if not isinstance(value, (int, float)) else value)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: {key} {value!r} is not a number") from None
    if not math.isfinite(found):
        raise DatasheetError(f"{where}: {key} {value!r} is not a finite number")
    return found


def clamp_level(function, pins, where):
    """"low" or "high", the level of Y while ISO is high, or None for a cell without ISO."""
    if ENABLE_PIN not in pins:
        return None
    import sympy

    _, boolean_functions, _, _ = verilog.liberty_modules()
    parsed = boolean_functions.parse_boolean_function(function)
    held = parsed.subs({sympy.Symbol(ENABLE_PIN): True})
    if held not in (sympy.true, sympy.false):
        raise DatasheetError(f"{where}: Y = {function} does not hold Y at one level while {ENABLE_PIN} is high")
    return "high" if held is sympy.true else "low"


def read_liberty(cell, corner, folder):
    path = liberty.path_for(corner, folder)
    library = verilog.read_library(path)
    name = shown_path(path)
    if verilog.plain(library.args[0]) != liberty.library_name(corner):
        raise DatasheetError(f"{name}: library {verilog.plain(library.args[0])} is not that of corner {corner.name}")
    group = verilog.find_cell(library, cell, name)
    where = f"{name}: cell {cell}"
    ns = verilog.time_unit(library, name)
    pf = verilog.capacitance_unit(library)
    if pf is None:
        raise DatasheetError(f"{name}: has no capacitive_load_unit in pF or fF")
    voltages = {}
    for entry in library.get_attributes("voltage_map"):
        try:
            voltages[verilog.plain(entry[0])] = float(entry[1])
        except (IndexError, TypeError, ValueError):
            raise DatasheetError(f"{name}: voltage_map {entry!r} is not a name and a voltage") from None

    # name the kind of cell
    shifter = verilog.plain(verilog.single(group, "is_level_shifter", where, "false")) == "true"
    isolation = verilog.plain(verilog.single(group, "is_isolation_cell", where, "false")) == "true"
    direction = verilog.plain(verilog.single(group, "level_shifter_type", where, ""))
    if shifter and direction not in ("LH", "HL"):
        raise DatasheetError(f"{where}: level_shifter_type {direction or 'missing'}, LH or HL expected")
    kinds = []
    if shifter:
        kinds.append({"LH": "a level shifter up", "HL": "a level shifter down"}[direction])
    if isolation:
        kinds.append("an isolation cell")
    kind = " and ".join(kinds) or "a cell"

    # collect the signal pins, then the supplies
    signals = verilog.pins_of(group, where)
    if DATA_PIN not in signals or OUTPUT_PIN not in signals:
        raise DatasheetError(f"{where}: needs pins {DATA_PIN} and {OUTPUT_PIN}")
    pins = []
    for pin, (direction_of, pin_group) in signals.items():
        at = f"{where} pin {pin}"
        domain = verilog.plain(verilog.single(pin_group, "related_power_pin", at, ""))
        if domain not in voltages:
            raise DatasheetError(f"{at}: related_power_pin {domain or 'missing'} is not in the voltage_map")
        entry = Pin(pin, direction_of, domain)
        if direction_of == "input":
            entry.capacitance_ff = number_of(pin_group, "capacitance", at) * pf * 1e3
        else:
            entry.max_capacitance_ff = number_of(pin_group, "max_capacitance", at) * pf * 1e3
        pins.append(entry)
    for supply in group.get_groups("pg_pin"):
        supply_name = verilog.plain(supply.args[0])
        pg_type = verilog.plain(verilog.single(supply, "pg_type", f"{where} pg_pin {supply_name}", ""))
        if supply_name not in voltages:
            raise DatasheetError(f"{where}: pg_pin {supply_name} is not in the voltage_map")
        role = {"primary_power": "power", "primary_ground": "ground"}.get(pg_type)
        if role is None:
            raise DatasheetError(f"{where}: pg_pin {supply_name} has pg_type {pg_type or 'missing'}")
        pins.append(Pin(supply_name, role, f"{voltages[supply_name]:g} V"))
    function = verilog.single(signals[OUTPUT_PIN][1], "function", f"{where} pin {OUTPUT_PIN}")
    if function is None:
        raise DatasheetError(f"{where} pin {OUTPUT_PIN}: has no function")
    shown_function, _ = verilog.boolean(verilog.plain(function), {"not": "!", "and": " & ", "or": " | ", "xor": " ^ "},
                                        tuple(signals), f"{where} pin {OUTPUT_PIN} function")
    found = LibertyCell(path=path, corner=corner, made_by=made_by(path, "Liberty"),
                        area=number_of(group, "area", where), kind=kind, function=shown_function, pins=pins,
                        clamped=clamp_level(verilog.plain(function), signals, f"{where} pin {OUTPUT_PIN}"))
    found.loads, found.curves = arc_tables(signals[OUTPUT_PIN][1], library, ns, pf, where)
    return found


def arc_tables(output, library, ns, pf, where):
    """Delay and transition of the arc from A at INPUT_TRANSITION_NS, at each load of its tables."""
    timings = [timing for timing in output.get_groups("timing")
               if verilog.plain(verilog.single(timing, "related_pin", where, "")) == DATA_PIN]
    if len(timings) != 1:
        raise DatasheetError(f"{where}: {len(timings)} timing groups from {DATA_PIN} to {OUTPUT_PIN}, one expected")
    known = verilog.templates(library)
    loads, curves = None, {}
    for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        at = f"{where} arc {DATA_PIN} -> {OUTPUT_PIN} {kind}"
        tables = timings[0].get_groups(kind)
        if len(tables) != 1:
            raise DatasheetError(f"{at}: {len(tables)} tables, one expected")
        table = tables[0]
        shape = known.get(verilog.plain(table.args[0])) if table.args else None
        variables = tuple(verilog.plain(verilog.single(shape, f"variable_{n}", at, "")) for n in (1, 2)) if shape else ()
        if variables != ("input_net_transition", "total_output_net_capacitance"):
            raise DatasheetError(f"{at}: is not a table of input_net_transition by total_output_net_capacitance")
        slews = [value * ns for value in verilog.index(table, shape, 1, at)]
        own_loads = [value * pf * 1e3 for value in verilog.index(table, shape, 2, at)]
        if not table.get_attributes("values"):
            raise DatasheetError(f"{at}: has no values")
        values = verilog.numbers(table.get_attributes("values")[0], at)
        if len(values) != len(slews) or any(len(line) != len(own_loads) for line in values):
            raise DatasheetError(f"{at}: values do not fill the {len(slews)} by {len(own_loads)} index")
        if loads is not None and own_loads != loads:
            raise DatasheetError(f"{at}: loads differ from the arc's other tables")
        loads = own_loads
        scaled = [[entry * ns for entry in line] for line in values]
        try:
            curves[kind] = [comparison.bilinear(slews, loads, scaled, INPUT_TRANSITION_NS, load, at) for load in loads]
        except comparison.ComparisonError as failure:
            raise DatasheetError(str(failure)) from None
    return loads, curves


# Layout

def lef_size(cell, lef_dir, site_width):
    path = Path(lef_dir) / f"{cell}.lef"
    sites, _ = comparison.library_area(cell, lef_dir, site_width)
    width, height = comparison.outline(path, cell, "LEF")
    return path, sites, width, height


def check_drawing(cell, gds_dir, width, height, lef_path):
    """The GDS boundary must be the LEF's SIZE, or the picture shows another drawing."""
    drawn_width, drawn_height = report.area(cell, Path(gds_dir))
    if abs(drawn_width - width) > 1e-6 or abs(drawn_height - height) > 1e-6:
        raise DatasheetError(f"{shown_path(Path(gds_dir) / f'{cell}.gds')}: {cell} is {drawn_width:g} by "
                             f"{drawn_height:g} um, but {shown_path(lef_path)} gives {width:g} by {height:g} um, so "
                             f"the two come from different drawings")


def render_layout(cell, gds, pins, target):
    """A PNG of the cell as drawn, in the kit's layer colours, with every pin label."""
    import klayout.db as db
    import klayout.lay as lay

    properties = layers.properties_path()
    if not properties.is_file():
        raise DatasheetError(f"{properties}: the kit's layer properties are missing")
    layout = db.Layout(True)
    try:
        layout.read(str(gds))
    except RuntimeError as failure:
        raise DatasheetError(f"{shown_path(gds)}: cannot be read as GDS ({str(failure).splitlines()[0]})") from None
    top = layout.cell(cell)
    if top is None:
        raise DatasheetError(f"{shown_path(gds)}: has no cell {cell}")

    # enlarge and centre the labels on their pins
    labelled = set()
    for index in layout.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                text = shape.text
                labelled.add(text.string)
                text.size = round(LABEL_UM / layout.dbu)
                text.halign = db.HAlign.HAlignCenter
                text.valign = db.VAlign.VAlignCenter
                shape.text = text
    missing = [pin for pin in pins if pin not in labelled]
    if missing:
        raise DatasheetError(f"{shown_path(gds)}: {cell} has no label for pin {', '.join(missing)}, so the picture "
                             f"cannot name it")

    # draw with the kit's layer properties
    view = lay.LayoutView()
    settings = {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "true", "text-font": "2",
                "text-color": "#000000", "apply-text-trans": "true", "text-lazy-rendering": "false"}
    for key, value in settings.items():
        view.set_config(key, value)
    shown_index = view.show_layout(layout, True)
    view.select_cell(top.cell_index(), shown_index)
    try:
        view.load_layer_props(str(properties))
    except RuntimeError as failure:
        raise DatasheetError(f"{properties}: cannot be read as layer properties ({str(failure).splitlines()[0]})") from None
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    width = max(1, round(LAYOUT_HEIGHT_PX * box.width() / box.height()))
    view.save_image_with_options(str(target), width, LAYOUT_HEIGHT_PX, 0, 0, 0, db.DBox(), False)
    return check_image(target)


def check_image(path):
    size = Path(path).stat().st_size
    if size >= LIMIT_BYTES:
        raise DatasheetError(f"{shown_path(path)}: {size} bytes, not under the {LIMIT_BYTES} bytes a page picture may take")
    return size


# Plot

def plot_load(tables, max_capacitance_ff, target):
    """Delay and transition of A to Y against load, one line for each edge and corner."""
    try:
        import matplotlib
    except ImportError as missing:
        raise DatasheetError(f"the plot needs matplotlib ({missing}); run make packages") from None
    matplotlib.use("Agg")
    from matplotlib import pyplot

    style = {"font.family": "DejaVu Sans", "font.size": PLOT_FONT_PT, "axes.linewidth": 0.6, "lines.linewidth": 1.2}
    with matplotlib.rc_context(style):
        figure, axes = pyplot.subplots(1, 2, figsize=PLOT_INCHES, dpi=PLOT_DPI)
        colours = ("#1f5fa8", "#c0392b")
        for axis, (title, kinds) in zip(axes, (("Delay (ns)", ("cell_rise", "cell_fall")),
                                               ("Output transition (ns)", ("rise_transition", "fall_transition")))):
            for colour, found in zip(colours, tables):
                for kind, dash in zip(kinds, ("-", "--")):
                    edge = "rise" if "rise" in kind else "fall"
                    axis.plot(found.loads, found.curves[kind], dash, color=colour, marker="o", markersize=2.5,
                              label=f"{short(found.corner.name)} {edge}")
            axis.axvline(max_capacitance_ff, color="#555555", linestyle=":", linewidth=1.0, label="max_capacitance")
            axis.set_xscale("log")
            axis.set_xlabel("Load on Y (fF)")
            axis.set_ylabel(title)
            axis.grid(True, which="major", linewidth=0.3, color="#cccccc")
        axes[0].legend(loc="upper left", frameon=False, fontsize=PLOT_FONT_PT - 1)
        figure.tight_layout()
        figure.savefig(target, dpi=PLOT_DPI, metadata={"Software": None})
        pyplot.close(figure)
    return check_image(target)


# Page

def command_line(cells, runs, schematic_runs, kit_run, lib_dir, lef_dir, gds_dir, to):
    parts = ["python -m estuary datasheet", *cells, "--runs", *(shown_path(folder) for folder in runs)]
    if schematic_runs:
        parts += ["--schematic-runs", *(shown_path(folder) for folder in schematic_runs)]
    if kit_run:
        parts += ["--kit", shown_path(kit_run)]
    for option, given, default in (("--lib", lib_dir, LIB_DIR), ("--lef", lef_dir, LEF_DIR), ("--gds", gds_dir, GDS_DIR)):
        if Path(given).resolve() != Path(default).resolve():
            parts += [option, shown_path(given)]
    parts += ["--to", shown_path(to)]
    return " ".join(parts)


@dataclass
class Sheet:
    cell: str
    typical: LibertyCell
    slow: LibertyCell
    sites: int
    width: float
    height: float
    area: float
    lef_path: Path
    gds_path: Path
    kit: list
    limits: list
    values: dict  # row -> {(corner, temp): Value, or a tuple of them for a mismatch row}
    schematic: dict  # row -> the schematic's Value at the typical corner
    cold: tuple
    benches: list
    site_name: str
    site_width: float
    load_ff: float = None
    kit_tpd_cell: float = None


def specification_lines(sheet, limits, config):
    """One line per row, one column per corner and temperature where any of the rows runs."""
    order = corner_order(config)
    typical = (config.typical.name, config.typical.temp)
    points = sorted({key for limit in limits for key in sheet.values[limit.name]},
                    key=lambda key: (order[key[0]], key != typical, key[1]))
    columns = [(point, False) for point in points]
    if sheet.schematic and typical in points:
        columns.insert(points.index(typical) + 1, (typical, True))
    header = ["Row", "Limit"] + [f"{short(corner)} {temperature(temp)}" + (" schematic" if schematic else "")
                                 for (corner, temp), schematic in columns]
    lines = []
    for limit in limits:
        values = sheet.values[limit.name]
        cells = []
        for point, schematic in columns:
            found = sheet.schematic.get(limit.name) if schematic else values.get(point)
            if isinstance(found, tuple):
                cells.append(" to ".join(shown(value.number) for value in found))
            elif found is not None:
                cells.append(shown(found.number))
            elif not schematic and limit.stretch and point in expected_points(limit, config):
                cells.append("no value")
            else:
                cells.append("")
        shown_limit = limit.text()
        if limit.samples:
            shown_limit += f", {limit.statistic} of {limit.samples} samples"
        lines.append([limit.name, shown_limit] + cells)
    return comparison.table(header, lines)


def document(sheet, config, made_by, sources):
    cell = sheet.typical
    name = sheet.cell
    text = [f"<!-- made by: {made_by} -->", f"# {name}", ""]

    # function and pins
    domains = {pin.name: pin.domain for pin in cell.pins}
    if domains[DATA_PIN] == domains[OUTPUT_PIN]:
        reach = f"A and Y are both in the {domains[DATA_PIN]} domain."
    else:
        reach = f"A is in the {domains[DATA_PIN]} domain and Y in the {domains[OUTPUT_PIN]} domain."
    intro = f"{name} is {cell.kind}, with Y = {cell.function}. {reach}"
    if cell.clamped:
        intro += f" While {ENABLE_PIN} is high, Y is held {cell.clamped}."
    intro += f" The capacitances and supply voltages below are those of the Liberty at {cell.corner.name}."
    text += [intro, ""]
    lines = []
    for pin in cell.pins:
        if pin.capacitance_ff is not None:
            capacitance = shown(pin.capacitance_ff)
        elif pin.max_capacitance_ff is not None:
            capacitance = f"at most {shown(pin.max_capacitance_ff)} (max_capacitance)"
        else:
            capacitance = ""
        lines.append([pin.name, pin.direction, pin.domain, capacitance])
    text += comparison.table(["Pin", "Direction", "Domain", "Capacitance (fF)"], lines)

    text += ["", "## Power sequence", "", f"> {sequence_of(name)}", ""]

    # layout beside the kit
    text += ["## Layout", "", f"![{name} as drawn, with its pin labels]({name}_layout.png)", ""]
    lines = [[name, str(sheet.sites), f"{shown(sheet.width)} x {shown(sheet.height)}", shown(sheet.area)]]
    for item in sheet.kit:
        sites = str(item.sites) if item.sites is not None else "IO cell"
        lines.append([item.cell, sites, f"{shown(item.width)} x {shown(item.height)}", shown(item.area)])
    header = ["Cell", "Sites", "Size (um)", "Area (um2)"]
    if sheet.load_ff is not None:
        header.append("Typical tpd (ns)")
        lines[0].append(shown(sheet.kit_tpd_cell))
        for line, item in zip(lines[1:], sheet.kit):
            line.append(shown(item.tpd_ns))
    text += comparison.table(header, lines)
    note = (f"The kit buffer's size is the SIZE of its macro in the kit's LEF. Sites are counted in steps of "
            f"{sheet.site_width:g} um, the width of both {sheet.site_name} and the kit's CoreSite.")
    if any(item.sites is None for item in sheet.kit):
        note += " The kit's level shifter is an IO cell whose GDS draws no boundary, so its size is its bounding box."
    if sheet.load_ff is not None:
        note += (f" Each delay is the slower edge at {config.typical.name}, with the kit cell in one deck beside {name} "
                 f"and both driving the same load of {shown(sheet.load_ff)} fF.")
    text += ["", note, ""]

    # specification rows
    main = [limit for limit in sheet.limits if limit.figure.split(".")[1] not in ISOLATION_FIGURES]
    text += ["## Specification after extraction", ""]
    text += specification_lines(sheet, main, config)
    about = [f"The columns are the corners {', '.join(config.corners)} at each temperature where a row runs, on the "
             "extracted netlist."]
    if sheet.schematic:
        about.append("The schematic column holds the same row on the schematic. Its devices take their diffusion "
                     "from the model (pre_layout=1), while the extracted devices carry their drawn diffusion "
                     "(pre_layout=0) and the wiring's resistance and capacitance, so the two differ.")
    if any(limit.samples for limit in main):
        about.append("The mismatch rows draw their samples with fixed seeds.")
    if any(limit.statistic == "3sigma" for limit in main):
        about.append("A 3sigma row gives the mean less and plus three sigma.")
    slow, cold, hot = sheet.cold
    if cold:
        about.append(f"At {short(slow.name)}, {name} is slower at -40 C than at {temperature(slow.temp)}, the "
                     f"temperature of the slow Liberty. Its tpd_ns is {shown(cold.number)} ns cold against "
                     f"{shown(hot.number)} ns.")
    text += ["", " ".join(about), ""]

    # Liberty against load
    text += ["## Delay and transition against load", "",
             f"![{name} delay and output transition against load]({name}_load.png)", "",
             f"The plot gives the arc from A to Y in the Liberty at {cell.corner.name} and {sheet.slow.corner.name}, "
             f"at an input transition of {INPUT_TRANSITION_NS:g} ns, interpolated between the table's columns. "
             f"The dotted line marks max_capacitance, {shown(cell_max(cell))} fF.", ""]

    # clamp and power-down rows of an isolation cell
    isolation = [limit for limit in sheet.limits if limit.figure.split(".")[1] in ISOLATION_FIGURES]
    if isolation:
        figures = {limit.figure.split(".")[1] for limit in isolation}
        about = []
        if figures & {"clamp_pct", "iso_leak_nw"}:
            about.append("With ISO high, clamp_pct is the distance of Y from its clamp level as a share of Y's "
                         "supply, and iso_leak_nw is the power drawn meanwhile, with ISO at VDD's level. ISO's "
                         "high level must be no lower than VDD's and within VDD's range. From a source below "
                         "VDD, the PMOS that ISO drives does not turn fully off, and the cell can draw more than "
                         "its iso_leak row allows.")
        if figures & {"powerup_pct", "vdd_off_pct", "vdd_off_leak_nw"}:
            about.append("The power-down rows come from a bench of their own. It ramps VDDH with VDD at 0 V "
                         "(powerup_pct), and it removes VDD while VDDH stays on and an always-on source holds ISO "
                         "high (vdd_off_pct, vdd_off_leak_nw).")
        text += ["## Clamp and power-down", ""]
        text += specification_lines(sheet, isolation, config)
        text += ["", " ".join(about), ""]

    text += ["## Sources", ""]
    text += comparison.table(["Figures", "Read from", "Made by"], sources)
    return "\n".join(text) + "\n"


def cell_max(cell):
    return next(pin.max_capacitance_ff for pin in cell.pins if pin.name == OUTPUT_PIN)


def say(line):
    print(f"estuary: {line}", flush=True)


def benches_of(limits):
    return sorted({limit.figure.split(".")[0] for limit in limits})


def build(cell, config, limits, runs, schematic_runs, kit_runs, kit, lib_dir, lef_dir, gds_dir, site_width,
          site_name=None):
    say(f"reading the sources of {cell}")
    site_name = site_name or template.read().value("site.name")
    sequence_of(cell)
    own = rows_of(cell, limits)
    values = {limit.name: row_values(limit, runs, config) for limit in own}

    # Liberty at the typical and the slow corner
    typical = read_liberty(cell, config.typical, lib_dir)
    slow = read_liberty(cell, slow_corner(config), lib_dir)
    if cell_max(typical) != cell_max(slow):
        raise DatasheetError(f"{cell}: max_capacitance is {shown(cell_max(typical))} fF in {shown_path(typical.path)} "
                             f"but {shown(cell_max(slow))} fF in {shown_path(slow.path)}")

    # LEF size against the Liberty area and the drawing
    lef_path, sites, width, height = lef_size(cell, lef_dir, site_width)
    area = width * height
    for found in (typical, slow):
        if abs(found.area - area) > 1e-3 * area:
            raise DatasheetError(f"{shown_path(found.path)}: {cell} has area {found.area:g} um2, but "
                                 f"{shown_path(lef_path)} gives {area:g} um2, so the Liberty was characterised on "
                                 f"another drawing")
    gds_path = Path(gds_dir) / f"{cell}.gds"
    check_drawing(cell, gds_dir, width, height, lef_path)

    # the schematic's value of every row that has one at the typical corner
    bench = cell.lower()
    cin_ff = runs.figures(bench, config.typical, ["cin_ff"])["cin_ff"]
    schematic = {}
    if schematic_runs is not None:
        for limit in own:
            if typical_of(values[limit.name], config) is None:
                continue
            found = {(value.corner, value.temp): value for value in schematic_runs.values.get(limit.name, [])}
            schematic[limit.name] = typical_of(found, config)
            if schematic[limit.name] is None:
                raise DatasheetError(f"no schematic run holds a value of row {limit.name} at {config.typical.name}")

    # kit cells beside it
    beside = []
    load_ff = None
    kit_tpd_cell = None
    buffer = comparison.buffer_of(cell)
    width_buffer, height_buffer = comparison.outline(kit.lef, buffer, "kit's standard-cell LEF")
    sites_buffer = width_buffer / site_width
    if abs(sites_buffer - round(sites_buffer)) > 1e-6:
        raise DatasheetError(f"{shown_path(kit.lef)}: {buffer} is {width_buffer:g} um wide, not a whole number of sites")
    beside.append(Beside(buffer, round(sites_buffer), width_buffer, height_buffer, width_buffer * height_buffer))
    shifter = comparison.shifter_of(cell)
    if shifter:
        shifter_area = comparison.gds_area(kit.gds, shifter)
        box = comparison.read_gds(str(kit.gds)).cell(shifter).dbbox()
        beside.append(Beside(shifter, None, box.width(), box.height(), shifter_area))
    if kit_runs is not None:
        found = comparison.beside(cell, buffer, f"kit_buf_vs_{bench}", "cell", kit_runs, config, area, cin_ff, kit,
                                  energy=False)
        beside[0].tpd_ns = found.figures["kit_tpd_ns"]
        load_ff, kit_tpd_cell = found.figures["load_ff"], found.figures["cell_tpd_ns"]
        if shifter:
            short_name = "levelup" if shifter == comparison.LEVEL_UP else "leveldown"
            kit_bench, prefix = comparison.SHIFTER_BENCHES.get(cell, (f"kit_{short_name}_vs_{bench}", "cell"))
            found = comparison.beside(cell, shifter, kit_bench, prefix, kit_runs, config, area, cin_ff, kit,
                                      energy=True)
            if abs(found.figures["load_ff"] - load_ff) > comparison.SAME_NETLIST * load_ff:
                raise DatasheetError(f"{kit_bench} drove {found.figures['load_ff']:g} fF and kit_buf_vs_{bench} "
                                     f"{load_ff:g} fF, so their delays do not share a load")
            beside[1].tpd_ns = found.figures["kit_tpd_ns"]

    sheet = Sheet(cell=cell, typical=typical, slow=slow, sites=sites, width=width, height=height, area=area,
                  lef_path=lef_path, gds_path=gds_path, kit=beside, load_ff=load_ff, limits=own, values=values,
                  schematic=schematic, cold=colder_and_slower(own, values, cell, config), benches=benches_of(own),
                  site_name=site_name, site_width=site_width, kit_tpd_cell=kit_tpd_cell)
    return sheet


def kit_shown(path):
    root = os.environ.get("PDK_ROOT")
    try:
        return f"$PDK_ROOT/{Path(path).relative_to(root)}" if root else shown_path(path)
    except ValueError:
        return shown_path(path)


def sources_of(sheet, runs, schematic_runs, kit_runs, kit, config_path, config):
    config_name = shown_path(config_path)
    benches = " ".join(sheet.benches)
    run_folders = " and ".join(shown_path(folder) for folder in runs.folders)
    lines = [["Specification rows", f"{run_folders} (spec/values.csv)",
              f"`signoff sim {config_name} {benches} --out {shown_path(runs.folders[0])}`"]]
    if schematic_runs is not None:
        folders = " and ".join(shown_path(folder) for folder in schematic_runs.folders)
        lines.append(["Schematic column", f"{folders} (spec/values.csv)",
                      f"`signoff sim {config_name} {benches} --schematic --corner {config.typical.name} --samples 0 "
                      f"--out {shown_path(schematic_runs.folders[0])}`"])
    if sheet.typical.made_by == sheet.slow.made_by:
        lines.append(["Pins, delay plot", f"{shown_path(sheet.typical.path)} and {shown_path(sheet.slow.path)}",
                      f"`{sheet.typical.made_by}`"])
    else:
        for found in (sheet.typical, sheet.slow):
            lines.append([f"Pins, delay plot ({short(found.corner.name)})", shown_path(found.path),
                          f"`{found.made_by}`"])
    lines.append(["Sites and size", shown_path(sheet.lef_path), f"`{made_by(sheet.lef_path, 'LEF')}`"])
    lines.append(["Layout picture", shown_path(sheet.gds_path),
                  f"`python -m estuary layout {sheet.cell}`, drawn with the kit's sg13g2.lyp"])
    kit_files = [kit_shown(kit.lef)] + ([kit_shown(kit.gds)] if len(sheet.kit) > 1 else [])
    lines.append(["Kit cells' size", " and ".join(kit_files), "the kit"])
    if kit_runs is not None:
        kit_benches = [f"kit_buf_vs_{sheet.cell.lower()}"]
        if len(sheet.kit) > 1:
            shifter = sheet.kit[1].cell
            short_name = "levelup" if shifter == comparison.LEVEL_UP else "leveldown"
            kit_benches.append(comparison.SHIFTER_BENCHES.get(sheet.cell, (f"kit_{short_name}_vs_{sheet.cell.lower()}",))[0])
        lines.append(["Typical tpd beside the kit", f"{shown_path(kit_runs.folders[0])} (run logs)",
                      f"`signoff sim {config_name} {' '.join(kit_benches)} --corner "
                      f"{config.typical.name} --at temp={config.typical.temp:g} --out {shown_path(kit_runs.folders[0])}`"])
    return lines


def write(cells, runs, schematic_runs=None, kit_run=None, to=TO, lib_dir=LIB_DIR, lef_dir=LEF_DIR, gds_dir=GDS_DIR,
          config_path=CONFIG, kit=None, site_width=None):
    """Read every source of each cell, then write its page and pictures."""
    config = comparison.read_config(config_path)
    limits = spec_limits(config_path)
    site_name = template.read().value("site.name")
    if site_width is None:
        site_width = template.read().value("site.width")
    kit = kit or comparison.kit_paths()
    for folder in runs:
        say(f"reading {shown_path(Path(folder) / 'spec' / 'values.csv')}")
    extracted = Runs(runs, config)
    schematic = None
    if schematic_runs:
        for folder in schematic_runs:
            say(f"reading {shown_path(Path(folder) / 'spec' / 'values.csv')}")
        schematic = SchematicRuns(schematic_runs, config)
    kit_runs = None
    if kit_run:
        say(f"reading the kit benches in {shown_path(kit_run)}")
        kit_runs = Runs([kit_run], config)

    sheets = [build(cell, config, limits, extracted, schematic, kit_runs, kit, lib_dir, lef_dir, gds_dir, site_width,
                    site_name) for cell in cells]

    # write only once every cell has read cleanly
    to = Path(to)
    to.mkdir(parents=True, exist_ok=True)
    made_by_line = command_line(cells, runs, schematic_runs, kit_run, lib_dir, lef_dir, gds_dir, to)
    written = []
    for sheet in sheets:
        pins = [pin.name for pin in sheet.typical.pins]
        drawn = render_layout(sheet.cell, sheet.gds_path, pins, to / f"{sheet.cell}_layout.png")
        plotted = plot_load((sheet.typical, sheet.slow), cell_max(sheet.typical),
                            to / f"{sheet.cell}_load.png")
        sources = sources_of(sheet, extracted, schematic, kit_runs, kit, config_path, config)
        text = document(sheet, config, made_by_line, sources)
        page = to / f"{sheet.cell}.md"
        page.write_text(text, encoding="utf-8")
        say(f"wrote {shown_path(page)} ({len(text.splitlines())} lines), {sheet.cell}_layout.png ({drawn} bytes) "
            f"and {sheet.cell}_load.png ({plotted} bytes)")
        written.append(page)
    return written


def run(arguments):
    write(arguments.cells, arguments.runs, arguments.schematic_runs, arguments.kit, arguments.to or TO,
          arguments.lib or LIB_DIR, arguments.lef or LEF_DIR, arguments.gds or GDS_DIR)
