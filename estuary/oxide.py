"""Oxide stress check driver"""

import json
import re
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb

from estuary import layout
from estuary.errors import EstuaryError
from estuary.layout import LayoutError
from estuary.topology import topology_for
from estuary.units import ROOT, shown_path

DECK = ROOT / "decks" / "oxide.drc"
REPORT_DIR = ROOT / "build" / "oxide"
KINDS = ("gate", "source_drain")
GROUND, CORE, HIGH_SUPPLY = "VSS", "VDD", "VDDH"

SUMMARY = re.compile(
    r"oxide: (?P<cell>\S+): (?P<devices>\d+) devices \((?P<thin>\d+) thin\), (?P<high>\d+) nets at 3\.3 V, "
    r"(?P<gate>\d+) gate and (?P<source_drain>\d+) source/drain markers"
)


class OxideError(EstuaryError):
    pass


@dataclass(frozen=True)
class Marker:
    text: str
    box: db.DBox


@dataclass(frozen=True)
class Outcome:
    cell: str
    markers: dict  # kind -> list of Marker
    summary: str  # the deck's summary line, or its error when it found markers
    report: Path

    @property
    def count(self):
        return sum(len(found) for found in self.markers.values())


def markers(report):
    """Markers of an oxide report by kind. A report without both kinds is refused."""
    report = Path(report)
    if not report.is_file():
        raise OxideError(f"{shown_path(report)}: report is missing")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(report))
    except RuntimeError as failure:
        raise OxideError(f"{shown_path(report)}: cannot be read as a report ({str(failure).splitlines()[0]})") from None

    kinds = {category.name(): category.rdb_id() for category in database.each_category()}
    missing = [kind for kind in KINDS if kind not in kinds]
    if missing:
        raise OxideError(f"{shown_path(report)}: has no {' or '.join(missing)} category")

    # Collect each item's text and the box around its gate
    found = {kind: [] for kind in KINDS}
    names = {number: name for name, number in kinds.items()}
    for item in database.each_item():
        texts = [value.string() for value in item.each_value() if value.is_string()]
        box = db.DBox()
        for value in item.each_value():
            if value.is_polygon():
                box += value.polygon().bbox()
        kind = names.get(item.category_id())
        if kind not in found:
            raise OxideError(f"{shown_path(report)}: holds a marker outside the {' and '.join(KINDS)} categories")
        if len(texts) != 1 or box.empty():
            raise OxideError(f"{shown_path(report)}: a {kind} marker lacks its device text or gate shape")
        found[kind].append(Marker(texts[0], box))
    return found


def deck_variables(gds, report, cell=None, high=(), vddh=True, ground=GROUND, core=CORE, high_supply=HIGH_SUPPLY):
    """The deck's variables for one run, with its old report removed."""
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    variables = {
        "input": str(Path(gds).resolve()),
        "report": str(report.resolve()),
        "high": ",".join(high),
        "vddh": "yes" if vddh else "no",
        "ground": ground,
        "core": core,
        "high_supply": high_supply,
    }
    if cell:
        variables["cell"] = cell
    return variables


def judge(name, report, passed, message):
    """The outcome of one run from its summary line, or from its error and the report it left.

    The deck raises on markers too, so a run that did not pass counts as decided only with its report."""
    report = Path(report)
    if not passed:
        if not report.exists() or "oxide stress markers" not in message:
            raise OxideError(message)
        found = markers(report)
        if not any(found.values()):
            raise OxideError(f"{message} (the report holds no marker)")
        return Outcome(name, found, message, report)

    if not SUMMARY.fullmatch(message):
        raise OxideError(f"{shown_path(DECK)}: checking {name} passed without a summary line ({message})")
    found = markers(report)
    if any(found.values()):
        raise OxideError(f"{shown_path(DECK)}: checking {name} passed with markers in {shown_path(report)}")
    return Outcome(name, found, message, report)


