"""Double-row template reader"""

from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

from estuary.errors import EstuaryError
from estuary.units import EPSILON, GRID, ROOT, is_number, on_grid, read_json, shown_path, text

DEFAULT_PATH = ROOT / "template" / "double_row.json"

NUMBER = "number"
TEXT = "text"


@dataclass(frozen=True)
class Numbers:
    count: int


@dataclass(frozen=True)
class Names:
    """A list of distinct layer names, at least one."""


# Keys of the template
KEYS = {
    "site": {"name": TEXT, "width": NUMBER, "height": NUMBER, "class": TEXT, "symmetry": TEXT},
    "kit_row_height": NUMBER,
    "grid": NUMBER,
    "rails": {"layer": TEXT, "width": NUMBER, "vss_y": Numbers(2), "vdd_y": NUMBER},
    "rail_keep_out": {"half_width": NUMBER, "layers": Names()},
    "vddh": {
        "layer": TEXT,
        "y": NUMBER,
        "width": NUMBER,
        "landing_layer": TEXT,
        "landing_width": NUMBER,
        "landing_height": NUMBER,
    },
    "routing_grid": {"x_pitch": NUMBER, "y_pitch": NUMBER, "landing": NUMBER},
    "nwell_1v2": {"y0": NUMBER, "y1": NUMBER, "overhang": NUMBER, "tie_width": NUMBER},
    "psd": {"tie_y0": NUMBER, "tie_y1": NUMBER, "overhang": NUMBER},
    "thick_oxide": {"y0": NUMBER, "y1": NUMBER, "edge_clearance": NUMBER},
    "ties": {"height": NUMBER, "contact_pitch": NUMBER, "contact_offset": NUMBER},
    "well_tie": {"width": NUMBER, "height": NUMBER},
    "rows": {"n_y0": NUMBER, "n_y1": NUMBER, "p_y0": NUMBER, "p_y1": NUMBER},
    "levels": {"low": NUMBER, "n_top": NUMBER, "p_low": NUMBER},
    "input_inverter": {"x0": NUMBER, "p_y1": NUMBER},
}

# Sizes that must be above zero
SIZES = (
    "site.width",
    "rails.width",
    "rail_keep_out.half_width",
    "vddh.width",
    "vddh.landing_width",
    "vddh.landing_height",
    "routing_grid.x_pitch",
    "routing_grid.y_pitch",
    "routing_grid.landing",
    "nwell_1v2.tie_width",
    "ties.height",
    "ties.contact_pitch",
    "well_tie.width",
    "well_tie.height",
)

# Offsets that must not be negative
OFFSETS = (
    "nwell_1v2.overhang",
    "psd.overhang",
    "thick_oxide.edge_clearance",
    "ties.contact_offset",
    "input_inverter.x0",
)

FAILURES = {
    "==": "is not",
    ">=": "is below",
    ">": "is not above",
    "<=": "is above",
    "<": "is not below",
}

HOLDS = {
    "==": lambda value, bound: abs(value - bound) <= EPSILON,
    ">=": lambda value, bound: value >= bound - EPSILON,
    ">": lambda value, bound: value > bound + EPSILON,
    "<=": lambda value, bound: value <= bound + EPSILON,
    "<": lambda value, bound: value < bound - EPSILON,
}


class TemplateError(EstuaryError):
    pass


def lookup(values, key):
    for part in key.split("."):
        values = values[int(part)] if isinstance(values, (list, tuple)) else values[part]
    return values


def frozen(values):
    if isinstance(values, dict):
        return MappingProxyType({key: frozen(value) for key, value in values.items()})
    if isinstance(values, list):
        return tuple(frozen(value) for value in values)
    return values


@dataclass(frozen=True)
class Template:
    path: Path
    values: MappingProxyType

    def __getitem__(self, section):
        return self.values[section]

    def value(self, key):
        return lookup(self.values, key)


def check_keys(name, data, spec, prefix=""):
    if not isinstance(data, dict):
        raise TemplateError(f"{name}: {prefix.rstrip('.') or 'the file'} must be a JSON object")

    # Find missing and unknown keys
    for key in spec:
        if key not in data:
            raise TemplateError(f"{name}: key {prefix}{key} is missing")
    for key in data:
        if key not in spec:
            raise TemplateError(f"{name}: unknown key {prefix}{key}")

    # Check the type of every value
    for key, value in data.items():
        kind = spec[key]
        full = prefix + key
        if isinstance(kind, dict):
            check_keys(name, value, kind, full + ".")
        elif kind == NUMBER and not is_number(value):
            raise TemplateError(f"{name}: {full} = {text(value)} is not a number")
        elif kind == TEXT and not isinstance(value, str):
            raise TemplateError(f"{name}: {full} = {text(value)} is not a string")
        elif isinstance(kind, Numbers) and not (isinstance(value, list) and len(value) == kind.count and all(map(is_number, value))):
            raise TemplateError(f"{name}: {full} = {value!r} is not a list of {kind.count} numbers")
        elif isinstance(kind, Names) and not (isinstance(value, list) and value and all(isinstance(one, str) and one for one in value)):
            raise TemplateError(f"{name}: {full} = {value!r} is not a list of layer names")


def numbers(data, prefix=""):
    """Yield (key, value) for every number in the template."""
    items = enumerate(data) if isinstance(data, list) else data.items()
    for key, value in items:
        full = f"{prefix}{key}"
        if isinstance(value, (dict, list)):
            yield from numbers(value, full + ".")
        elif is_number(value):
            yield full, value


