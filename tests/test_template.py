"""Template reader tests"""

import ast
import re

import pytest

from conftest import CASES, ROOT, load_case, set_key
from estuary import template
from estuary.template import TemplateError

BASE = load_case("template/double_row.json")

FAILURE = re.compile(r"(\S+) = (-?[\d.]+) (is not|is below|is not above|is above|is not below) (-?[\d.]+)")


# Limits as (key, value at the limit, value one grid step past it, other keys set for both reads)
# A strict relation is at its limit one grid step inside, and past it at the equal value.
def limit(key, at_limit, past_limit, context=None):
    return pytest.param(key, at_limit, past_limit, context or {}, id=f"{key}-{at_limit}-{past_limit}")


LIMITS = [
    # site and rails
    limit("site.height", 7.56, 7.555),
    limit("site.height", 7.56, 7.565),
    limit("kit_row_height", 3.78, 3.775),
    limit("kit_row_height", 3.78, 3.785),
    limit("grid", 0.005, 0.004),
    limit("grid", 0.005, 0.006),
    limit("rails.vss_y.0", 0.0, 0.005),
    limit("rails.vss_y.0", 0.0, -0.005),
    limit("rails.vss_y.1", 7.56, 7.555),
    limit("rails.vss_y.1", 7.56, 7.565),
    limit("rails.vdd_y", 3.78, 3.775),
    limit("rails.vdd_y", 3.78, 3.785),

    # sizes
    limit("site.width", 0.005, 0.0),
    limit("rails.width", 0.005, 0.0),
    limit("rail_keep_out.half_width", 0.005, 0.0),
    limit("vddh.width", 0.005, 0.0),
    limit("vddh.landing_width", 0.005, 0.0),
    limit("vddh.landing_height", 0.005, 0.0),
    limit("routing_grid.landing", 0.005, 0.0),
    limit("nwell_1v2.tie_width", 0.005, 0.0),
    limit("ties.height", 0.005, 0.0),
    limit("ties.contact_pitch", 0.005, 0.0),
    limit("well_tie.width", 0.005, 0.0),
    limit("well_tie.height", 0.005, 0.0),

    # offsets
    limit("nwell_1v2.overhang", 0.0, -0.005),
    limit("psd.overhang", 0.0, -0.005),
    limit("thick_oxide.edge_clearance", 0.0, -0.005),
    limit("ties.contact_offset", 0.0, -0.005),
    limit("input_inverter.x0", 0.0, -0.005),

    # pin landing against both pitches
    limit("routing_grid.landing", 0.415, 0.42),
    limit("routing_grid.landing", 0.475, 0.48, {"routing_grid.y_pitch": 0.6}),
    limit("routing_grid.x_pitch", 0.195, 0.19),
    limit("routing_grid.y_pitch", 0.195, 0.19),

    # 1.2 V band
    limit("nwell_1v2.y0", 0.005, 0.0),
    limit("nwell_1v2.y0", 3.775, 3.78),
    limit("nwell_1v2.y1", 3.785, 3.78),
    limit("nwell_1v2.y1", 7.555, 7.56),

    # thick oxide
    limit("thick_oxide.y0", 0.0, -0.005),
    limit("thick_oxide.y0", 7.125, 7.13),
    limit("thick_oxide.y1", 0.435, 0.43),
    limit("thick_oxide.y1", 7.56, 7.565),

    # rows
    limit("rows.n_y0", 0.005, 0.0, {"levels.low": -0.005}),
    limit("rows.n_y0", 2.985, 2.99),
    limit("rows.n_y1", 0.795, 0.79),
    limit("rows.p_y0", 6.545, 6.55),
    limit("rows.p_y1", 4.645, 4.64),
    limit("rows.p_y1", 7.555, 7.56),

    # gate wire levels
    limit("levels.low", 0.785, 0.79),
    limit("rows.n_y0", 0.575, 0.57),
    limit("levels.n_top", 2.995, 2.99),
    limit("rows.n_y1", 3.205, 3.21),
    limit("levels.n_top", 3.775, 3.78),
    limit("levels.p_low", 3.785, 3.78),
    limit("levels.p_low", 4.635, 4.64),
    limit("rows.p_y0", 4.355, 4.35),

    # input inverter and pSD tie
    limit("input_inverter.p_y1", 3.775, 3.78),
    limit("psd.tie_y0", 0.175, 0.18),
    limit("psd.tie_y1", -0.175, -0.18),
]