def check(gds, report, cell=None, **options):
    """Run the deck on one GDS. Markers are returned, an undecided run raises OxideError.

    The options are high (3.3 V pins), vddh (start from the 3.3 V supply) and ground, core and
    high_supply, which name the 0 V, 1.2 V and 3.3 V supply nets."""
    variables = deck_variables(gds, report, cell, **options)
    name = cell or Path(gds).stem
    try:
        lines = layout.klayout(DECK, variables, f"checking {name}")
    except LayoutError as failure:
        return judge(name, report, False, str(failure).replace(f"ERROR: In {DECK}: ", ""))

    summaries = [line.strip() for line in lines if SUMMARY.fullmatch(line.strip())]
    if len(summaries) != 1:
        raise OxideError(f"{shown_path(DECK)}: checking {name} printed {len(summaries)} summary lines")
    return judge(name, report, True, summaries[0])


def check_all(runs):
    """Run the deck once for many layouts, each run a dict of check()'s arguments.

    Every run gives an Outcome or an OxideError, in the order given."""
    runs = list(runs)
    names = [run.get("cell") or Path(run["gds"]).stem for run in runs]
    with tempfile.TemporaryDirectory(prefix="estuary-oxide-") as folder:
        batch = Path(folder) / "batch.json"
        results_path = Path(folder) / "results.json"
        batch.write_text(json.dumps([deck_variables(**run) for run in runs]), encoding="utf-8")
        try:
            layout.klayout(DECK, {"batch": batch, "results": results_path}, f"checking {len(runs)} layouts")
            results = json.loads(results_path.read_text(encoding="utf-8"))
        except LayoutError as failure:
            return [OxideError(str(failure)) for _ in runs]
        except (OSError, json.JSONDecodeError) as failure:
            return [OxideError(f"{shown_path(DECK)}: no results were written ({failure})") for _ in runs]

    if not isinstance(results, list) or len(results) != len(runs):
        count = len(results) if isinstance(results, list) else "no list of"
        return [OxideError(f"{shown_path(DECK)}: {count} results for {len(runs)} runs") for _ in runs]

    outcomes = []
    for name, run, result in zip(names, runs, results):
        try:
            if not isinstance(result, dict) or not isinstance(result.get("passed"), bool) \
                    or not isinstance(result.get("message"), str):
                raise OxideError(f"{shown_path(DECK)}: the result of checking {name} is garbled ({result!r})")
            outcomes.append(judge(name, run["report"], result["passed"], result["message"]))
        except OxideError as failure:
            outcomes.append(failure)
    return outcomes


def cell_options(cell):
    """check()'s options for a library cell, with its VDDH-domain pins as 3.3 V starts."""
    topology = topology_for(cell)
    return {"cell": cell, "high": topology.pins_on("VDDH"), "vddh": "VDDH" in topology.ports}


def check_cell(cell, gds_dir=layout.GDS_DIR, report_dir=REPORT_DIR):
    """Check a library cell with its VDDH-domain pins as 3.3 V starts."""
    return check(Path(gds_dir) / f"{cell}.gds", Path(report_dir) / f"{cell}.lyrdb", **cell_options(cell))


def run(cells, gds_dir=layout.GDS_DIR, report_dir=REPORT_DIR, show=print):
    """Check every cell in one KLayout run, print one line each, and return the number of cells that did not pass."""
    start = time.monotonic()
    runs = [{"gds": Path(gds_dir) / f"{cell}.gds", "report": Path(report_dir) / f"{cell}.lyrdb", **cell_options(cell)}
            for cell in cells]
    failed = 0
    for cell, outcome in zip(cells, check_all(runs)):
        if isinstance(outcome, OxideError):
            failed += 1
            show(f"{cell}: failed: {outcome}")
        elif outcome.count:
            failed += 1
            kinds = ", ".join(f"{len(outcome.markers[kind])} {kind}" for kind in KINDS)
            show(f"{cell}: {outcome.count} markers ({kinds}) in {shown_path(outcome.report)}")
        else:
            counts = SUMMARY.fullmatch(outcome.summary)
            show(f"{cell}: no markers, {counts['devices']} devices ({counts['thin']} thin), "
                 f"{counts['high']} nets at 3.3 V")
    show(f"checked {len(cells)} cells in {time.monotonic() - start:.1f} s")
    return failed