def check_grid(name, data):
    if abs(data["grid"] - GRID) > EPSILON:
        raise TemplateError(f"{name}: grid = {text(data['grid'])} is not {text(GRID)}, the grid every number is checked on")

    for key, value in numbers(data):
        if key != "grid" and not on_grid(value):
            raise TemplateError(f"{name}: {key} = {text(value)} is off the {text(GRID)} um grid")


def relations(data):
    """Return (key, relation, bound) in checking order. A bound is a number or a (value, label) pair."""

    def key(other):
        return lookup(data, other), other

    double_row = (2 * data["kit_row_height"], "2 * kit_row_height")
    sizes = [(size, ">", 0.0) for size in SIZES]
    offsets = [(offset, ">=", 0.0) for offset in OFFSETS]

    return [
        # site and rails
        ("site.height", "==", double_row),
        ("rails.vss_y.0", "==", 0.0),
        ("rails.vss_y.1", "==", key("site.height")),
        ("rails.vdd_y", "==", key("kit_row_height")),

        # sizes, offsets and the pin landing
        *sizes,
        *offsets,
        ("routing_grid.landing", "<", key("routing_grid.x_pitch")),
        ("routing_grid.landing", "<", key("routing_grid.y_pitch")),

        # 1.2 V band around the middle rail
        ("nwell_1v2.y0", ">", 0.0),
        ("nwell_1v2.y0", "<", key("rails.vdd_y")),
        ("nwell_1v2.y1", ">", key("rails.vdd_y")),
        ("nwell_1v2.y1", "<", key("site.height")),

        # thick oxide
        ("thick_oxide.y0", ">=", 0.0),
        ("thick_oxide.y0", "<", key("thick_oxide.y1")),
        ("thick_oxide.y1", "<=", key("site.height")),

        # device rows, bottom to top
        ("rows.n_y0", ">", 0.0),
        ("rows.n_y0", "<", key("rows.n_y1")),
        ("rows.n_y1", "<", key("rails.vdd_y")),
        ("rows.p_y0", ">", key("rails.vdd_y")),
        ("rows.p_y0", "<", key("rows.p_y1")),
        ("rows.p_y1", "<", key("site.height")),

        # gate wire levels
        ("levels.low", "<", key("rows.n_y0")),
        ("levels.n_top", ">", key("rows.n_y1")),
        ("levels.n_top", "<", key("rails.vdd_y")),
        ("levels.p_low", ">", key("rails.vdd_y")),
        ("levels.p_low", "<", key("rows.p_y0")),

        # input inverter and pSD tie
        ("input_inverter.p_y1", "<", key("rails.vdd_y")),
        ("psd.tie_y0", "<", key("psd.tie_y1")),
    ]


def check_relations(name, data):
    for subject, relation, bound in relations(data):
        value = lookup(data, subject)
        bound, shown = bound if isinstance(bound, tuple) else (bound, None)
        if not HOLDS[relation](value, bound):
            reason = f" ({shown})" if shown else ""
            raise TemplateError(f"{name}: {subject} = {text(value)} {FAILURES[relation]} {text(bound)}{reason}")


def check_keep_out(name, data):
    keep_out = data["rail_keep_out"]
    names = keep_out["layers"]
    repeated = sorted({one for one in names if names.count(one) > 1})
    if repeated:
        raise TemplateError(f"{name}: rail_keep_out.layers names {', '.join(repeated)} more than once")

    # The rails themselves would stand in their own band
    if data["rails"]["layer"] in names:
        raise TemplateError(f"{name}: rail_keep_out.layers holds the rail layer {data['rails']['layer']}")

    # Keep the VDDH piece and its landing out of every band
    piece = data["vddh"]
    half = max(piece["width"], piece["landing_height"]) / 2
    clearance = keep_out["half_width"] + half
    rails = data["rails"]
    for label, rail in (("VSS", rails["vss_y"][0]), ("VDD", rails["vdd_y"]), ("VSS", rails["vss_y"][1])):
        distance = abs(piece["y"] - rail)
        if distance < clearance - EPSILON:
            raise TemplateError(
                f"{name}: vddh.y = {text(piece['y'])} is {text(distance)} from the {label} rail at {text(rail)}, "
                f"inside its keep-out band (below {text(clearance)}, rail_keep_out.half_width + "
                f"half the taller of vddh.width and vddh.landing_height)"
            )


def check_vddh(name, data):
    piece = data["vddh"]
    rails = data["rails"]
    height = data["site"]["height"]
    half = piece["width"] / 2
    bottom, top = piece["y"] - half, piece["y"] + half

    # Keep the piece inside the cell
    if bottom < -EPSILON or top > height + EPSILON:
        raise TemplateError(
            f"{name}: vddh.y = {text(piece['y'])} puts the piece at {text(bottom)} to {text(top)}, "
            f"outside the cell (0 to {text(height)})"
        )

    # Keep the piece off every rail's Metal1 band, projected in y
    clearance = rails["width"] / 2 + half
    for label, rail in (("VSS", rails["vss_y"][0]), ("VDD", rails["vdd_y"]), ("VSS", rails["vss_y"][1])):
        distance = abs(piece["y"] - rail)
        if distance < clearance - EPSILON:
            raise TemplateError(
                f"{name}: vddh.y = {text(piece['y'])} is {text(distance)} from the {label} rail at {text(rail)}, "
                f"below {text(clearance)} (rails.width/2 + vddh.width/2)"
            )


def read(path=DEFAULT_PATH):
    name = shown_path(path)
    data = read_json(path, TemplateError)

    check_keys(name, data, KEYS)
    check_grid(name, data)
    check_relations(name, data)
    check_vddh(name, data)
    check_keep_out(name, data)

    return Template(Path(path), frozen(data))
