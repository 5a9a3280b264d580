"""Oxide stress deck tests"""

import os
import shutil
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from conftest import CASES
from estuary import layout, oxide, sizes, template
from estuary.__main__ import main
from estuary.errors import EstuaryError
from estuary.oxide import OxideError
from estuary.topology import topology_for

DRAW = CASES / "oxide" / "draw.rb"
KIT_GDS = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")
KIT_INVERTER = "sg13g2_inv_1"
WORKERS = 4

# Runs that decide, as (GDS, deck options, gate markers, source/drain markers). A GDS
# name in capitals comes from draw.rb.
DECIDED = {
    "gate_on_vddh": ("GATE_ON_VDDH", {}, 1, 0),
    "drain_on_high": ("DRAIN_ON_HIGH", {}, 0, 1),
    "gate_through_channel": ("GATE_THROUGH_CHANNEL", {}, 1, 0),
    "separate_domains": ("SEPARATE_DOMAINS", {}, 0, 0),
    "shared_ground": ("SHARED_GROUND", {}, 0, 0),
    "declared_pin": ("DECLARED_PIN", {"high": ("P",)}, 2, 0),
    "undeclared_pin": ("DECLARED_PIN", {}, 0, 0),
    "well_on_vddh": ("WELL_ON_VDDH", {}, 0, 1),
    "highest_first": ("HIGHEST_FIRST", {}, 0, 1),
    "highest_last": ("HIGHEST_LAST", {}, 0, 1),
    "hierarchy": ("HIERARCHY", {}, 0, 2),
    "core_only_without_vddh": ("CORE_ONLY", {"vddh": False}, 0, 0),
    "named_top_cell": ("TWO_TOPS", {"cell": "SHARED_GROUND"}, 0, 0),
    "lsup_x1": ("LSUP_X1", {"high": ("Y",)}, 0, 0),
    "kit_inverter": ("kit", {"cell": KIT_INVERTER, "vddh": False}, 0, 0),
    "kit_inverter_input_high": ("kit", {"cell": KIT_INVERTER, "vddh": False, "high": ("A",)}, 2, 0),
}

# Runs that cannot decide, as (GDS, deck options, words of the message)
UNDECIDED = {
    "missing_gds": ("NOT_DRAWN", {}, "GDS file is missing"),
    "random_bytes": ("random_bytes", {}, "cannot be read as GDS"),
    "truncated": ("truncated", {}, "cannot be read as GDS"),
    "no_devices": ("NO_DEVICES", {}, "no MOS device was extracted"),
    "no_ground": ("NO_GROUND", {}, "no net is labelled VSS"),
    "no_vddh": ("CORE_ONLY", {}, "no net is labelled VDDH"),
    "unknown_high": ("DECLARED_PIN", {"high": ("P", "NOPE")}, "no net is labelled NOPE"),
    "supply_as_high": ("DECLARED_PIN", {"high": ("VDD",)}, "is the 1.2 V supply"),
    "two_tops": ("TWO_TOPS", {}, "has 2 top cells"),
    "no_such_cell": ("CORE_ONLY", {"cell": "NOPE"}, "has no cell NOPE"),
    "shorted_supplies": ("SHORTED_SUPPLIES", {}, "carries the labels VDD and VDDH"),
    "vddh_label_without_vddh": ("SHORTED_SUPPLIES", {"vddh": False}, "checked without a VDDH supply"),
}


