"""estuary command line"""

import argparse
import os
import sys
import time
from pathlib import Path

from estuary import layout, oxide, report as area_report, schematic, sizes, sweep, template, variants, verilog
from estuary.errors import EstuaryError
from estuary.topology import topology_for
from estuary.units import ROOT, shown_path, text


def report(line):
    print(f"estuary: {line}", flush=True)


def load(arguments):
    report(f"reading {shown_path(arguments.template)}")
    cell_template = template.read(arguments.template)

    path = sizes.path_for(arguments.cell, arguments.sizes)
    report(f"reading {shown_path(path)}")
    vector = sizes.read(arguments.cell, cell_template, path)
    return vector


def run_sizes(arguments):
    vector = load(arguments)
    report(f"{vector.cell} ({vector.topology}) size vector is within limits")
    print(f"made_by: {vector.made_by}")
    width = max(len(entry) for entry in vector.sizes)
    for entry, value in vector.sizes.items():
        print(f"{entry:<{width}}  {text(value)}")


def run_schematic(arguments):
    vector = load(arguments)
    topology = topology_for(arguments.cell)
    path = schematic.write(arguments.cell, topology, vector.sizes, arguments.to)
    report(f"wrote {shown_path(path)} ({len(topology.devices)} devices)")


def run_layout(arguments):
    vector = load(arguments)
    path = layout.draw(arguments.cell, topology_for(arguments.cell), vector.sizes, arguments.template, arguments.to)
    report(f"wrote {shown_path(path)}")


def run_variants(arguments):
    report(f"reading {shown_path(arguments.template)}")
    cell_template = template.read(arguments.template)
    report(f"reading {shown_path(arguments.file)}")
    listed = variants.read(arguments.file, cell_template)
    made_by = f"python -m estuary variants {shown_path(arguments.file)}"
    planned = variants.build(listed, cell_template, arguments.to, made_by, report)
    print(f"{'variant':<10} {'sites':>5} {'area um2':>9}  about")
    for variant, cell in zip(listed, planned):
        print(f"{variant.name:<10} {cell['sites']:>5} {cell['width'] * cell['height']:>9.2f}  {variant.about}")


def run_report(arguments):
    for line in area_report.table(arguments.cells):
        print(line)


def run_sweep(arguments):
    report(f"reading {shown_path(arguments.template)}")
    cell_template = template.read(arguments.template)
    command = f"python -m estuary sweep {arguments.cell}"
    result = sweep.sweep(arguments.cell, arguments.jobs, cell_template, arguments.grid,
                         say=lambda line: report(line), limit=arguments.limit)

    # the table of every point, then the pick
    results = sweep.RESULTS_DIR / f"{arguments.cell}.csv"
    sweep.write_results(arguments.cell, result, command, results)
    distinct = len({point.name for point in result.points})
    report(f"wrote {shown_path(results)} ({distinct} post-layout points, {len(result.probes)} schematic probes, "
           f"{result.seconds:.0f} s)")
    if result.chosen is None:
        raise EstuaryError(f"{arguments.cell}: no point of the grid passed every row")
    if result.problems:
        raise EstuaryError(f"{arguments.cell}: {result.chosen.name} is not shown to be the least, so no size vector "
                           f"is written: {'; '.join(result.problems)}")
    target = sweep.SIZES_DIR / f"{arguments.cell}.json"
    sweep.write_sizes(arguments.cell, result.grid.topology, result.chosen.vector,
                      f"{command} (sizing/results/{arguments.cell}.csv)", target)
    report(f"wrote {shown_path(target)}: {result.chosen.name}")


def run_oxide(arguments):
    # Refuse an unknown cell before any run
    for cell in arguments.cells:
        topology_for(cell)

    failed = oxide.run(arguments.cells, arguments.gds, arguments.to, show=lambda line: print(line, flush=True))
    if failed:
        raise EstuaryError(f"oxide check: {failed} of {len(arguments.cells)} cells did not pass")
    report(f"oxide check: {len(arguments.cells)} cells without markers")


def run_oxide_layout(arguments):
    report_path = arguments.to / f"{arguments.cell}.lyrdb"
    high = arguments.high.split(",") if arguments.high else ()
    outcome = oxide.check(arguments.gds, report_path, cell=arguments.cell, high=high, ground=arguments.ground,
                          core=arguments.core, high_supply=arguments.high_supply)
    if outcome.count:
        kinds = ", ".join(f"{len(outcome.markers[kind])} {kind}" for kind in oxide.KINDS)
        raise EstuaryError(f"{arguments.cell}: {outcome.count} markers ({kinds}) in {shown_path(report_path)}")
    print(outcome.summary, flush=True)


def run_verilog(arguments):
    report(f"reading {shown_path(arguments.lib)}")
    for path, model in verilog.write(arguments.cells, arguments.lib, arguments.to):
        count = len(model.arcs)
        report(f"wrote {shown_path(path)} ({count} timing path{'' if count == 1 else 's'})")


def run_characterise(arguments):
    from estuary import liberty

    start = time.monotonic()
    liberty.build(arguments.cells, arguments.jobs, say=report)
    report(f"characterised {len(arguments.cells)} cells in {time.monotonic() - start:.0f} s")


