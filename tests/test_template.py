"""Template reader tests"""

import pytest

from conftest import CASES, ROOT, load_case, set_key
from estuary import template
from estuary.template import TemplateError

BASE = load_case("template/double_row.json")

# Limits as (key, value at the limit, value just past it, other keys set for both reads)
# For a strict order the pair is one grid step inside and the equal value. Where the
# template sits inside a limit, the other keys move the template onto it first.
def limit(key, at_limit, past_limit, context=None):
    return pytest.param(key, at_limit, past_limit, context or {}, id=f"{key}-{at_limit}-{past_limit}")


# A VDD tie 0.16 wide needs a tie 0.765 tall for its area, which moves everything near the rails
NARROW_VDD_TIE = {
    "ties.height": 0.765,
    "nwell_1v2.tie_width": 0.16,
    "thick_oxide.y0": 0.655,
    "rows.n_y0": 0.995,
    "slots.n_row.max_w": 1.995,
    "slots.inv_n.max_w": 0.445,
    "rows.p_y1": 6.315,
    "slots.p_row.max_w": 1.675,
    "slots.p_load.max_w": 0.825,
    "input_inverter.p_y1": 3.065,
    "slots.inv_p.max_w": 1.005,
}

# Thick oxide 0.86 from the cell bottom, so its top may reach the cell top
HIGH_OXIDE = {
    "thick_oxide.y0": 0.86,
    "rows.n_y0": 1.20,
    "slots.n_row.max_w": 1.79,
    "nwell_1v2.y0": 1.81,
    "slots.inv_n.max_w": 0.30,
    "slots.inv_p.max_w": 1.18,
    "slots.band_p.max_w": 1.70,
}

# Substrate ties 0.305 tall, so a 0.40 VDD tie meets the Activ area exactly
TALLER_TIES = {
    "ties.height": 0.305,
    "rows.p_y1": 6.545,
    "slots.p_row.max_w": 1.905,
    "slots.p_load.max_w": 1.055,
    "input_inverter.p_y1": 3.295,
    "slots.inv_p.max_w": 1.235,
}

LIMITS = [
    limit("site.width", 0.48, 0.475),
    limit("site.width", 0.48, 0.485),
    limit("kit_row_height", 3.78, 3.775),
    limit("kit_row_height", 3.78, 3.785),
    limit("site.height", 7.56, 7.555),
    limit("site.height", 7.56, 7.565),
    limit("grid", 0.005, 0.004),
    limit("grid", 0.005, 0.006),
    limit("rails.width", 0.16, 0.155),
    limit("rails.vss_y.0", 0.0, 0.005),
    limit("rails.vss_y.0", 0.0, -0.005),
    limit("rails.vss_y.1", 7.56, 7.555),
    limit("rails.vss_y.1", 7.56, 7.565),
    limit("rails.vdd_y", 3.78, 3.775),
    limit("rails.vdd_y", 3.78, 3.785),
    limit("vddh_track.width", 0.20, 0.195),
    limit("vddh_track.y", 0.42, 0.415),
    limit("vddh_track.y", 3.36, 3.365),
    limit("vddh_track.y", 4.20, 4.195),
    limit("vddh_track.y", 7.14, 7.145),
    limit("ties.height", 0.30, 0.295),
    limit("ties.contact_pitch", 0.34, 0.335),
    limit("ties.contact_offset", 0.0, -0.005),
    limit("well_tie.width", 0.30, 0.295),
    limit("well_tie.height", 0.40, 0.395, {"well_tie.width": 0.305}),
    limit("nwell_1v2.y0", 1.75, 1.755, {"nwell_1v2.y1": 1.755}),
    limit("nwell_1v2.y1", 1.755, 1.75),
    limit("nwell_1v2.y1", 7.56, 7.565),
    limit("nwell_1v2.overhang", 0.0, -0.005),
    limit("nwell_1v2.tie_width", 0.40, 0.395, TALLER_TIES),
    limit("nwell_3v3.spacing", 1.80, 1.795),
    limit("nwell_3v3.enclosure", 0.62, 0.615),
    limit("psd.tie_y0", 0.175, 0.18),
    limit("psd.tie_y1", -0.175, -0.18),
    limit("psd.overhang", 0.0, -0.005),
    limit("thick_oxide.edge_clearance", 0.43, 0.425, NARROW_VDD_TIE),
    limit("thick_oxide.edge_clearance", 0.69, 0.685),
    limit("thick_oxide.y0", 0.42, 0.415, {"thick_oxide.y1": 7.12}),
    limit("thick_oxide.y0", 0.43, 0.425),
    limit("thick_oxide.y0", 0.45, 0.455),
    limit("thick_oxide.y1", 7.56, 7.565, HIGH_OXIDE),
    limit("thick_oxide.y1", 7.13, 7.135),
    limit("thick_oxide.y1", 6.89, 6.885),
    limit("levels.low", 0.57, 0.565),
    limit("levels.n_top", 3.21, 3.215),
    limit("levels.p_low", 4.35, 4.345),
    limit("rows.n_y0", 0.77, 0.765, {"rails.width": 0.40, "levels.low": 0.55}),
    limit("rows.n_y0", 0.79, 0.785),
    limit("rows.n_y1", 2.99, 2.995),
    limit("rows.p_y0", 4.57, 4.565),
    limit("rows.p_y1", 6.55, 6.555),
    limit("nwell_3v3.enclosure", 0.62, 0.625),
    limit("levels.jogs.0", 4.64, 4.645),
    limit("levels.jogs.1", 3.79, 3.795),
    limit("levels.jogs.2", 3.19, 3.195),
    limit("levels.jogs.2", 2.99, 2.985),
    limit("input_inverter.x0", 0.0, -0.005),
    limit("input_inverter.p_y1", 3.30, 3.305),
    limit("slots.inv_n.max_w", 0.30, 0.295),
    limit("slots.inv_p.max_w", 0.30, 0.295),
    limit("slots.n_row.max_w", 0.30, 0.295),
    limit("slots.p_row.max_w", 0.30, 0.295),
    limit("slots.band_p.max_w", 0.30, 0.295),
    limit("slots.p_load.max_w", 0.30, 0.295),
    limit("slots.p_load.max_w", 1.06, 1.065),
    limit("slots.n_row.max_w", 2.20, 2.205),
    limit("slots.p_row.max_w", 1.91, 1.915),
    limit("slots.inv_n.max_w", 0.65, 0.655),
    limit("slots.inv_p.max_w", 1.24, 1.245),
    limit("slots.band_p.max_w", 1.76, 1.765),
]

