"""Size vector tests"""

import dataclasses

import pytest

from conftest import CASES, ROOT, load_case, set_key
from estuary import sizes, template
from estuary.errors import EstuaryError
from estuary.sizes import SizesError
from estuary.topology import topology_for

BASES = {cell: load_case(f"sizes/{cell}.json") for cell in ("LSUP_X1", "LSDN_X1")}

# Limits as (cell, entry, value at the limit, value just past it)
LIMITS = [
    ("LSUP_X1", "in_n_w", 0.30, 0.295),
    ("LSUP_X1", "in_n_w", 2.20, 2.205),
    ("LSUP_X1", "load_p_w", 0.30, 0.295),
    ("LSUP_X1", "load_p_w", 1.06, 1.065),
    ("LSUP_X1", "load_p_l", 0.45, 0.445),
    ("LSUP_X1", "load_p_l", 2.0, 2.005),
    ("LSUP_X1", "out_n_w", 0.30, 0.295),
    ("LSUP_X1", "out_n_w", 2.20, 2.205),
    ("LSUP_X1", "out_p_w", 0.30, 0.295),
    ("LSUP_X1", "out_p_w", 1.91, 1.915),
    ("LSUP_X1", "inv_n_w", 0.30, 0.295),
    ("LSUP_X1", "inv_n_w", 0.65, 0.655),
    ("LSUP_X1", "inv_p_w", 0.30, 0.295),
    ("LSUP_X1", "inv_p_w", 1.24, 1.245),
    ("LSDN_X1", "first_n_w", 0.30, 0.295),
    ("LSDN_X1", "first_n_w", 2.20, 2.205),
    ("LSDN_X1", "first_p_w", 0.30, 0.295),
    ("LSDN_X1", "first_p_w", 1.91, 1.915),
    ("LSDN_X1", "second_n_w", 0.30, 0.295),
    ("LSDN_X1", "second_n_w", 2.20, 2.205),
    ("LSDN_X1", "second_p_w", 0.30, 0.295),
    ("LSDN_X1", "second_p_w", 1.76, 1.765),
]

OFF_GRID = [
    ("LSUP_X1", "in_n_w", 2.001),
    ("LSUP_X1", "load_p_l", 0.452),
    ("LSDN_X1", "second_p_w", 1.9999),
]

# Broken structure as (cell, key, value, words the message must hold)
STRUCTURE = [
    ("LSUP_X1", "cell", "LSDN_X1", "cell = 'LSDN_X1' does not match LSUP_X1"),
    ("LSUP_X1", "topology", "LSDN", "topology = 'LSDN' does not match LSUP"),
    ("LSUP_X1", "made_by", None, "key made_by is missing"),
    ("LSUP_X1", "made_by", " ", "made_by must name the command"),
    ("LSUP_X1", "made_by", 3, "made_by must name the command"),
    ("LSUP_X1", "sizes", None, "key sizes is missing"),
    ("LSUP_X1", "comment", "x", "unknown key comment"),
    ("LSUP_X1", "sizes.in_n_w", None, "entry sizes.in_n_w of LSUP is missing"),
    ("LSUP_X1", "sizes.in_p_w", 1.0, "unknown entry sizes.in_p_w"),
    ("LSUP_X1", "sizes.out_p_w", "1.6", "sizes.out_p_w = '1.6' is not a number"),
    ("LSUP_X1", "sizes.out_p_w", None, "entry sizes.out_p_w of LSUP is missing"),
    ("LSUP_X1", "sizes", [2.0, 0.3], "sizes must be a JSON object"),
    ("LSDN_X1", "sizes.second_p_w", False, "sizes.second_p_w = False is not a number"),
]


def read_variant(write_json, cell, changes, cell_template, topology=None):
    data = BASES[cell]
    for key, value in changes.items():
        data = set_key(data, key, value)
    path = write_json(data, f"{cell}.json")
    return path, lambda: sizes.read(cell, cell_template, path, topology)


def expect_failure(read, *words):
    with pytest.raises(SizesError) as failure:
        read()
    message = str(failure.value)
    print(message)
    for word in words:
        assert word in message
    return message


@pytest.mark.parametrize("cell", ["LSUP_X1", "LSDN_X1"])
def test_case_vectors_read(case_template, cell):
    print(f"reading the {cell} test case")
    vector = sizes.read(cell, case_template, CASES / "sizes" / f"{cell}.json")
    assert vector.cell == cell
    assert tuple(vector.sizes) == topology_for(cell).entries


@pytest.mark.parametrize("cell", ["LSUP_X1", "LSDN_X1"])
def test_committed_vectors_read(cell):
    print(f"reading cells/sizes/{cell}.json with template/double_row.json")
    cell_template = template.read(ROOT / "template" / "double_row.json")
    vector = sizes.read(cell, cell_template)
    assert vector.made_by


@pytest.mark.parametrize("cell, entry, at_limit, past_limit", LIMITS)
def test_limit(write_json, case_template, cell, entry, at_limit, past_limit):
    print(f"{cell} {entry}: {at_limit} must pass, {past_limit} must fail")
    read_variant(write_json, cell, {f"sizes.{entry}": at_limit}, case_template)[1]()

    path, read = read_variant(write_json, cell, {f"sizes.{entry}": past_limit}, case_template)
    expect_failure(read, path.name, f"sizes.{entry}")


@pytest.mark.parametrize("cell, entry, value", OFF_GRID)
def test_off_grid(write_json, case_template, cell, entry, value):
    path, read = read_variant(write_json, cell, {f"sizes.{entry}": value}, case_template)
    expect_failure(read, path.name, f"sizes.{entry}", "grid")


