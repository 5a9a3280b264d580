"""Verilog models from Liberty"""

import math
from dataclasses import dataclass
from pathlib import Path

from estuary.errors import EstuaryError
from estuary.units import ROOT, read_text, shown_path

TYPICAL_LIB = ROOT / "lib" / "estuary_typ_1p20V_3p30V_25C.lib"
DEFAULT_DIR = ROOT / "build" / "verilog"
TIMESCALE = "1ns/10ps"

TIME_UNITS = {"fs": 1e-15, "ps": 1e-12, "ns": 1e-9, "us": 1e-6, "ms": 1e-3, "s": 1.0}
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0, "nf": 1e3}
COMBINATIONAL = ("combinational", None)

# Operators for the function (assign) and for a path condition (if)
FUNCTION = {"not": "~", "and": " & ", "or": " | ", "xor": " ^ "}
CONDITION = {"not": "!", "and": " && ", "or": " || ", "xor": " ^ "}


@dataclass(frozen=True)
class Arc:
    source: str
    target: str
    condition: object  # Verilog expression, None for an unconditional path
    rise: float  # ns
    fall: float  # ns
    otherwise: bool = False  # the arc without `when` beside conditional ones


@dataclass(frozen=True)
class Model:
    cell: str
    outputs: tuple
    inputs: tuple
    supplies: tuple
    functions: tuple  # (output, Verilog expression)
    arcs: tuple
    point: str  # where in each table the delays were read


def command(cell, lib):
    return f"python -m estuary verilog {cell} --lib {shown_path(lib)}"


def liberty_modules():
    try:
        from lark.exceptions import LarkError
        from liberty import boolean_functions, parser, types
    except ImportError as missing:
        raise EstuaryError(f"the Liberty reader is not installed ({missing}); pip install liberty-parser==0.0.29") from None
    return parser, boolean_functions, types, LarkError


def read_library(path):
    parser, _, _, _ = liberty_modules()
    name = shown_path(path)
    source = read_text(path, EstuaryError)

    # Catch every parser failure because liberty-parser raises assertions and lexer errors as well as its own
    try:
        library = parser.parse_liberty(source)
    except parser.ExceptionWithLineNum as failure:
        raise EstuaryError(f"{name}: is not valid Liberty (line {failure.line_num + 1}, {failure.e!r})") from None
    except Exception as failure:
        raise EstuaryError(f"{name}: is not valid Liberty ({type(failure).__name__}: {failure})") from None
    if library.group_name != "library":
        raise EstuaryError(f"{name}: top group is {library.group_name}, not library")
    return library


def plain(value):
    """An attribute value as text, quoted or not."""
    _, _, types, _ = liberty_modules()
    return str(value.value if isinstance(value, types.EscapedString) else value).strip()


def single(group, key, where, default=None):
    values = group.get_attributes(key)
    if len(values) > 1:
        raise EstuaryError(f"{where}: {key} is given {len(values)} times")
    return values[0] if values else default


def unit(text, units, where):
    shown = text.replace(" ", "")
    for suffix in sorted(units, key=len, reverse=True):
        if shown.lower().endswith(suffix):
            number = shown[: -len(suffix)]
            try:
                return float(number or 1) * units[suffix]
            except ValueError:
                break
    raise EstuaryError(f"{where}: unit {text!r} is not understood")


def time_unit(library, where):
    value = single(library, "time_unit", where)
    if value is None:
        raise EstuaryError(f"{where}: library has no time_unit")
    return unit(plain(value), TIME_UNITS, f"{where}: time_unit") / TIME_UNITS["ns"]


def capacitance_unit(library):
    """pF per library unit, or None when the library gives none."""
    value = library.get_attributes("capacitive_load_unit")
    if not value or not isinstance(value[0], list) or len(value[0]) != 2:
        return None
    scale, name = value[0]
    factor = CAPACITANCE_UNITS.get(plain(name).lower())
    return None if factor is None else float(scale) * factor


