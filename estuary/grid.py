"""Sizing grids"""

import itertools
import tomllib
from dataclasses import dataclass
from pathlib import Path

from estuary import sizes
from estuary.errors import EstuaryError
from estuary.topology import data
from estuary.units import EPSILON, GRID, ROOT, is_number, on_grid, read_text, shown_path, text

DEFAULT_DIR = ROOT / "sizing" / "grids"
KEYS = ("topology", "searched", "fixed")
RANGE_KEYS = ("from", "to", "step")

# At most three searched entries keep a grid small (the input NMOS and two others)
SEARCHED_MAX = 3


class GridError(EstuaryError):
    pass


@dataclass(frozen=True)
class Grid:
    path: Path
    topology: object
    searched: dict  # entry -> ascending values; the input NMOS first
    fixed: dict  # entry -> value

    @property
    def input(self):
        return next(iter(self.searched))

    @property
    def others(self):
        return tuple(self.searched)[1:]

    def vectors(self):
        """Every size vector of the grid, in the topology's entry order."""
        names = tuple(self.searched)
        for values in itertools.product(*self.searched.values()):
            chosen = {**self.fixed, **dict(zip(names, values))}
            yield {entry: chosen[entry] for entry in self.topology.entries}

    def size(self):
        count = 1
        for values in self.searched.values():
            count *= len(values)
        return count


def path_for(topology_name, directory=DEFAULT_DIR):
    return Path(directory) / f"{topology_name.lower()}.toml"


def steps(name, entry, spec, counts):
    """Values of a searched entry: a list, or a range {from, to, step} on the grid."""
    where = f"{name}: searched.{entry}"
    if isinstance(spec, dict):
        missing = [key for key in RANGE_KEYS if key not in spec]
        unknown = [key for key in spec if key not in RANGE_KEYS]
        if missing or unknown:
            raise GridError(f"{where} must hold exactly from, to and step")
        for key in RANGE_KEYS:
            value = spec[key]
            if entry in counts:
                if not isinstance(value, int) or isinstance(value, bool):
                    raise GridError(f"{where}.{key} = {text(value)} is not a whole finger count")
            elif not is_number(value) or not on_grid(value):
                raise GridError(f"{where}.{key} = {text(value)} is not a number on the {text(GRID)} um grid")
        start, stop, step = spec["from"], spec["to"], spec["step"]
        if step <= 0:
            raise GridError(f"{where}.step = {text(step)} must be above 0")
        if stop < start:
            raise GridError(f"{where}: to = {text(stop)} is below from = {text(start)}")
        count = (stop - start) / step
        if abs(count - round(count)) > 1e-6:
            raise GridError(f"{where}: to - from = {text(stop - start)} is no whole number of steps of {text(step)}")
        values = [start + index * step for index in range(round(count) + 1)]
        return tuple(value if entry in counts else round(value, 6) for value in values)

    if not isinstance(spec, list) or not spec:
        raise GridError(f"{where} must be a list of values or a table of from, to and step")
    for value in spec:
        if entry in counts:
            if not isinstance(value, int) or isinstance(value, bool):
                raise GridError(f"{where}: {text(value)} is not a whole finger count")
        elif not is_number(value) or not on_grid(value):
            raise GridError(f"{where}: {text(value)} is not a number on the {text(GRID)} um grid")
    if any(later <= earlier + EPSILON for earlier, later in zip(spec, spec[1:])):
        raise GridError(f"{where}: values must rise")
    return tuple(spec)


def read(path, topology_name, template):
    """Read a grid and check that every vector is one the generator draws."""
    path = Path(path)
    name = shown_path(path)
    source = read_text(path, GridError, "grid file")
    try:
        raw = tomllib.loads(source)
    except tomllib.TOMLDecodeError as failure:
        raise GridError(f"{name}: is not valid TOML ({failure})") from None

    # Keys and topology
    for key in KEYS:
        if key not in raw:
            raise GridError(f"{name}: key {key} is missing")
    unknown = [key for key in raw if key not in KEYS]
    if unknown:
        raise GridError(f"{name}: unknown key {unknown[0]}")
    if raw["topology"] != topology_name:
        raise GridError(f"{name}: topology = {text(raw['topology'])} does not match {topology_name}")
    topology = data().TOPOLOGIES[topology_name]
    searched, fixed = raw["searched"], raw["fixed"]
    if not isinstance(searched, dict) or not isinstance(fixed, dict):
        raise GridError(f"{name}: searched and fixed must be tables")

    # Every entry once, the input NMOS searched first
    for entry in list(searched) + list(fixed):
        if entry not in topology.entries:
            raise GridError(f"{name}: {entry} is no entry of {topology_name} ({', '.join(topology.entries)})")
    for entry in topology.entries:
        if (entry in searched) == (entry in fixed):
            raise GridError(f"{name}: {entry} must be either searched or fixed, once")
    if not searched or next(iter(searched)) != topology.input:
        raise GridError(f"{name}: the first searched entry must be {topology.input}, the input NMOS of {topology_name}")
    if len(searched) > SEARCHED_MAX:
        raise GridError(f"{name}: {len(searched)} searched entries, at most {SEARCHED_MAX} (the input NMOS and two others)")

    counts = sizes.finger_entries(topology)
    values = {entry: steps(name, entry, spec, counts) for entry, spec in searched.items()}
    grid = Grid(path, topology, values, dict(fixed))

    # Every vector must be one the generator draws
    for vector in grid.vectors():
        try:
            sizes.check(name, vector, topology, template)
        except sizes.SizesError as failure:
            shown = ", ".join(f"{entry} = {text(vector[entry])}" for entry in grid.searched)
            raise GridError(f"{failure} (at {shown})") from None
    return grid
