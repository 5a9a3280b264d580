"""Size vectors"""

from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType

from estuary import layout
from estuary.errors import EstuaryError
from estuary.topology import PATH as TOPOLOGY_PATH
from estuary.topology import sized_devices, topology_for, topology_name
from estuary.units import GRID, ROOT, EPSILON, is_number, on_grid, read_json, shown_path, text

DEFAULT_DIR = ROOT / "cells" / "sizes"

KEYS = ("made_by", "cell", "topology", "sizes")

MODELS = {
    "sg13_lv_nmos": "lv",
    "sg13_lv_pmos": "lv",
    "sg13_hv_nmos": "hv",
    "sg13_hv_pmos": "hv",
}

FINGER_MIN = 0.30
LENGTH_MIN = {"lv": 0.13, "hv": 0.45}

# The library's own ceiling on channel length, not a kit rule. No cell needs more,
# so a longer value is taken as a typing error.
LENGTH_MAX = 2.0


class SizesError(EstuaryError):
    pass


@dataclass(frozen=True)
class SizeVector:
    path: Path
    made_by: str
    cell: str
    topology: str
    sizes: MappingProxyType


def path_for(cell, directory=DEFAULT_DIR):
    return Path(directory) / f"{cell}.json"


def check_top(name, data, cell):
    if not isinstance(data, dict):
        raise SizesError(f"{name}: must be a JSON object")

    # Find missing and unknown keys
    for key in KEYS:
        if key not in data:
            raise SizesError(f"{name}: key {key} is missing")
    for key in data:
        if key not in KEYS:
            raise SizesError(f"{name}: unknown key {key}")

    if not isinstance(data["made_by"], str) or not data["made_by"].strip():
        raise SizesError(f"{name}: made_by must name the command that made the file")

    # Match the cell and its topology
    if data["cell"] != cell:
        raise SizesError(f"{name}: cell = {text(data['cell'])} does not match {cell}")
    expected = topology_name(cell)
    if data["topology"] != expected:
        raise SizesError(f"{name}: topology = {text(data['topology'])} does not match {expected}, the topology of {cell}")


def finger_entries(topology):
    return {device.fingers for device in topology.devices if isinstance(device.fingers, str)}


def check_entries(name, sizes, topology):
    if not isinstance(sizes, dict):
        raise SizesError(f"{name}: sizes must be a JSON object")

    for entry in topology.entries:
        if entry not in sizes:
            raise SizesError(f"{name}: entry sizes.{entry} of {topology.name} is missing")
    for entry in sizes:
        if entry not in topology.entries:
            raise SizesError(f"{name}: unknown entry sizes.{entry} ({topology.name} takes {', '.join(topology.entries)})")

    # Finger counts are whole numbers, every other entry a length on the grid
    counts = finger_entries(topology)
    for entry, value in sizes.items():
        if entry in counts:
            if not isinstance(value, int) or isinstance(value, bool) or value < 1:
                raise SizesError(f"{name}: sizes.{entry} = {text(value)} is not a finger count of 1 or more")
            continue
        if not is_number(value):
            raise SizesError(f"{name}: sizes.{entry} = {text(value)} is not a number")
        if not on_grid(value):
            raise SizesError(f"{name}: sizes.{entry} = {text(value)} is off the {text(GRID)} um grid")


def check_device(name, sized, limits, topology):
    device = sized.device

    # Name the value and the file that set it
    def source(field):
        setting = getattr(device, field)
        value = getattr(sized, field)
        if isinstance(setting, str):
            return name, f"sizes.{setting} = {text(value)}", f" (device {device.name})"
        return shown_path(TOPOLOGY_PATH), f"{topology.name} {device.name} {field} = {text(value)}", ""

    if device.model not in MODELS:
        raise SizesError(f"{shown_path(TOPOLOGY_PATH)}: {topology.name} {device.name} has unknown model {device.model}")
    oxide = MODELS[device.model]

    # A fixed finger count other than one has no drawing in the generators
    if not isinstance(device.fingers, str) and device.fingers != 1:
        raise SizesError(f"{shown_path(TOPOLOGY_PATH)}: {topology.name} {device.name} fingers = {text(device.fingers)}: "
                         "a fixed count must be 1, and more fingers need a size entry")

    # Check the finger width against the narrowest finger and the slot
    where, subject, suffix = source("w")
    finger = sized.w / sized.fingers
    if sized.fingers > 1:
        subject += f" over {sized.fingers} fingers ({text(finger)} each)"
    if not on_grid(finger):
        raise SizesError(f"{where}: {subject} is off the {text(GRID)} um grid{suffix}")
    if finger < FINGER_MIN - EPSILON:
        raise SizesError(f"{where}: {subject} is below {text(FINGER_MIN)}, the narrowest finger{suffix}")
    if device.slot not in limits:
        raise SizesError(f"{shown_path(TOPOLOGY_PATH)}: {topology.name} {device.name} has slot {device.slot}, "
                         f"which the generators do not draw (slots: {', '.join(sorted(limits))})")
    max_w = limits[device.slot]
    if finger > max_w + EPSILON:
        raise SizesError(f"{where}: {subject} is above {text(max_w)}, the max_w of slot {device.slot}{suffix}")

    # Check the channel length
    where, subject, suffix = source("l")
    if not on_grid(sized.l):
        raise SizesError(f"{where}: {subject} is off the {text(GRID)} um grid{suffix}")
    if sized.l < LENGTH_MIN[oxide] - EPSILON:
        raise SizesError(f"{where}: {subject} is below {text(LENGTH_MIN[oxide])}, the shortest {oxide} channel{suffix}")
    if sized.l > LENGTH_MAX + EPSILON:
        raise SizesError(f"{where}: {subject} is above {text(LENGTH_MAX)}, the library's longest channel{suffix}")


def check(name, sizes, topology, template):
    """Refuse sizes that the topology does not take or the generator cannot draw."""
    check_entries(name, sizes, topology)
    limits = layout.slot_limits(template.path)
    for sized in sized_devices(topology, sizes):
        check_device(name, sized, limits, topology)


def read(cell, template, path=None, topology=None):
    """Read and check a cell's size vector. A topology given here replaces the cell's own."""
    topology = topology or topology_for(cell)
    path = path_for(cell) if path is None else Path(path)
    name = shown_path(path)
    data = read_json(path, SizesError)

    check_top(name, data, cell)
    check(name, data["sizes"], topology, template)

    return SizeVector(path, data["made_by"], data["cell"], data["topology"], MappingProxyType(dict(data["sizes"])))
