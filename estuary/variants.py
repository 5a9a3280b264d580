"""Generator variants"""

from dataclasses import dataclass
from pathlib import Path

from estuary import layout, lef, schematic
from estuary import sizes as size_reader
from estuary.errors import EstuaryError
from estuary.topology import data
from estuary.units import read_json, shown_path

KEYS = ("name", "topology", "about", "sizes")


class VariantsError(EstuaryError):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    topology: object
    about: str
    sizes: dict


def read(path, cell_template):
    """Read a list of size vectors that exercise the generators, and check each one."""
    name = shown_path(path)
    listing = read_json(path, VariantsError)
    if not isinstance(listing, dict) or list(listing) != ["variants"]:
        raise VariantsError(f"{name}: must be a JSON object with the one key variants")
    entries = listing["variants"]
    if not isinstance(entries, list) or not entries:
        raise VariantsError(f"{name}: variants must be a list of at least one entry")

    topologies = data().TOPOLOGIES
    variants = []
    for index, entry in enumerate(entries):
        where = f"{name}: variants[{index}]"
        if not isinstance(entry, dict) or sorted(entry) != sorted(KEYS):
            raise VariantsError(f"{where} must hold exactly the keys {', '.join(KEYS)}")
        if not isinstance(entry["name"], str) or not entry["name"].isidentifier():
            raise VariantsError(f"{where}: name {entry['name']!r} is not a cell name")
        if entry["name"] in (variant.name for variant in variants):
            raise VariantsError(f"{where}: name {entry['name']} is used twice")
        if entry["topology"] not in topologies:
            raise VariantsError(f"{where}: topology {entry['topology']!r} is none of {', '.join(sorted(topologies))}")
        topology = topologies[entry["topology"]]
        size_reader.check(f"{where} ({entry['name']})", entry["sizes"], topology, cell_template)
        variants.append(Variant(entry["name"], topology, entry["about"], dict(entry["sizes"])))
    return variants


def build(variants, cell_template, folder, made_by, report=print):
    """Write each variant's schematic, GDS and LEF under folder and return the planned sizes."""
    folder = Path(folder)

    # schematics
    for variant in variants:
        schematic.write(variant.name, variant.topology, variant.sizes, folder / "cells", made_by=made_by)
    report(f"wrote {len(variants)} schematics into {shown_path(folder / 'cells')}")

    # layouts, in one KLayout session
    points = [(variant.name, variant.topology, variant.sizes, folder / "gds" / f"{variant.name}.gds") for variant in variants]
    planned = layout.plan(points, cell_template.path)["cells"]
    refused = [f"{cell['name']}: {cell['error']}" for cell in planned if "error" in cell]
    if refused:
        raise VariantsError("the generator refused " + "; ".join(refused))
    report(f"drew {len(planned)} layouts into {shown_path(folder / 'gds')}")

    # abstracts
    for variant in variants:
        gds = folder / "gds" / f"{variant.name}.gds"
        text = lef.cell_lef(variant.name, gds, folder / "cells" / f"{variant.name}.spice", cell_template)
        lef.write(folder / "lef" / f"{variant.name}.lef", text)
    return planned