def numbers(values, where):
    """Rows of floats from a Liberty values or index attribute."""
    rows = []
    for row in values:
        entries = plain(row).replace("\\\n", "").split(",")
        parsed = []
        for entry in entries:
            try:
                number = float(entry)
            except ValueError:
                raise EstuaryError(f"{where}: entry {entry.strip()!r} is not a number") from None
            if not math.isfinite(number):
                raise EstuaryError(f"{where}: entry {entry.strip()!r} is not a finite number")
            parsed.append(number)
        rows.append(parsed)
    return rows


def templates(library):
    found = {}
    for group in library.groups:
        if group.group_name.endswith("_template") and group.args:
            found[plain(group.args[0])] = group
    return found


def index(table, template, number, where):
    for group in (table, template):
        if group is not None and group.get_attributes(f"index_{number}"):
            return numbers(group.get_attributes(f"index_{number}")[0], f"{where} index_{number}")[0]
    return None


def middle_entry(timing, kind, library, where):
    """The entry at the middle of each index (the lower one of an even count) and its index values."""
    tables = timing.get_groups(kind)
    if not tables:
        raise EstuaryError(f"{where}: no {kind} table")
    if len(tables) > 1:
        raise EstuaryError(f"{where}: {len(tables)} {kind} tables")
    table = tables[0]
    where = f"{where} {kind}"
    if not table.get_attributes("values"):
        raise EstuaryError(f"{where}: no values")
    rows = numbers(table.get_attributes("values")[0], where)

    # Find the axes from the table or its template
    template_name = plain(table.args[0]) if table.args else "scalar"
    template = templates(library).get(template_name)
    if template is None and template_name != "scalar":
        raise EstuaryError(f"{where}: template {template_name} is not in the library")
    variables = ["", ""] if template is None else [plain(single(template, f"variable_{n}", where, "")) for n in (1, 2)]
    axes = [index(table, template, n, where) for n in (1, 2)]
    if template is not None and template.get_attributes("variable_3"):
        raise EstuaryError(f"{where}: three-dimensional tables are not supported")

    # Match the values to the axes
    if axes[0] is None and axes[1] is not None:
        raise EstuaryError(f"{where}: index_2 without index_1")
    if axes[0] is None:
        expected = (1, 1)
    elif axes[1] is None:
        expected = (1, len(axes[0]))
    else:
        expected = (len(axes[0]), len(axes[1]))
    shape = (len(rows), len(rows[0]))
    if any(len(row) != shape[1] for row in rows) or shape != expected:
        counts = ", ".join(str(len(row)) for row in rows)
        raise EstuaryError(f"{where}: values have rows of {counts} entries, the index asks for {expected[0]} rows of {expected[1]}")

    row, column = (shape[0] - 1) // 2, (shape[1] - 1) // 2
    at = []
    if axes[1] is None and axes[0] is not None:
        at.append((variables[0] or "index_1", axes[0][column]))
    elif axes[0] is not None:
        at.append((variables[0] or "index_1", axes[0][row]))
        at.append((variables[1] or "index_2", axes[1][column]))
    return rows[row][column], tuple(at)


def expression(node, operators, pins, where):
    """Verilog text of a sympy boolean from liberty-parser."""
    import sympy
    from sympy.logic import boolalg

    def operand(argument):
        shown = expression(argument, operators, pins, where)
        return f"({shown})" if isinstance(argument, (boolalg.And, boolalg.Or, boolalg.Xor)) else shown

    if isinstance(node, sympy.Symbol):
        if node.name not in pins:
            raise EstuaryError(f"{where}: {node.name} is not an input pin of the cell")
        return node.name
    if node is sympy.true:
        return "1'b1"
    if node is sympy.false:
        return "1'b0"
    if isinstance(node, boolalg.Not):
        return operators["not"] + operand(node.args[0])
    joins = {boolalg.And: "and", boolalg.Or: "or", boolalg.Xor: "xor"}
    for kind, name in joins.items():
        if isinstance(node, kind):
            ordered = sorted(node.args, key=sympy.default_sort_key)
            return operators[name].join(operand(argument) for argument in ordered)
    raise EstuaryError(f"{where}: {node} has an operator the Verilog writer does not know")