# A site and kit row that move apart with their rails, one grid step from the template
TWO_ROWS = [
    {"site.height": 7.555, "rails.vss_y.1": 7.555},
    {"site.height": 7.565, "rails.vss_y.1": 7.565},
    {"kit_row_height": 3.775, "rails.vdd_y": 3.775},
    {"kit_row_height": 3.785, "rails.vdd_y": 3.785},
]

# Limits that a tighter relation implies, so no template can sit on them
# They are tested past the limit only, and the message must come from the key's own check.
IMPLIED = [
    ("routing_grid.x_pitch", 0.0),
    ("routing_grid.y_pitch", 0.0),
    ("rows.n_y1", 3.78),
    ("rows.p_y0", 3.78),
]

# The piece is 0.40 wide and the rails 0.44, so its centre must stay 0.42 from every rail centre.
# A narrow keep-out band leaves that check the binding one.
NARROW_BAND = {"rail_keep_out.half_width": 0.05}
VDDH_LIMITS = [
    ({"vddh.y": 0.42}, {"vddh.y": 0.415}),
    ({"vddh.y": 3.36}, {"vddh.y": 3.365}),
    ({"vddh.y": 4.20}, {"vddh.y": 4.195}),
    ({"vddh.y": 7.14}, {"vddh.y": 7.145}),
    ({"vddh.width": 0.80, "vddh.y": 4.40}, {"vddh.width": 0.80, "vddh.y": 4.395}),
    ({"rails.width": 0.16, "vddh.y": 7.28}, {"rails.width": 0.16, "vddh.y": 7.285}),
]

# The band reaches 0.55 from each rail centre, so the 0.40 piece's centre must stay 0.75 away,
# and a taller landing moves the limit
KEEP_OUT_LIMITS = [
    ({"vddh.y": 0.75}, {"vddh.y": 0.745}),
    ({"vddh.y": 3.03}, {"vddh.y": 3.035}),
    ({"vddh.y": 4.53}, {"vddh.y": 4.525}),
    ({"vddh.y": 6.81}, {"vddh.y": 6.815}),
    ({"vddh.landing_height": 0.60, "vddh.y": 6.71}, {"vddh.landing_height": 0.60, "vddh.y": 6.715}),
    ({"rail_keep_out.half_width": 0.60, "vddh.y": 6.76}, {"rail_keep_out.half_width": 0.60, "vddh.y": 6.765}),
]

OFF_GRID = [
    ("site.width", 0.481),
    ("kit_row_height", 3.7801),
    ("rails.width", 0.437),
    ("rails.vss_y.1", 7.562),
    ("vddh.y", 6.302),
    ("vddh.landing_width", 1.003),
    ("routing_grid.y_pitch", 0.421),
    ("routing_grid.landing", 0.192),
    ("nwell_1v2.overhang", 0.241),
    ("psd.tie_y0", -0.181),
    ("thick_oxide.edge_clearance", 0.691),
    ("ties.contact_offset", 0.162),
    ("rows.p_y0", 4.6401),
    ("well_tie.height", 0.421),
    ("levels.p_low", 4.351),
    ("input_inverter.x0", 0.312),
]