@pytest.fixture(scope="module")
def kit_gds():
    root = os.environ.get("PDK_ROOT")
    if not root:
        pytest.fail("PDK_ROOT is not set; the oxide tests need the IHP SG13G2 kit (PDK_ROOT=/opt/pdk)", pytrace=False)
    path = Path(root) / KIT_GDS
    if not path.is_file():
        pytest.fail(f"{path} is missing; PDK_ROOT={root} holds no IHP SG13G2 kit", pytrace=False)
    return path


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("oxide_cases")

    # Draw the cases and a clean LSUP_X1 side by side
    print("drawing the oxide cases and LSUP_X1")
    vector = sizes.read("LSUP_X1", template.read(template.DEFAULT_PATH), CASES / "sizes" / "LSUP_X1.json")
    with ThreadPoolExecutor(max_workers=2) as pool:
        cases = pool.submit(layout.klayout, DRAW, {"out": folder}, "drawing the oxide cases")
        cell = pool.submit(layout.draw, "LSUP_X1", topology_for("LSUP_X1"), vector.sizes, template.DEFAULT_PATH, folder)
        cases.result()
        cell.result()

    # Spoil two files, one with bytes of no format and one cut in half
    (folder / "random_bytes.gds").write_bytes(bytes((index * 97 + 13) % 256 for index in range(2048)))
    whole = (folder / "GATE_ON_VDDH.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    return folder


def deck_run(folder, kit, name, gds, options):
    path = kit if gds == "kit" else folder / f"{gds}.gds"
    try:
        return oxide.check(path, folder / "reports" / f"{name}.lyrdb", **options)
    except EstuaryError as failure:
        return failure


@pytest.fixture(scope="module")
def outcomes(drawn, kit_gds):
    runs = {name: entry[:2] for name, entry in {**DECIDED, **UNDECIDED}.items()}
    print(f"running the deck {len(runs)} times, {WORKERS} at once")
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(deck_run, drawn, kit_gds, name, *run) for name, run in runs.items()}
        return {name: future.result() for name, future in futures.items()}


def decided(outcomes, name):
    outcome = outcomes[name]
    if isinstance(outcome, Exception):
        pytest.fail(f"{name}: the deck did not decide: {outcome}", pytrace=False)
    return outcome


@pytest.mark.parametrize("name", DECIDED)
def test_case_gives_its_markers(outcomes, name):
    outcome = decided(outcomes, name)
    gate, source_drain = DECIDED[name][2:]
    print(f"{name}: {outcome.summary}")
    assert len(outcome.markers["gate"]) == gate
    assert len(outcome.markers["source_drain"]) == source_drain


@pytest.mark.parametrize("name", UNDECIDED)
def test_undecided_run_fails(outcomes, name):
    outcome = outcomes[name]
    print(f"{name}: {outcome}")
    assert isinstance(outcome, OxideError), f"{name} was decided: {getattr(outcome, 'summary', outcome)}"
    assert UNDECIDED[name][2] in str(outcome)


def test_marker_names_device_and_nets(outcomes):
    texts = {name: [marker.text for kind in oxide.KINDS for marker in decided(outcomes, name).markers[kind]]
             for name in ("gate_on_vddh", "drain_on_high", "gate_through_channel", "well_on_vddh")}
    assert texts["gate_on_vddh"] == ["sg13_lv_nmos $1: gate on VDDH"]
    assert texts["drain_on_high"][0].endswith("drain on X")
    assert texts["gate_through_channel"][0].endswith("gate on X")
    assert texts["well_on_vddh"][0].endswith("well on VDDH")
    assert "drain" not in texts["well_on_vddh"][0] and "source" not in texts["well_on_vddh"][0]


def test_highest_level_wins_in_either_order(outcomes):
    # X is joined to VDD by a thin PMOS and to VDDH by an hv PMOS, listed in both orders
    for name in ("highest_first", "highest_last"):
        [marker] = decided(outcomes, name).markers["source_drain"]
        print(f"{name}: {marker.text}")
        assert marker.text.startswith("sg13_lv_pmos") and "drain on X" in marker.text


def test_marker_covers_the_gate(outcomes):
    [marker] = decided(outcomes, "gate_on_vddh").markers["gate"]
    assert marker.box == db.DBox(0.935, 0.0, 1.065, 0.6)


def test_markers_follow_the_placed_cell(outcomes):
    # Only the inverter turned by 180 degrees at x = 20 um sits on VDDH
    markers = decided(outcomes, "hierarchy").markers["source_drain"]
    boxes = sorted((marker.box.left, marker.box.bottom, marker.box.right, marker.box.top) for marker in markers)
    assert boxes == [pytest.approx((14.935, 3.4, 15.065, 4.0)), pytest.approx((18.935, 3.4, 19.065, 4.0))]


@pytest.mark.parametrize("text, words", [
    ("", "cannot be read as a report"),
    ("<report-database></report-database>\n", "has no gate or source_drain category"),
])
def test_garbled_report_is_refused(tmp_path, text, words):
    path = tmp_path / "garbled.lyrdb"
    path.write_text(text)
    with pytest.raises(OxideError) as failure:
        oxide.markers(path)
    print(failure.value)
    assert words in str(failure.value)