def boolean(text, operators, pins, where):
    _, boolean_functions, _, LarkError = liberty_modules()
    try:
        parsed = boolean_functions.parse_boolean_function(text)
    except LarkError as failure:
        first = str(failure).splitlines()[0]
        raise EstuaryError(f"{where}: {text!r} is not a Liberty expression ({first})") from None
    return expression(parsed, operators, pins, where), {symbol.name for symbol in getattr(parsed, "free_symbols", ())}


def find_cell(library, cell, name):
    cells = [group for group in library.get_groups("cell") if group.args and plain(group.args[0]) == cell]
    if not cells:
        known = ", ".join(plain(group.args[0]) for group in library.get_groups("cell") if group.args) or "none"
        raise EstuaryError(f"{name}: no cell {cell} (cells: {known})")
    if len(cells) > 1:
        raise EstuaryError(f"{name}: cell {cell} is there {len(cells)} times")
    return cells[0]


def pins_of(group, where):
    for kind in ("bus", "bundle"):
        if group.get_groups(kind):
            raise EstuaryError(f"{where}: {kind} pins are not supported")
    pins = {}
    for pin in group.get_groups("pin"):
        direction = plain(single(pin, "direction", where, ""))
        if direction not in ("input", "output"):
            shown = direction or "no direction"
            raise EstuaryError(f"{where}: pin {', '.join(plain(arg) for arg in pin.args)} has {shown}, not input or output")
        for argument in pin.args:
            pins[plain(argument)] = (direction, pin)
    return pins


def arcs_of(output, pin, inputs, needed, library, scale, where):
    """Every timing arc into an output, checked against the inputs its function reads."""
    arcs = []
    points = set()
    for timing in pin.get_groups("timing"):
        related = plain(single(timing, "related_pin", f"{where} pin {output}", "")).split()
        if not related:
            raise EstuaryError(f"{where} pin {output}: timing group has no related_pin")
        kind = plain(single(timing, "timing_type", f"{where} pin {output}", "combinational"))
        if kind not in COMBINATIONAL:
            raise EstuaryError(f"{where} pin {output}: timing_type {kind} is not supported")
        when = single(timing, "when", f"{where} pin {output}")
        for source in related:
            arc = f"{where} arc {source} -> {output}"
            if source not in inputs:
                raise EstuaryError(f"{arc}: {source} is not an input pin of the cell")
            condition = None
            if when is not None:
                condition, _ = boolean(plain(when), CONDITION, inputs, f"{arc} when")
            delays = []
            for kind_name in ("cell_rise", "cell_fall"):
                value, at = middle_entry(timing, kind_name, library, arc)
                if value < 0:
                    raise EstuaryError(f"{arc} {kind_name}: middle entry {value:g} is negative")
                delays.append(value * scale)
                points.add(at)
            arcs.append(Arc(source, output, condition, *delays))

    # Every input the function reads needs an arc
    for source in sorted(needed):
        if not any(arc.source == source for arc in arcs):
            raise EstuaryError(f"{where} pin {output}: no timing arc from {source}, which its function reads")

    # Mark or refuse arcs that share a path
    marked = []
    for arc in arcs:
        same = [other for other in arcs if other.source == arc.source]
        if arc.condition is None and len(same) > 1:
            if sum(other.condition is None for other in same) > 1:
                raise EstuaryError(f"{where} pin {output}: two arcs from {arc.source} without a when")
            arc = Arc(arc.source, arc.target, None, arc.rise, arc.fall, otherwise=True)
        if arc.condition is not None and sum(other.condition == arc.condition for other in same) > 1:
            raise EstuaryError(f"{where} pin {output}: two arcs from {arc.source} with when {arc.condition}")
        marked.append(arc)
    return marked, points


