"""Kit layer numbers"""

import os
from functools import lru_cache
from pathlib import Path

import klayout.lay as lay

from estuary.errors import EstuaryError

PROPERTIES = Path("ihp-sg13g2") / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


class LayerError(EstuaryError):
    pass


def properties_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayerError(f"PDK_ROOT is not set, so the kit's layer file ($PDK_ROOT/{PROPERTIES}) cannot be found")
    return Path(root) / PROPERTIES


@lru_cache(maxsize=None)
def table(path):
    """Map every kit layer name (Metal1.drawing) to its (layer, datatype)."""
    path = Path(path)
    if not path.is_file():
        raise LayerError(f"{path}: kit layer file is missing")

    # Load with KLayout's own reader
    view = lay.LayoutView()
    try:
        view.load_layer_props(str(path))
    except RuntimeError as failure:
        reason = str(failure).splitlines()[0].split(" in LayoutViewBase")[0]
        raise LayerError(f"{path}: cannot be read as a layer file ({reason})") from None

    # Collect the leaf nodes, inside groups too
    numbers = {}
    node = view.begin_layers()
    while not node.at_end():
        entry = node.current()
        if entry.name and not entry.has_children() and entry.source_layer >= 0:
            numbers.setdefault(entry.name, (entry.source_layer, entry.source_datatype))
        node.next()
    if not numbers:
        raise LayerError(f"{path}: holds no named layers")
    return numbers


def layer(name):
    """(layer, datatype) of a kit layer such as Metal1.drawing or prBoundary.boundary."""
    path = properties_path()
    numbers = table(str(path))
    if name not in numbers:
        raise LayerError(f"{path}: has no layer named {name}")
    return numbers[name]
