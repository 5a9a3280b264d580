"""Generator driver tests"""

import dataclasses
import json

import klayout.db as db
import pytest

from conftest import CASES, ROOT
from estuary import layers, layout, template
from estuary.layout import LayoutError
from estuary.topology import data, topology_for

LSUP = json.loads((CASES / "sizes" / "LSUP_X1.json").read_text())["sizes"]
LSDN = json.loads((CASES / "sizes" / "LSDN_X1.json").read_text())["sizes"]
ISOLATED = {
    name: json.loads((CASES / "sizes" / f"{cell}.json").read_text())["sizes"]
    for name, cell in (("LSUP_ISO0", "LSUP_ISO0_X1"), ("ISO_AND", "ISO_AND_X1"))
}
CROSS_DOWN = json.loads((CASES / "sizes" / "LSDN_CC_X1.json").read_text())["sizes"]

# One device of each slot, as (topology, size entry)
SLOTS = {
    "inv_n": ("LSUP", "inv_n_w"),
    "inv_p": ("LSUP", "inv_p_w"),
    "n_row": ("LSUP", "in_n_w"),
    "p_row": ("LSUP", "out_p_w"),
    "p_load": ("LSUP", "load_p_w"),
    "band_p": ("LSDN", "second_p_w"),
}


@pytest.fixture(scope="module")
def limits():
    print("asking the generators for their slot limits")
    return layout.slot_limits(template.read(CASES / "template" / "double_row.json").path)


def plan(points):
    return layout.plan(points, CASES / "template" / "double_row.json")["cells"]


def test_every_slot_has_a_limit(limits):
    used = {device.slot for topology in data().TOPOLOGIES.values() for device in topology.devices}
    assert used == set(limits)
    assert set(SLOTS) == set(limits)


def test_limits_follow_the_template(tmp_path, limits):
    # Raise the upper row's top by one grid step and only the upper-row slots grow
    values = json.loads((CASES / "template" / "double_row.json").read_text())
    values["rows"]["p_y1"] = round(values["rows"]["p_y1"] + 0.005, 3)
    path = tmp_path / "double_row.json"
    path.write_text(json.dumps(values))
    grown = layout.slot_limits(template.read(path).path)
    changed = {slot for slot in limits if abs(grown[slot] - limits[slot]) > 1e-9}
    assert changed == {"p_row", "p_load"}
    assert grown["p_row"] == pytest.approx(limits["p_row"] + 0.005)


def test_generator_refuses_past_each_slot(limits):
    points = []
    for slot, (name, entry) in SLOTS.items():
        base = LSUP if name == "LSUP" else LSDN
        topology = data().TOPOLOGIES[name]
        points.append((f"{slot}_AT", topology, {**base, entry: limits[slot]}))
        points.append((f"{slot}_PAST", topology, {**base, entry: round(limits[slot] + 0.005, 3)}))
    cells = {cell["name"]: cell for cell in plan(points)}
    for slot in SLOTS:
        print(f"{slot}: {limits[slot]} drawn, one step more refused")
        assert "error" not in cells[f"{slot}_AT"], cells[f"{slot}_AT"]
        assert cells[f"{slot}_AT"]["sites"] >= 15
        assert f"slot {slot}" in cells[f"{slot}_PAST"]["error"]


@pytest.mark.parametrize("name", sorted(ISOLATED))
def test_isolation_gate_refuses_past_each_slot(limits, name):
    topology = data().TOPOLOGIES[name]
    entries = {"nand_n_w": "inv_n", "nand_p_w": "inv_p", "inv_n_w": "inv_n", "inv_p_w": "inv_p"}
    points = []
    for entry, slot in entries.items():
        points.append((f"{entry}_AT", topology, {**ISOLATED[name], entry: limits[slot]}))
        points.append((f"{entry}_PAST", topology, {**ISOLATED[name], entry: round(limits[slot] + 0.005, 3)}))
    cells = {cell["name"]: cell for cell in plan(points)}
    for entry, slot in entries.items():
        print(f"{name} {entry}: {limits[slot]} drawn, one step more refused")
        assert "error" not in cells[f"{entry}_AT"], cells[f"{entry}_AT"]
        assert f"slot {slot}" in cells[f"{entry}_PAST"]["error"]


def test_cross_coupled_down_refuses_past_each_slot(limits):
    topology = data().TOPOLOGIES["LSDN_CC"]
    entries = {"in_n_w": "n_row", "load_p_w": "inv_p", "out_n_w": "inv_n", "out_p_w": "inv_p",
               "inv_n_w": "n_row", "inv_p_w": "p_row"}
    points = []
    for entry, slot in entries.items():
        points.append((f"{entry}_AT", topology, {**CROSS_DOWN, entry: limits[slot]}))
        points.append((f"{entry}_PAST", topology, {**CROSS_DOWN, entry: round(limits[slot] + 0.005, 3)}))
    cells = {cell["name"]: cell for cell in plan(points)}
    for entry, slot in entries.items():
        print(f"LSDN_CC {entry}: {limits[slot]} drawn in {cells[f'{entry}_AT'].get('sites')} sites, one step more refused")
        assert "error" not in cells[f"{entry}_AT"], cells[f"{entry}_AT"]
        assert f"slot {slot}" in cells[f"{entry}_PAST"]["error"]


