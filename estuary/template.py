"""Double-row template reader"""

import re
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


SLOT = {"max_w": NUMBER}

# Keys of the template
KEYS = {
    "site": {"name": TEXT, "width": NUMBER, "height": NUMBER, "class": TEXT, "symmetry": TEXT},
    "kit_row_height": NUMBER,
    "grid": NUMBER,
    "rails": {"layer": TEXT, "width": NUMBER, "vss_y": Numbers(2), "vdd_y": NUMBER},
    "vddh_track": {"layer": TEXT, "y": NUMBER, "width": NUMBER},
    "nwell_1v2": {"y0": NUMBER, "y1": NUMBER, "overhang": NUMBER, "tie_width": NUMBER},
    "nwell_3v3": {"spacing": NUMBER, "enclosure": NUMBER},
    "psd": {"tie_y0": NUMBER, "tie_y1": NUMBER, "overhang": NUMBER},
    "thick_oxide": {"y0": NUMBER, "y1": NUMBER, "edge_clearance": NUMBER},
    "ties": {"height": NUMBER, "contact_pitch": NUMBER, "contact_offset": NUMBER},
    "well_tie": {"width": NUMBER, "height": NUMBER},
    "rows": {"n_y0": NUMBER, "n_y1": NUMBER, "p_y0": NUMBER, "p_y1": NUMBER},
    "levels": {"low": NUMBER, "n_top": NUMBER, "p_low": NUMBER, "jogs": Numbers(3)},
    "input_inverter": {"x0": NUMBER, "p_y1": NUMBER},
    "slots": {"inv_n": SLOT, "inv_p": SLOT, "n_row": SLOT, "p_row": SLOT, "p_load": SLOT, "band_p": SLOT},
}

