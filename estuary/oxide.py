"""Oxide stress check driver"""

import re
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


def check(gds, report, cell=None, high=(), vddh=True):
    """Run the deck on one GDS. Markers are returned, an undecided run raises OxideError."""
    report = Path(report)
    report.parent.mkdir(parents=True, exist_ok=True)
    report.unlink(missing_ok=True)
    variables = {
        "input": Path(gds).resolve(),
        "report": report.resolve(),
        "high": ",".join(high),
        "vddh": "yes" if vddh else "no",
    }
    if cell:
        variables["cell"] = cell
    name = cell or Path(gds).stem

    # The deck raises on markers too, so a failed run counts as decided only with its report
    try:
        lines = layout.klayout(DECK, variables, f"checking {name}")
    except LayoutError as failure:
        reason = str(failure).replace(f"ERROR: In {DECK}: ", "")
        if not report.exists() or "oxide stress markers" not in reason:
            raise OxideError(reason) from None
        found = markers(report)
        if not any(found.values()):
            raise OxideError(f"{reason} (the report holds no marker)")
        return Outcome(name, found, reason, report)

    summaries = [line for line in lines if SUMMARY.fullmatch(line.strip())]
    if len(summaries) != 1:
        raise OxideError(f"{shown_path(DECK)}: checking {name} printed {len(summaries)} summary lines")
    found = markers(report)
    if any(found.values()):
        raise OxideError(f"{shown_path(DECK)}: checking {name} passed with markers in {shown_path(report)}")
    return Outcome(name, found, summaries[0].strip(), report)


def check_cell(cell, gds_dir=layout.GDS_DIR, report_dir=REPORT_DIR):
    """Check a library cell with its VDDH-domain pins as 3.3 V starts."""
    topology = topology_for(cell)
    return check(
        Path(gds_dir) / f"{cell}.gds",
        Path(report_dir) / f"{cell}.lyrdb",
        cell=cell,
        high=topology.pins_on("VDDH"),
        vddh="VDDH" in topology.ports,
    )


def run(cells, gds_dir=layout.GDS_DIR, report_dir=REPORT_DIR, show=print):
    """Check every cell, print one line each, and return the number of cells that did not pass."""
    failed = 0
    for cell in cells:
        start = time.monotonic()
        try:
            outcome = check_cell(cell, gds_dir, report_dir)
        except EstuaryError as failure:
            failed += 1
            show(f"{cell}: failed: {failure}")
            continue
        seconds = time.monotonic() - start
        if outcome.count:
            failed += 1
            kinds = ", ".join(f"{len(outcome.markers[kind])} {kind}" for kind in KINDS)
            show(f"{cell}: {outcome.count} markers ({kinds}) in {shown_path(outcome.report)}, {seconds:.1f} s")
        else:
            counts = SUMMARY.fullmatch(outcome.summary)
            show(f"{cell}: no markers, {counts['devices']} devices ({counts['thin']} thin), "
                 f"{counts['high']} nets at 3.3 V, {seconds:.1f} s")
    return failed