def test_lengths_come_from_the_topology(tmp_path):
    # Draw LSUP_X1 with the input pair and the loads at 0.5 um and find 0.5 um gates in the GDS.
    # The output stage keeps 0.45 um, the longest its column under the well's top takes.
    topology = topology_for("LSUP_X1")
    devices = tuple(dataclasses.replace(device, l=0.5) if device.name in ("MN1", "MN2") else device
                    for device in topology.devices)
    longer = dataclasses.replace(topology, devices=devices)
    gds = tmp_path / "LONG_X1.gds"
    assert "error" not in plan([("LONG_X1", longer, {**LSUP, "load_p_l": 0.5}, gds)])[0]

    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    activ = db.Region(top.begin_shapes_rec(drawn.find_layer(*layers.layer("Activ.drawing"))))
    poly = db.Region(top.begin_shapes_rec(drawn.find_layer(*layers.layer("GatPoly.drawing"))))
    # a gate's length runs across its channel: x in the lower row, y in the well's columns
    lengths = set()
    for gate in (activ & poly).each():
        box = gate.bbox()
        side = box.width() if box.top * drawn.dbu < 3.78 else box.height()
        lengths.add(round(side * drawn.dbu, 3))
    print(f"gate lengths drawn: {sorted(lengths)}")
    assert lengths == {0.13, 0.45, 0.5}


def test_fingers_are_drawn(tmp_path):
    # The output PMOS is drawn as two fingers in its column whatever out_nf says, and the output
    # NMOS as fingers short enough for the lower row; the totals are the sizes
    gds = tmp_path / "FOLD_X1.gds"
    sizes = {**LSUP, "out_nf": 3, "out_n_w": 2.1, "out_p_w": 4.5, "load_p_l": 0.6}
    assert "error" not in plan([("FOLD_X1", data().TOPOLOGIES["LSUP"], sizes, gds)])[0]
    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.top_cell()
    activ = db.Region(top.begin_shapes_rec(drawn.find_layer(*layers.layer("Activ.drawing"))))
    poly = db.Region(top.begin_shapes_rec(drawn.find_layer(*layers.layer("GatPoly.drawing"))))
    upper, lower = [], []
    for gate in (activ & poly).each():
        box = gate.bbox()
        (upper if box.bottom * drawn.dbu > 3.78 else lower).append(box)
    output_p = [round(box.width() * drawn.dbu, 3) for box in upper if round(box.height() * drawn.dbu, 3) == 0.45]
    output_n = [round(box.height() * drawn.dbu, 3) for box in lower if round(box.height() * drawn.dbu, 3) == 1.05]
    print(f"output PMOS fingers: {output_p}, output NMOS fingers: {output_n}")
    assert output_p == [2.25, 2.25]
    assert output_n == [1.05, 1.05]


def test_generator_refuses_the_keep_out_band(tmp_path):
    # Bar contacts from the band too: the rails' own tie contacts then lie in it
    values = json.loads((CASES / "template" / "double_row.json").read_text())
    values["rail_keep_out"]["layers"] = ["Via1", "Cont"]
    path = tmp_path / "double_row.json"
    path.write_text(json.dumps(values))
    cells = layout.plan([("BARRED_X1", data().TOPOLOGIES["LSUP"], LSUP)], template.read(path).path)["cells"]
    print(cells[0])
    assert "enters the keep-out band of the rail at y = 0" in cells[0]["error"]


def test_missing_template_fails(tmp_path):
    with pytest.raises(LayoutError) as failure:
        layout.plan([], tmp_path / "double_row.json")
    print(failure.value)
    assert "plan.rb" in str(failure.value)


def test_missing_klayout_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(LayoutError, match="klayout is not on PATH"):
        layout.plan([], ROOT / "template" / "double_row.json")


def test_drawn_cell_is_named(tmp_path):
    cell_template = template.read(ROOT / "template" / "double_row.json")
    gds = layout.draw("LSDN_X1", topology_for("LSDN_X1"), LSDN, cell_template.path, tmp_path)
    drawn = db.Layout()
    drawn.read(str(gds))
    assert drawn.top_cell().name == "LSDN_X1"


# The slot limits kept in build/

def test_slot_limits_are_planned_once_and_then_read(tmp_path, monkeypatch):
    template_path = CASES / "template" / "double_row.json"
    first = layout.slot_limits.__wrapped__(template_path, cache_dir=tmp_path)
    assert len(list(tmp_path.glob("*.json"))) == 1

    def no_session(*arguments, **keywords):
        raise AssertionError("a cached entry started KLayout")

    monkeypatch.setattr(layout, "plan", no_session)
    assert layout.slot_limits.__wrapped__(template_path, cache_dir=tmp_path) == first


def test_a_changed_template_or_garbled_entry_is_planned_again(tmp_path):
    template_path = CASES / "template" / "double_row.json"
    first = layout.slot_limits.__wrapped__(template_path, cache_dir=tmp_path / "cache")
    entry = next((tmp_path / "cache").glob("*.json"))

    # one byte more in the template is another key
    changed = tmp_path / "double_row.json"
    changed.write_bytes(template_path.read_bytes() + b"\n")
    assert layout.slot_limits.__wrapped__(changed, cache_dir=tmp_path / "cache") == first
    assert len(list((tmp_path / "cache").glob("*.json"))) == 2

    # a garbled entry is planned again and rewritten
    entry.write_text('{"p_row": "wide"', encoding="utf-8")
    assert layout.slot_limits.__wrapped__(template_path, cache_dir=tmp_path / "cache") == first
    assert json.loads(entry.read_text(encoding="utf-8")) == first
