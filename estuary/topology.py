"""Topology lookup"""

import importlib.util
import sys
from dataclasses import dataclass

from estuary.errors import EstuaryError
from estuary.units import ROOT, shown_path

PATH = ROOT / "cells" / "topologies.py"
MODULE = "cells.topologies"


def data():
    if MODULE in sys.modules:
        return sys.modules[MODULE]

    # Load by path because cells/ is a data folder, not a package on sys.path
    spec = importlib.util.spec_from_file_location(MODULE, PATH)
    module = importlib.util.module_from_spec(spec)
    sys.modules[MODULE] = module
    try:
        spec.loader.exec_module(module)
    except FileNotFoundError:
        del sys.modules[MODULE]
        raise EstuaryError(f"{shown_path(PATH)}: file is missing") from None
    return module


def topology_name(cell):
    cells = data().CELLS
    if cell not in cells:
        known = ", ".join(sorted(cells))
        raise EstuaryError(f"{shown_path(PATH)}: no topology for cell {cell} (cells: {known})")
    return cells[cell]


def topology_for(cell):
    return data().TOPOLOGIES[topology_name(cell)]


@dataclass(frozen=True)
class SizedDevice:
    device: object
    w: float
    l: float
    fingers: int


def setting(value, sizes):
    return sizes[value] if isinstance(value, str) else value


def sized_devices(topology, sizes):
    """Each device of the topology with its width, length and finger count from the sizes."""
    return [
        SizedDevice(device, setting(device.w, sizes), setting(device.l, sizes), setting(device.fingers, sizes))
        for device in topology.devices
    ]


if __name__ == "__main__":
    # the cells with a size vector, with nothing but the standard library
    for cell in data().CELLS:
        if (ROOT / "cells" / "sizes" / f"{cell}.json").exists():
            print(cell)