# Broken structure as (key, value, words the message must hold)
STRUCTURE = [
    ("rails.width", None, "key rails.width is missing"),
    ("vddh", None, "key vddh is missing"),
    ("vddh.landing_layer", None, "key vddh.landing_layer is missing"),
    ("routing_grid", None, "key routing_grid is missing"),
    ("routing_grid.landing", None, "key routing_grid.landing is missing"),
    ("well_tie", None, "key well_tie is missing"),
    ("levels.p_low", None, "key levels.p_low is missing"),
    ("input_inverter.p_y1", None, "key input_inverter.p_y1 is missing"),
    ("rails.colour", "blue", "unknown key rails.colour"),
    ("sites", {}, "unknown key sites"),
    ("vddh_track", {"layer": "Metal2", "y": 6.30, "width": 0.40}, "unknown key vddh_track"),
    ("nwell_3v3", {"spacing": 1.80, "enclosure": 0.62}, "unknown key nwell_3v3"),
    ("slots", {"n_row": {"max_w": 2.20}}, "unknown key slots"),
    ("routing_grid.z_pitch", 0.5, "unknown key routing_grid.z_pitch"),
    ("rails.width", "0.44", "rails.width = '0.44' is not a number"),
    ("rails.width", True, "rails.width = True is not a number"),
    ("routing_grid.x_pitch", None, "key routing_grid.x_pitch is missing"),
    ("vddh.landing_height", "0.40", "vddh.landing_height = '0.40' is not a number"),
    ("grid", [0.005], "grid = [0.005] is not a number"),
    ("site.name", 12, "site.name = 12 is not a string"),
    ("vddh.landing_layer", 3, "vddh.landing_layer = 3 is not a string"),
    ("rails.vss_y", [0.0], "rails.vss_y = [0.0] is not a list of 2 numbers"),
    ("rails.vss_y", [0.0, 7.56, 7.56], "rails.vss_y"),
    ("rails.vss_y", [0.0, "top"], "rails.vss_y"),
    ("levels.jogs", [4.2, 3.6, 3.0], "unknown key levels.jogs"),
    ("rows", [0.79, 2.99], "rows must be a JSON object"),
    ("rail_keep_out", None, "key rail_keep_out is missing"),
    ("rail_keep_out.layers", None, "key rail_keep_out.layers is missing"),
    ("rail_keep_out.layers", [], "rail_keep_out.layers = [] is not a list of layer names"),
    ("rail_keep_out.layers", "Metal2", "rail_keep_out.layers = 'Metal2' is not a list of layer names"),
    ("rail_keep_out.layers", ["Metal2", 3], "is not a list of layer names"),
    ("rail_keep_out.layers", ["Metal2", ""], "is not a list of layer names"),
    ("rail_keep_out.layers", ["Metal2", "Via1", "Metal2"], "rail_keep_out.layers names Metal2 more than once"),
    ("rail_keep_out.layers", ["Metal1", "Metal2"], "rail_keep_out.layers holds the rail layer Metal1"),
    ("rail_keep_out.half_width", "0.55", "rail_keep_out.half_width = '0.55' is not a number"),
    ("routing_grid", 0.42, "routing_grid must be a JSON object"),
]


def read_variant(write_json, changes):
    data = BASE
    for key, value in changes.items():
        data = set_key(data, key, value)
    path = write_json(data, "double_row.json")
    return path, lambda: template.read(path)


def expect_failure(read, *words):
    with pytest.raises(TemplateError) as failure:
        read()
    message = str(failure.value)
    print(f"  refused: {message}")
    for word in words:
        assert word in message
    return message


# Reading the good templates
def test_template_copy_is_equal():
    print("comparing tests/cases/template/double_row.json with template/double_row.json")
    copy = (CASES / "template" / "double_row.json").read_text(encoding="utf-8")
    assert copy == (ROOT / "template" / "double_row.json").read_text(encoding="utf-8")


def test_case_template_reads():
    print("reading the test case template")
    cell_template = template.read(CASES / "template" / "double_row.json")
    assert cell_template.value("rails.width") == 0.44
    assert cell_template.value("rails.vss_y.1") == 7.56
    assert cell_template.value("vddh.landing_layer") == "Metal3"
    assert cell_template["routing_grid"]["landing"] == 0.19
    assert cell_template.value("rail_keep_out.half_width") == 0.55
    assert cell_template.value("rail_keep_out.layers") == ("Metal2", "Metal3", "Metal4", "Metal5", "Via1", "Via2", "Via3", "Via4")


def test_repository_template_reads():
    print("reading template/double_row.json")
    cell_template = template.read(ROOT / "template" / "double_row.json")
    assert cell_template["site"]["height"] == 2 * cell_template["kit_row_height"]


def test_template_is_read_only(case_template):
    print("writing into a read template must fail")
    with pytest.raises(TypeError):
        case_template["rails"]["width"] = 0.2
    with pytest.raises(TypeError):
        case_template.values["grid"] = 0.001


def test_reader_holds_no_rule_numbers():
    print("listing the numbers written in estuary/template.py")
    source = (ROOT / "estuary" / "template.py").read_text(encoding="utf-8")
    found = {node.value for node in ast.walk(ast.parse(source)) if isinstance(node, ast.Constant) and type(node.value) is float}
    print(f"  found {sorted(found)}")

    # Allow whole numbers, because they are list lengths, indices and the two rows of the site.
    assert found <= {0.0}


