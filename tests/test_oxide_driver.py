"""Oxide check driver tests"""

import json
import shutil
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from estuary import layout, oxide
from estuary.__main__ import main
from estuary.oxide import OxideError
from test_oxide import KIT_NAMES, drawn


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


def test_batch_run_names_an_unknown_variable(drawn, tmp_path):
    batch = tmp_path / "batch.json"
    good = {"input": str(drawn / "SHARED_GROUND.gds"), "report": str(tmp_path / "good.lyrdb")}
    batch.write_text(json.dumps([good, {**good, "hihg": "P"}]))
    layout.klayout(oxide.DECK, {"batch": batch, "results": tmp_path / "results.json"}, "checking a batch")
    results = json.loads((tmp_path / "results.json").read_text())
    print(results)
    assert [result["passed"] for result in results] == [True, False]
    assert "run 2 sets hihg, which the deck does not take" in results[1]["message"]


def test_garbled_batch_fails(tmp_path):
    batch = tmp_path / "batch.json"
    batch.write_text('[{"input": ')
    variables = {"batch": batch, "results": tmp_path / "results.json"}
    with pytest.raises(layout.LayoutError, match="cannot be read as a batch of runs"):
        layout.klayout(oxide.DECK, variables, "checking a batch")
    assert not (tmp_path / "results.json").exists()


@pytest.mark.parametrize("results, words", [
    (None, "no results were written"),
    ("[{\"passed\": true,", "no results were written"),
    ("[]", "0 results for 2 runs"),
    ("{}", "no list of results for 2 runs"),
    ('[{"passed": "yes", "message": "x"}, {"passed": true}]', "is garbled"),
    ('[{"passed": true, "message": "oxide: A: 1 devices"}, {"passed": true, "message": ""}]', "without a summary line"),
])
def test_batch_without_usable_results_fails(monkeypatch, tmp_path, results, words):
    def klayout(script, variables, what):
        if results is not None:
            Path(variables["results"]).write_text(results)
        return []

    monkeypatch.setattr(layout, "klayout", klayout)
    runs = [{"gds": tmp_path / f"{name}.gds", "report": tmp_path / f"{name}.lyrdb"} for name in ("A", "B")]
    outcomes = oxide.check_all(runs)
    print(outcomes)
    assert len(outcomes) == 2
    assert all(isinstance(outcome, OxideError) and words in str(outcome) for outcome in outcomes)


def test_garbled_vddh_option_fails(drawn):
    variables = {"input": drawn / "CORE_ONLY.gds", "report": drawn / "vddh.lyrdb", "vddh": "maybe"}
    with pytest.raises(layout.LayoutError, match="vddh must be yes or no"):
        layout.klayout(oxide.DECK, variables, "checking CORE_ONLY")


@pytest.mark.parametrize("cell, high, vddh", [
    ("LSUP_X1", ("Y",), True),
    ("LSDN_X1", ("A",), True),
    ("LSDN_CC_X1", ("A",), True),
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
    assert "LSUP_X1: no markers, 11 devices (2 thin), 4 nets at 3.3 V" in printed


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


def test_driver_fails_on_an_unextracted_gate(tmp_path, drawn, capsys):
    # The clean LSUP_X1 beside it shows that each cell gets its own result from the batch
    folder = gds_folder(tmp_path, drawn / "HALF_THICK_MN2.gds", "LSUP_ISO0_X1")
    shutil.copy(drawn / "LSUP_X1.gds", folder)
    arguments = ["oxide", "LSUP_ISO0_X1", "LSUP_X1", "--gds", str(folder), "--to", str(tmp_path / "reports")]
    assert main(arguments) == 1
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert "LSUP_ISO0_X1: failed:" in printed.out and "2 of 17 gates" in printed.out
    assert "LSUP_X1: no markers, 11 devices (2 thin)" in printed.out
    assert "1 of 2 cells did not pass" in printed.err
    assert not (tmp_path / "reports" / "LSUP_ISO0_X1.lyrdb").exists()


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


@pytest.mark.parametrize("names, expected", [
    ([], {"ground": "VSS", "core": "VDD", "high_supply": "VDDH"}),
    (["--ground", "vss", "--core", "vdd", "--high-supply", "iovdd"], KIT_NAMES),
    (["--ground", ""], {"ground": "", "core": "VDD", "high_supply": "VDDH"}),
])
def test_layout_driver_passes_the_supply_names(monkeypatch, tmp_path, names, expected):
    asked = {}

    def check(gds, report, **options):
        asked.update(options)
        return oxide.Outcome("afe_ctrl", {kind: [] for kind in oxide.KINDS}, "summary", report)

    monkeypatch.setattr(oxide, "check", check)
    gds = tmp_path / "afe_ctrl.gds"
    assert main(["oxide-layout", str(gds), "--cell", "afe_ctrl", *names, "--to", str(tmp_path)]) == 0
    assert {name: asked[name] for name in expected} == expected