# Limits that a tighter one now implies, so no template can sit on them
# They are tested past the limit only.
IMPLIED = [
    ("nwell_1v2.y0", -0.005),
    ("nwell_1v2.tie_width", 0.0),
    ("thick_oxide.y0", -0.005),
    ("thick_oxide.y0", 7.13),
    ("rows.n_y0", -0.005),
    ("rows.n_y0", 2.99),
    ("rows.n_y1", 4.64),
    ("rows.p_y0", 6.55),
    ("rows.p_y1", 7.565),
]

# The track band is 0.40 wide and the rails 0.44, so it must stay 0.42 from every rail centre
TRACK_WIDTH_LIMITS = [
    ({"vddh_track.width": 0.80, "vddh_track.y": 4.40}, {"vddh_track.width": 0.80, "vddh_track.y": 4.395}),
    ({"rails.width": 0.16, "vddh_track.y": 7.28}, {"rails.width": 0.16, "vddh_track.y": 7.285}),
]

OFF_GRID = [
    ("rails.width", 0.437),
    ("vddh_track.y", 6.302),
    ("nwell_1v2.overhang", 0.241),
    ("psd.tie_y0", -0.181),
    ("thick_oxide.edge_clearance", 0.691),
    ("rows.p_y0", 4.6401),
    ("well_tie.height", 0.421),
    ("levels.jogs.1", 3.601),
    ("input_inverter.x0", 0.312),
    ("slots.inv_n.max_w", 0.641),
]

# Broken structure as (key, value, words the message must hold)
STRUCTURE = [
    ("rails.width", None, "rails.width is missing"),
    ("slots", None, "slots is missing"),
    ("vddh_track", None, "vddh_track is missing"),
    ("rails.colour", "blue", "unknown key rails.colour"),
    ("sites", {}, "unknown key sites"),
    ("slots.n_row.min_w", 0.3, "unknown key slots.n_row.min_w"),
    ("slots.band_p", None, "key slots.band_p is missing"),
    ("slots.wide_p", {"max_w": 1.0}, "unknown key slots.wide_p"),
    ("nwell_3v3.y0", 3.62, "unknown key nwell_3v3.y0"),
    ("well_tie", None, "key well_tie is missing"),
    ("levels.p_low", None, "key levels.p_low is missing"),
    ("input_inverter.p_y1", None, "key input_inverter.p_y1 is missing"),
    ("rails.width", "0.44", "rails.width = '0.44' is not a number"),
    ("rails.width", True, "rails.width = True is not a number"),
    ("ties.height", None, "ties.height is missing"),
    ("grid", [0.005], "grid = [0.005] is not a number"),
    ("rails.vss_y", [0.0], "rails.vss_y"),
    ("rails.vss_y", [0.0, "top"], "rails.vss_y"),
    ("levels.jogs", [4.2, 3.6], "levels.jogs = [4.2, 3.6] is not a list of 3 numbers"),
    ("levels.jogs", [4.2, 3.6, 3.0, 2.4], "levels.jogs"),
    ("levels.jogs", [4.2, "3.6", 3.0], "levels.jogs"),
    ("levels.jogs", 4.2, "levels.jogs"),
    ("site.name", 12, "site.name = 12 is not a string"),
    ("rows", [0.76, 3.0], "rows must be a JSON object"),
    ("slots.n_row", 2.24, "slots.n_row must be a JSON object"),
]