def parser():
    top = argparse.ArgumentParser(prog="python -m estuary")
    commands = top.add_subparsers(dest="command", required=True)

    checked = commands.add_parser("sizes", help="check a cell's size vector and print it")
    written = commands.add_parser("schematic", help="write a cell's SPICE schematic from its topology and size vector")
    written.add_argument("--to", default=schematic.DEFAULT_DIR, help="output folder (default: cells)")
    drawn = commands.add_parser("layout", help="draw a cell's GDS with its KLayout generator")
    drawn.add_argument("--to", type=Path, default=layout.GDS_DIR, help="output folder (default: build/gds)")
    reported = commands.add_parser("report", help="print the area of drawn cells")
    reported.add_argument("cells", nargs="+")
    varied = commands.add_parser("variants", help="draw the size vectors that exercise the generators")
    varied.add_argument("file", type=Path, help="list of variants (tests/cases/sizes/variants.json)")
    varied.add_argument("--to", type=Path, default=ROOT / "build" / "variants", help="output folder (default: build/variants)")
    varied.add_argument("--template", default=template.DEFAULT_PATH, help="template file (default: template/double_row.json)")
    searched = commands.add_parser("sweep", help="find a cell's least-area size vector that meets every row")
    searched.add_argument("cell")
    searched.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="parallel points (default: all cores)")
    searched.add_argument("--grid", type=Path, help="grid file (default: sizing/grids/TOPOLOGY.toml)")
    searched.add_argument("--limit", type=int, default=sweep.POST_LAYOUT_MAX,
                          help=f"post-layout points, neighbours included (default: {sweep.POST_LAYOUT_MAX})")
    searched.add_argument("--template", default=template.DEFAULT_PATH, help="template file (default: template/double_row.json)")
    stressed = commands.add_parser("oxide", help="flag thin-oxide devices that can see 3.3 V in drawn cells")
    stressed.add_argument("cells", nargs="+")
    stressed.add_argument("--gds", type=Path, default=layout.GDS_DIR, help="GDS folder (default: build/gds)")
    stressed.add_argument("--to", type=Path, default=oxide.REPORT_DIR, help="report folder (default: build/oxide)")
    routed = commands.add_parser("oxide-layout", help="flag thin-oxide devices that can see 3.3 V in any layout, such as a block")
    routed.add_argument("gds", type=Path)
    routed.add_argument("--cell", required=True, help="top cell to check")
    routed.add_argument("--high", default="", help="nets at 3.3 V besides the 3.3 V supply, with commas between them")
    routed.add_argument("--ground", default=oxide.GROUND, help="the 0 V supply net (default: VSS)")
    routed.add_argument("--core", default=oxide.CORE, help="the 1.2 V supply net (default: VDD)")
    routed.add_argument("--high-supply", default=oxide.HIGH_SUPPLY, help="the 3.3 V supply net (default: VDDH)")
    routed.add_argument("--to", type=Path, default=oxide.REPORT_DIR, help="report folder (default: build/oxide)")
    modelled = commands.add_parser("verilog", help="write each cell's Verilog model from the typical Liberty")
    modelled.add_argument("cells", nargs="+")
    modelled.add_argument("--lib", type=Path, default=verilog.TYPICAL_LIB,
                          help="Liberty file (default: lib/estuary_typ_1p20V_3p30V_25C.lib)")
    modelled.add_argument("--to", type=Path, default=verilog.DEFAULT_DIR, help="output folder (default: build/verilog)")
    modelled.set_defaults(run=run_verilog)
    timed = commands.add_parser("characterise", help="simulate cells at every corner and write their Liberty")
    timed.add_argument("cells", nargs="+")
    timed.add_argument("-j", "--jobs", type=int, default=os.cpu_count() or 1, help="parallel ngspice sessions (default: all cores)")
    timed.set_defaults(run=run_characterise)

    def run_comparison(arguments):
        from estuary import comparison

        comparison.run(arguments)

    compared = commands.add_parser("comparison", help="write doc/comparison.md, the built cells beside the kit's cells")
    compared.add_argument("runs", nargs="+", type=Path, help="--out folders of signoff sim runs")
    compared.add_argument("--cells", nargs="+", help="cells to show (default: the four built cells)")
    compared.add_argument("--lef", type=Path, help="LEF folder (default: build/lef)")
    compared.add_argument("--to", type=Path, help="page to write (default: doc/comparison.md)")
    compared.set_defaults(run=run_comparison)

    def run_datasheet(arguments):
        from estuary import datasheet

        datasheet.run(arguments)

    sheets = commands.add_parser("datasheet", help="write each cell's one-page datasheet and its pictures")
    sheets.add_argument("cells", nargs="+")
    sheets.add_argument("--runs", nargs="+", type=Path, required=True, metavar="RUN_DIR",
                        help="--out folders of signoff sim runs on the extracted netlists")
    sheets.add_argument("--schematic-runs", nargs="+", type=Path, metavar="DIR",
                        help="--out folders of signoff sim --schematic runs at the typical corner")
    sheets.add_argument("--kit", type=Path, metavar="KIT_DIR", help="--out folder of the kit benches' run at the typical corner")
    sheets.add_argument("--lib", type=Path, help="Liberty folder (default: lib)")
    sheets.add_argument("--lef", type=Path, help="LEF folder (default: build/lef)")
    sheets.add_argument("--gds", type=Path, help="GDS folder (default: build/gds)")
    sheets.add_argument("--to", type=Path, help="output folder (default: doc/datasheets)")
    sheets.set_defaults(run=run_datasheet)
    for command in (checked, written, drawn):
        command.add_argument("cell")
        command.add_argument("--template", default=template.DEFAULT_PATH, help="template file (default: template/double_row.json)")
        command.add_argument("--sizes", default=sizes.DEFAULT_DIR, help="size vector folder (default: cells/sizes)")

    checked.set_defaults(run=run_sizes)
    written.set_defaults(run=run_schematic)
    drawn.set_defaults(run=run_layout)
    reported.set_defaults(run=run_report)
    varied.set_defaults(run=run_variants)
    stressed.set_defaults(run=run_oxide)
    routed.set_defaults(run=run_oxide_layout)
    searched.set_defaults(run=run_sweep)
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.run(arguments)
    except EstuaryError as failure:
        print(f"estuary: error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