# Limits of the template, checked in order
# A bound is a number, (factor, key), or an expression of keys and numbers joined by + - * /,
# of which a bare key is the simplest. The left side is a key or such an expression, and
# slots.*.max_w stands for the max_w of every slot.
# A gate wire is 0.26 tall around its 0.16 contact, hence the 0.13 and 0.08 below.
# The track's distance to the rails is not a single bound, see track_clear_of_rails.
TOP = "site.height"
LIMITS = (
    # kit row and rails
    ("site.width", "==", 0.48, "the kit's CoreSite width"),
    ("kit_row_height", "==", 3.78, "the kit's CoreSite height"),
    ("site.height", "==", (2, "kit_row_height"), None),
    ("grid", "==", GRID, "the manufacturing grid"),
    ("rails.width", ">=", 0.16, "Metal1 minimum width"),
    ("rails.vss_y.0", "==", 0.0, "cell bottom"),
    ("rails.vss_y.1", "==", TOP, None),
    ("rails.vdd_y", "==", "kit_row_height", None),
    ("vddh_track.width", ">=", 0.20, "Metal2 minimum width"),

    # ties
    ("ties.height", ">=", 0.30, "a contact with its enclosure"),
    ("ties.contact_pitch", ">=", 0.34, "0.16 contact plus 0.18 space"),
    ("ties.contact_offset", ">=", 0.0, None),
    ("well_tie.width", ">=", 0.30, "a contact with its enclosure"),
    ("well_tie.width * well_tie.height", ">=", 0.122, "Act.d"),

    # 1.2 V band
    ("nwell_1v2.y0", ">=", 0.0, "cell bottom"),
    ("nwell_1v2.y0", "<", "nwell_1v2.y1", None),
    ("nwell_1v2.y1", "<=", TOP, None),
    ("nwell_1v2.overhang", ">=", 0.0, None),
    ("nwell_1v2.tie_width", ">", 0.0, None),
    ("nwell_1v2.tie_width * ties.height", ">=", 0.122, "Act.d"),

    # 3.3 V well and pSD
    ("nwell_3v3.spacing", ">=", 1.80, "NW.b1"),
    ("nwell_3v3.enclosure", ">=", 0.62, "NW.c1"),
    ("psd.tie_y0", "<", "psd.tie_y1", None),
    ("psd.overhang", ">=", 0.0, None),

    # thick oxide
    ("thick_oxide.edge_clearance", ">=", 0.43, "half of TGO.e"),
    ("thick_oxide.edge_clearance", ">=", "nwell_1v2.tie_width + 0.27", "TGO.b"),
    ("thick_oxide.y0", ">=", 0.0, "cell bottom"),
    ("thick_oxide.y0", ">=", "ties.height/2 + 0.27", "TGO.b"),
    ("thick_oxide.y0", "<", "thick_oxide.y1", None),
    ("thick_oxide.y1", "<=", TOP, None),
    ("thick_oxide.y0 + site.height - thick_oxide.y1", ">=", 0.86, "TGO.e, a cell stacked above"),

    # gate wire levels
    ("levels.low", ">=", "rails.width/2 + 0.22 + 0.13", "M1.e"),
    ("levels.n_top", "<=", "rails.vdd_y - rails.width/2 - 0.22 - 0.13", "M1.e"),
    ("levels.p_low", ">=", "rails.vdd_y + rails.width/2 + 0.22 + 0.13", "M1.e"),

    # rows
    ("rows.n_y0", ">=", 0.0, "cell bottom"),
    ("rows.n_y0", "<", "rows.n_y1", None),
    ("rows.n_y1", "<", "rows.p_y0", None),
    ("rows.p_y0", "<", "rows.p_y1", None),
    ("rows.p_y1", "<=", TOP, None),
    ("rows.n_y0", ">=", "thick_oxide.y0 + 0.34", "TGO.c"),
    ("rows.p_y1", "<=", "thick_oxide.y1 - 0.34", "TGO.c"),
    ("rows.n_y0", ">=", "levels.low + 0.08 + 0.14", "Cnt.e"),
    ("rows.n_y1", "<=", "levels.n_top - 0.08 - 0.14", "Cnt.e"),
    ("rows.p_y0", ">=", "levels.p_low + 0.08 + 0.14", "Cnt.e"),
    ("rows.p_y1 + nwell_3v3.enclosure", "<=", "site.height - ties.height/2 - 0.24", "NW.f, the 3.3 V well to the substrate tie"),

    # Metal2 jogs, 0.20 wide with 0.21 between, in falling order
    ("levels.jogs.0", "<=", "rows.p_y0", None),
    ("levels.jogs.1", "<=", "levels.jogs.0 - 0.41", "M2.a and M2.b"),
    ("levels.jogs.2", "<=", "levels.jogs.1 - 0.41", "M2.a and M2.b"),
    ("levels.jogs.2", ">=", "rows.n_y1", None),

    # input inverter
    ("input_inverter.x0", ">=", 0.0, "cell edge"),
    ("input_inverter.p_y1", "<=", "rails.vdd_y - ties.height/2 - 0.03 - 0.30", "pSD.d1 and pSD.i"),

    # slots
    ("slots.*.max_w", ">=", 0.30, "narrowest finger"),
    ("slots.n_row.max_w", "<=", "rows.n_y1 - rows.n_y0", None),
    ("slots.p_row.max_w", "<=", "rows.p_y1 - rows.p_y0", None),
    ("slots.p_load.max_w", "<=", "rows.p_y1 - rows.p_y0 - well_tie.height - 0.43", "pSD.i1 and pSD.d1, the well tie above"),
    ("slots.inv_n.max_w", "<=", "nwell_1v2.y0 - 0.31 - rows.n_y0", "NW.d"),
    ("slots.inv_p.max_w", "<=", "input_inverter.p_y1 - nwell_1v2.y0 - 0.31", "NW.c"),
    ("slots.band_p.max_w", "<=", "levels.p_low - 0.08 - 0.14 - nwell_1v2.y0 - 0.62", "NW.c1 and Cnt.e"),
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

    def slot_max_w(self, slot, needed_by=""):
        slots = self.values["slots"]
        if slot not in slots:
            reason = f" ({needed_by})" if needed_by else ""
            raise TemplateError(f"{shown_path(self.path)}: slots.{slot} is missing{reason}")
        return slots[slot]["max_w"]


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


def numbers(data, prefix=""):
    """Yield (key, value) for every number in the template."""
    items = enumerate(data) if isinstance(data, list) else data.items()
    for key, value in items:
        full = f"{prefix}{key}"
        if isinstance(value, (dict, list)):
            yield from numbers(value, full + ".")
        elif is_number(value):
            yield full, value


def expand(key, data):
    if ".*." not in key:
        return [key]
    head, tail = key.split(".*.")
    return [f"{head}.{name}.{tail}" for name in lookup(data, head)]


def evaluate(bound, data):
    if is_number(bound):
        return bound
    if isinstance(bound, tuple):
        factor, key = bound
        return factor * lookup(data, key)

    # Add the terms, each a product or quotient of keys and numbers
    total = 0.0
    for sign, term in re.findall(r"([+-]?)\s*([^+-]+)", bound):
        value = 1.0
        for operator, factor in re.findall(r"([*/]?)\s*([^*/\s]+)", term):
            factor = float(factor) if factor[0].isdigit() else lookup(data, factor)
            value = value / factor if operator == "/" else value * factor
        total = total - value if sign == "-" else total + value
    return total


def shown_bound(bound):
    if isinstance(bound, tuple):
        factor, key = bound
        return f"{factor} * {key}"
    return bound if isinstance(bound, str) else None


def check_limits(name, data):
    for pattern, relation, bound, rule in LIMITS:
        bound_value = evaluate(bound, data)
        notes = ", ".join(note for note in (shown_bound(bound), rule) if note)
        reason = f" ({notes})" if notes else ""

        for subject in expand(pattern, data):
            value = evaluate(subject, data)
            if not HOLDS[relation](value, bound_value):
                raise TemplateError(f"{name}: {subject} = {text(value)} {FAILURES[relation]} {text(bound_value)}{reason}")


def track_clear_of_rails(name, data):
    track = data["vddh_track"]
    rails = data["rails"]
    height = data["site"]["height"]
    half = track["width"] / 2

    # Keep the track inside the cell
    if track["y"] - half < -EPSILON or track["y"] + half > height + EPSILON:
        raise TemplateError(f"{name}: vddh_track.y = {text(track['y'])} puts the track outside the cell (0 to {text(height)})")

    # Keep the track off every rail's Metal1 band, projected in y
    clearance = rails["width"] / 2 + half
    for label, rail in (("VSS", rails["vss_y"][0]), ("VDD", rails["vdd_y"]), ("VSS", rails["vss_y"][1])):
        distance = abs(track["y"] - rail)
        if distance < clearance - EPSILON:
            raise TemplateError(
                f"{name}: vddh_track.y = {text(track['y'])} is {text(distance)} from the {label} rail at {text(rail)}, "
                f"below {text(clearance)} (rails.width/2 + vddh_track.width/2)"
            )


def check_grid(name, data):
    for key, value in numbers(data):
        if key != "grid" and not on_grid(value):
            raise TemplateError(f"{name}: {key} = {text(value)} is off the {text(GRID)} um grid")


def read(path=DEFAULT_PATH):
    name = shown_path(path)
    data = read_json(path, TemplateError)

    check_keys(name, data, KEYS)
    check_limits(name, data)
    track_clear_of_rails(name, data)
    check_grid(name, data)

    return Template(Path(path), frozen(data))