def test_report_without_a_kind_is_refused(tmp_path):
    database = rdb.ReportDatabase("oxide")
    database.create_category("gate")
    database.save(str(tmp_path / "gate_only.lyrdb"))
    with pytest.raises(OxideError, match="has no source_drain category"):
        oxide.markers(tmp_path / "gate_only.lyrdb")


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(OxideError, match="report is missing"):
        oxide.markers(tmp_path / "none.lyrdb")


def test_garbled_vddh_option_fails(drawn):
    variables = {"input": drawn / "CORE_ONLY.gds", "report": drawn / "vddh.lyrdb", "vddh": "maybe"}
    with pytest.raises(layout.LayoutError, match="vddh must be yes or no"):
        layout.klayout(oxide.DECK, variables, "checking CORE_ONLY")


@pytest.mark.parametrize("cell, high, vddh", [
    ("LSUP_X1", ("Y",), True),
    ("LSDN_X1", ("A",), True),
    ("ISO_AND_X1", (), False),
])
def test_driver_starts_from_the_vddh_pins(monkeypatch, cell, high, vddh):
    asked = {}
    monkeypatch.setattr(oxide, "check", lambda gds, report, **options: asked.update(options))
    oxide.check_cell(cell)
    assert asked == {"cell": cell, "high": high, "vddh": vddh}


def gds_folder(tmp_path, source, cell):
    """A GDS folder holding source with its top cell renamed to cell."""
    folder = tmp_path / "gds"
    folder.mkdir(exist_ok=True)
    drawing = db.Layout()
    drawing.read(str(source))
    drawing.top_cell().name = cell
    drawing.write(str(folder / f"{cell}.gds"))
    return folder


def test_driver_passes_a_clean_cell(tmp_path, drawn, capsys):
    folder = tmp_path / "gds"
    folder.mkdir()
    shutil.copy(drawn / "LSUP_X1.gds", folder)
    assert main(["oxide", "LSUP_X1", "--gds", str(folder), "--to", str(tmp_path / "reports")]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "LSUP_X1: no markers, 8 devices (2 thin), 4 nets at 3.3 V" in printed


def test_driver_fails_on_a_marker(tmp_path, drawn, capsys):
    # The driver names Y as a 3.3 V pin of LSUP_X1, which adds the thin NMOS to the well marker
    folder = gds_folder(tmp_path, drawn / "WELL_ON_VDDH.gds", "LSUP_X1")
    assert main(["oxide", "LSUP_X1", "--gds", str(folder), "--to", str(tmp_path / "reports")]) == 1
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert "LSUP_X1: 2 markers (0 gate, 2 source_drain)" in printed.out
    assert "1 of 1 cells did not pass" in printed.err
    assert (tmp_path / "reports" / "LSUP_X1.lyrdb").is_file()


def test_driver_fails_on_a_missing_gds(tmp_path, capsys):
    assert main(["oxide", "LSDN_X1", "--gds", str(tmp_path), "--to", str(tmp_path / "reports")]) == 1
    printed = capsys.readouterr().out
    print(printed)
    assert "LSDN_X1: failed:" in printed and "GDS file is missing" in printed


# Any layout, as the block's routed GDS is checked

def test_layout_driver_passes_a_clean_layout(tmp_path, drawn, capsys):
    gds = drawn / "SHARED_GROUND.gds"
    assert main(["oxide-layout", str(gds), "--cell", "SHARED_GROUND", "--to", str(tmp_path)]) == 0
    printed = capsys.readouterr().out
    print(printed)
    assert "0 gate and 0 source/drain markers" in printed


@pytest.mark.parametrize("high, code, words", [("P", 1, "2 markers (2 gate, 0 source_drain)"), ("", 0, "0 gate and 0")])
def test_layout_driver_takes_the_declared_pins(tmp_path, drawn, capsys, high, code, words):
    gds = drawn / "DECLARED_PIN.gds"
    assert main(["oxide-layout", str(gds), "--cell", "DECLARED_PIN", "--high", high, "--to", str(tmp_path)]) == code
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert words in printed.out + printed.err


def test_layout_driver_fails_on_a_missing_gds(tmp_path, capsys):
    assert main(["oxide-layout", str(tmp_path / "afe_ctrl.gds"), "--cell", "afe_ctrl", "--to", str(tmp_path)]) == 1
    assert "GDS file is missing" in capsys.readouterr().err