# Relations
@pytest.mark.parametrize("key, at_limit, past_limit, context", LIMITS)
def test_limit(write_json, key, at_limit, past_limit, context):
    print(f"{key}: {at_limit} must pass, {past_limit} must fail" + (f", with {context}" if context else ""))
    read_variant(write_json, {**context, key: at_limit})[1]()

    path, read = read_variant(write_json, {**context, key: past_limit})
    message = expect_failure(read, path.name, key)
    assert FAILURE.search(message), "the message must show the key, its value and the bound"


@pytest.mark.parametrize("changes", TWO_ROWS)
def test_site_is_two_kit_rows(write_json, changes):
    print(f"{changes} must fail")
    path, read = read_variant(write_json, changes)
    expect_failure(read, f"{path.name}: site.height = ", "(2 * kit_row_height)")


@pytest.mark.parametrize("key, past_limit", IMPLIED)
def test_implied_limit(write_json, key, past_limit):
    print(f"{key}: {past_limit} must fail")
    path, read = read_variant(write_json, {key: past_limit})
    message = expect_failure(read, f"{path.name}: {key} = ")
    assert FAILURE.search(message)


def test_failure_shows_value_and_bound(write_json):
    print("rows.n_y1 on the VDD rail must fail with both numbers")
    path, read = read_variant(write_json, {"rows.n_y1": 3.78})
    expect_failure(read, f"{path.name}: rows.n_y1 = 3.78 is not below 3.78 (rails.vdd_y)")


# VDDH piece
@pytest.mark.parametrize("at_limit, past_limit", VDDH_LIMITS)
def test_vddh_clear_of_rails(write_json, at_limit, past_limit):
    print(f"vddh: {at_limit} must pass, {past_limit} must fail")
    read_variant(write_json, {**NARROW_BAND, **at_limit})[1]()
    path, read = read_variant(write_json, {**NARROW_BAND, **past_limit})
    expect_failure(read, path.name, f"vddh.y = {past_limit['vddh.y']}", "rail", "below")


@pytest.mark.parametrize("at_limit, past_limit", KEEP_OUT_LIMITS)
def test_vddh_clear_of_keep_out(write_json, at_limit, past_limit):
    print(f"keep-out: {at_limit} must pass, {past_limit} must fail")
    read_variant(write_json, at_limit)[1]()
    path, read = read_variant(write_json, past_limit)
    expect_failure(read, path.name, f"vddh.y = {past_limit['vddh.y']}", "inside its keep-out band")


@pytest.mark.parametrize("rail_y", [0.0, 3.78, 7.56])
def test_vddh_on_rail_fails(write_json, rail_y):
    print(f"vddh.y = {rail_y} must fail")
    path, read = read_variant(write_json, {"vddh.y": rail_y})
    expect_failure(read, path.name, "vddh.y")


@pytest.mark.parametrize("y", [0.15, 7.40])
def test_vddh_outside_cell_fails(write_json, y):
    print(f"vddh.y = {y} must fail")
    path, read = read_variant(write_json, {"vddh.y": y})
    expect_failure(read, path.name, f"vddh.y = {y}", "outside the cell")


# Grid and structure
@pytest.mark.parametrize("key, value", OFF_GRID)
def test_off_grid(write_json, key, value):
    print(f"{key} = {value} must fail")
    path, read = read_variant(write_json, {key: value})
    expect_failure(read, path.name, key, "grid")


@pytest.mark.parametrize("key, value, words", STRUCTURE)
def test_structure(write_json, key, value, words):
    print(f"{key} = {value!r} must fail")
    path, read = read_variant(write_json, {key: value})
    expect_failure(read, path.name, words)


def test_top_level_must_be_object(write_json):
    print("a list at the top level must fail")
    path = write_json([BASE], "double_row.json")
    expect_failure(lambda: template.read(path), path.name, "must be a JSON object")


# Missing and garbled files
def test_missing_file(tmp_path):
    print("a missing template must fail")
    path = tmp_path / "double_row.json"
    expect_failure(lambda: template.read(path), str(path), "missing")


@pytest.mark.parametrize("case", ["garbled.json", "not_json.json"])
def test_garbled_file(case):
    print(f"reading tests/cases/template/{case} must fail")
    expect_failure(lambda: template.read(CASES / "template" / case), case, "not valid JSON")