@pytest.mark.parametrize("cell, key, value, words", STRUCTURE)
def test_structure(write_json, case_template, cell, key, value, words):
    path, read = read_variant(write_json, cell, {key: value}, case_template)
    expect_failure(read, path.name, words)


def test_unknown_cell(write_json, case_template):
    path = write_json(set_key(BASES["LSUP_X1"], "cell", "LSUP_X9"), "LSUP_X9.json")
    with pytest.raises(EstuaryError) as failure:
        sizes.read("LSUP_X9", case_template, path)
    assert "no topology for cell LSUP_X9" in str(failure.value)


def test_missing_file(tmp_path, case_template):
    path = tmp_path / "LSUP_X1.json"
    expect_failure(lambda: sizes.read("LSUP_X1", case_template, path), str(path), "missing")


def test_garbled_file(case_template):
    expect_failure(
        lambda: sizes.read("LSUP_X1", case_template, CASES / "sizes" / "garbled.json"),
        "garbled.json",
        "not valid JSON",
    )


def test_slot_the_generators_lack_fails(write_json, case_template):
    topology = changed_topology("LSDN_X1", "MPY", slot="wide_p")
    message = expect_failure(read_variant(write_json, "LSDN_X1", {}, case_template, topology)[1], "topologies.py", "MPY")
    assert "slot wide_p" in message and "band_p" in message


def changed_topology(cell, names, **changes):
    topology = topology_for(cell)
    devices = tuple(dataclasses.replace(device, **changes) if device.name in names.split() else device for device in topology.devices)
    return dataclasses.replace(topology, devices=devices)


@pytest.mark.parametrize("name, at_limit, past_limit", [("MNI", 0.13, 0.125), ("MPI", 0.13, 0.125), ("MN1", 0.45, 0.445), ("MPO", 0.45, 0.445)])
def test_fixed_length_limit(write_json, case_template, name, at_limit, past_limit):
    print(f"{name} fixed l: {at_limit} must pass, {past_limit} must fail")
    read_variant(write_json, "LSUP_X1", {}, case_template, changed_topology("LSUP_X1", name, l=at_limit))[1]()

    topology = changed_topology("LSUP_X1", name, l=past_limit)
    expect_failure(read_variant(write_json, "LSUP_X1", {}, case_template, topology)[1], "topologies.py", name)


def test_fixed_length_ceiling(write_json, case_template):
    read_variant(write_json, "LSUP_X1", {}, case_template, changed_topology("LSUP_X1", "MNO", l=2.0))[1]()
    topology = changed_topology("LSUP_X1", "MNO", l=2.005)
    expect_failure(read_variant(write_json, "LSUP_X1", {}, case_template, topology)[1], "topologies.py", "MNO", "2.005")


def test_thin_length_entry(write_json, case_template):
    # Give the input inverter its own length entry so the lv floor applies to an entry
    topology = topology_for("LSUP_X1")
    devices = tuple(dataclasses.replace(device, l="inv_l") if device.name in ("MNI", "MPI") else device for device in topology.devices)
    topology = dataclasses.replace(topology, entries=topology.entries + ("inv_l",), devices=devices)

    read_variant(write_json, "LSUP_X1", {"sizes.inv_l": 0.13}, case_template, topology)[1]()
    path, read = read_variant(write_json, "LSUP_X1", {"sizes.inv_l": 0.125}, case_template, topology)
    expect_failure(read, path.name, "sizes.inv_l", "lv")


@pytest.mark.parametrize("cell, count, entry, passing, failing", [
    ("LSUP_X1", "out_nf", "out_n_w", (0.60, 4.40), (0.59, 4.41, 0.605)),
    ("LSUP_X1", "out_nf", "out_p_w", (0.60, 3.82), (0.59, 3.83)),
    ("LSDN_X1", "second_p_nf", "second_p_w", (0.60, 3.52), (0.59, 3.53)),
])
def test_finger_width(write_json, case_template, cell, count, entry, passing, failing):
    print(f"{cell} {entry} over two fingers: {passing} must pass, {failing} must fail")
    for value in passing:
        read_variant(write_json, cell, {f"sizes.{count}": 2, f"sizes.{entry}": value}, case_template)[1]()
    for value in failing:
        path, read = read_variant(write_json, cell, {f"sizes.{count}": 2, f"sizes.{entry}": value}, case_template)
        expect_failure(read, path.name, f"sizes.{entry}", "2 fingers")


@pytest.mark.parametrize("value", [0, -1, 1.5, 2.0, "2", True, None])
def test_finger_count_must_be_whole(write_json, case_template, value):
    path, read = read_variant(write_json, "LSUP_X1", {"sizes.out_nf": value}, case_template)
    words = ("entry sizes.out_nf of LSUP is missing",) if value is None else ("sizes.out_nf", "finger count")
    expect_failure(read, path.name, *words)


def test_three_fingers_read(write_json, case_template):
    read_variant(write_json, "LSUP_X1", {"sizes.out_nf": 3, "sizes.out_n_w": 2.4, "sizes.out_p_w": 4.8}, case_template)[1]()


def test_fixed_fingers_other_than_one_fail(write_json, case_template):
    # The pair shares one chain, so the generator can draw it only with one finger each
    topology = changed_topology("LSUP_X1", "MN1 MN2", fingers=2)
    expect_failure(read_variant(write_json, "LSUP_X1", {}, case_template, topology)[1], "topologies.py", "MN1", "fixed count")


def test_unknown_model(write_json, case_template):
    topology = changed_topology("LSUP_X1", "MNO", model="nokit_nmos")
    expect_failure(read_variant(write_json, "LSUP_X1", {}, case_template, topology)[1], "topologies.py", "nokit_nmos")