def read_variant(write_json, changes):
    data = BASE
    for key, value in changes.items():
        data = set_key(data, key, value)
    path = write_json(data, "double_row.json")
    return path, lambda: template.read(path)


def test_case_template_reads():
    print("reading the test case template")
    cell_template = template.read(CASES / "template" / "double_row.json")
    assert cell_template.value("rails.width") == 0.44
    assert cell_template.value("rails.vss_y.1") == 7.56
    assert cell_template.slot_max_w("n_row") == 2.20
    assert cell_template.value("levels.jogs") == (4.20, 3.60, 3.00)


def test_repository_template_reads():
    print("reading template/double_row.json")
    cell_template = template.read(ROOT / "template" / "double_row.json")
    assert cell_template["site"]["height"] == 2 * cell_template["kit_row_height"]


def test_template_is_read_only(case_template):
    with pytest.raises(TypeError):
        case_template["rails"]["width"] = 0.2
    with pytest.raises(TypeError):
        case_template.values["grid"] = 0.001


@pytest.mark.parametrize("key, at_limit, past_limit, context", LIMITS)
def test_limit(write_json, key, at_limit, past_limit, context):
    print(f"{key}: {at_limit} must pass, {past_limit} must fail" + (f", with {context}" if context else ""))
    path, read = read_variant(write_json, {**context, key: at_limit})
    read()

    path, read = read_variant(write_json, {**context, key: past_limit})
    with pytest.raises(TemplateError) as failure:
        read()
    message = str(failure.value)
    print(message)
    assert path.name in message
    assert key in message


@pytest.mark.parametrize("key, past_limit", IMPLIED)
def test_implied_limit(write_json, key, past_limit):
    print(f"{key}: {past_limit} must fail")
    path, read = read_variant(write_json, {key: past_limit})
    with pytest.raises(TemplateError) as failure:
        read()
    message = str(failure.value)
    print(message)
    assert path.name in message
    assert key in message


@pytest.mark.parametrize("jogs", [[3.00, 3.60, 4.20], [4.20, 4.20, 3.00], [4.20, 3.00, 3.60]])
def test_jogs_must_fall(write_json, jogs):
    print(f"levels.jogs = {jogs} must fail")
    path, read = read_variant(write_json, {"levels.jogs": jogs})
    with pytest.raises(TemplateError) as failure:
        read()
    message = str(failure.value)
    print(message)
    assert path.name in message and "levels.jogs" in message


@pytest.mark.parametrize("at_limit, past_limit", TRACK_WIDTH_LIMITS)
def test_track_clearance_follows_widths(write_json, at_limit, past_limit):
    read_variant(write_json, at_limit)[1]()
    with pytest.raises(TemplateError, match="vddh_track.y"):
        read_variant(write_json, past_limit)[1]()


@pytest.mark.parametrize("rail_y", [0.0, 3.78, 7.56])
def test_track_on_rail_fails(write_json, rail_y):
    with pytest.raises(TemplateError, match="vddh_track.y"):
        read_variant(write_json, {"vddh_track.y": rail_y})[1]()


def test_track_outside_cell_fails(write_json):
    with pytest.raises(TemplateError, match="outside the cell"):
        read_variant(write_json, {"vddh_track.y": 7.40})[1]()


@pytest.mark.parametrize("key, value", OFF_GRID)
def test_off_grid(write_json, key, value):
    path, read = read_variant(write_json, {key: value})
    with pytest.raises(TemplateError) as failure:
        read()
    message = str(failure.value)
    print(message)
    assert path.name in message and key in message and "grid" in message


@pytest.mark.parametrize("key, value, words", STRUCTURE)
def test_structure(write_json, key, value, words):
    path, read = read_variant(write_json, {key: value})
    with pytest.raises(TemplateError) as failure:
        read()
    message = str(failure.value)
    print(message)
    assert path.name in message and words in message


def test_missing_file(tmp_path):
    path = tmp_path / "double_row.json"
    with pytest.raises(TemplateError) as failure:
        template.read(path)
    assert str(path) in str(failure.value) and "missing" in str(failure.value)


@pytest.mark.parametrize("case", ["garbled.json", "not_json.json"])
def test_garbled_file(case):
    with pytest.raises(TemplateError) as failure:
        template.read(CASES / "template" / case)
    message = str(failure.value)
    print(message)
    assert case in message and "not valid JSON" in message


def test_top_level_must_be_object(write_json):
    path = write_json([BASE], "double_row.json")
    with pytest.raises(TemplateError, match="must be a JSON object"):
        template.read(path)


def test_missing_slot_names_template(case_template):
    with pytest.raises(TemplateError) as failure:
        case_template.slot_max_w("wide_p", "slot of a device")
    message = str(failure.value)
    assert "double_row.json" in message and "slots.wide_p is missing" in message