def describe(points, library, scale):
    """Where the delays were read, in ns and pF for a transition and a load."""
    if len(points) != 1:
        return "the middle entry of each table's index"
    units = {"input_net_transition": ("input transition", scale, "ns"),
             "total_output_net_capacitance": ("load", capacitance_unit(library), "pF")}
    shown = []
    for variable, value in next(iter(points)):
        label, factor, suffix = units.get(variable, (variable, None, None))
        shown.append(f"{label} {value:.6g}" if factor is None else f"{label} {value * factor:.6g} {suffix}")
    if not shown:
        return "the only entry of each table"
    return f"the middle entry of each index ({', '.join(shown)})"


def model(library, cell, name):
    """The cell's function, ports and delays, from its Liberty group."""
    where = f"{name}: cell {cell}"
    group = find_cell(library, cell, name)
    scale = time_unit(library, name)
    pins = pins_of(group, where)
    inputs = tuple(pin for pin, (direction, _) in pins.items() if direction == "input")
    outputs = tuple(pin for pin, (direction, _) in pins.items() if direction == "output")
    if not outputs:
        raise EstuaryError(f"{where}: no output pin")
    supplies = tuple(plain(argument) for supply in group.get_groups("pg_pin") for argument in supply.args)
    if not supplies:
        raise EstuaryError(f"{where}: no pg_pin group, so its power pins are unknown")

    functions = []
    arcs = []
    points = set()
    for output in outputs:
        pin = pins[output][1]
        function = single(pin, "function", f"{where} pin {output}")
        if function is None:
            raise EstuaryError(f"{where} pin {output}: no function")
        shown, needed = boolean(plain(function), FUNCTION, inputs, f"{where} pin {output} function")
        functions.append((output, shown))
        found, at = arcs_of(output, pin, inputs, needed, library, scale, where)
        arcs.extend(found)
        points |= at
    return Model(cell, outputs, inputs, supplies, tuple(functions), tuple(arcs), describe(points, library, scale))


def delay(value):
    shown = f"{value:.9g}"
    return "0.0" if shown in ("0", "-0") else shown


def render(model, made_by, library_name):
    signals = ", ".join(model.outputs + model.inputs)
    lines = [
        f"// made by: {made_by}",
        f"// Delays are cell_rise and cell_fall of {library_name} at {model.point}.",
        f"`timescale {TIMESCALE}",
        "`celldefine",
        f"module {model.cell} ({signals}",
        "`ifdef USE_POWER_PINS",
        f"\t, {', '.join(model.supplies)}",
        "`endif",
        ");",
        "",
    ]
    lines += [f"\toutput {pin};" for pin in model.outputs]
    lines += [f"\tinput {pin};" for pin in model.inputs]
    lines.append("`ifdef USE_POWER_PINS")
    lines += [f"\tinput {pin};" for pin in model.supplies]
    lines += ["`endif", ""]
    lines += [f"\tassign {output} = {function};" for output, function in model.functions]

    lines += ["", "\tspecify"]
    for arc in model.arcs:
        path = f"({arc.source} => {arc.target}) = ({delay(arc.rise)}, {delay(arc.fall)});"
        if arc.condition is not None:
            path = f"if ({arc.condition}) {path}"
        elif arc.otherwise:
            path = f"ifnone {path}"
        lines.append(f"\t\t{path}")
    lines += ["\tendspecify", "", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"


def build(cells, lib):
    """Models of every cell, before any file is written."""
    library = read_library(lib)
    name = shown_path(lib)
    library_name = plain(library.args[0]) if library.args else name
    return [(model(library, cell, name), command(cell, lib), library_name) for cell in cells]


def write(cells, lib=TYPICAL_LIB, directory=DEFAULT_DIR):
    built = build(cells, lib)
    directory = Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    written = []
    for cell_model, made_by, library_name in built:
        path = directory / f"{cell_model.cell}.v"
        path.write_text(render(cell_model, made_by, library_name), encoding="utf-8")
        written.append((path, cell_model))
    return written
