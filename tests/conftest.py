"""Shared test setup"""

import copy
import importlib.util
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Put the repository root on the path so estuary imports without installing
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


def load_case(relative):
    return json.loads((CASES / relative).read_text(encoding="utf-8"))


def set_key(data, key, value):
    """Return a copy of data with a dotted key set; value None deletes the key."""
    data = copy.deepcopy(data)
    parts = key.split(".")
    parent = data
    for part in parts[:-1]:
        parent = parent[int(part)] if isinstance(parent, list) else parent[part]
    last = int(parts[-1]) if isinstance(parent, list) else parts[-1]
    if value is None:
        del parent[last]
    else:
        parent[last] = value
    return data


@pytest.fixture
def write_json(tmp_path):
    def write(data, name="case.json"):
        path = tmp_path / name
        path.write_text(json.dumps(data, indent=2), encoding="utf-8")
        return path

    return write


@pytest.fixture
def case_template():
    from estuary import template

    return template.read(CASES / "template" / "double_row.json")


def sample_drawing():
    """The script that draws the LEF writer's sample cell, loaded as a module."""
    spec = importlib.util.spec_from_file_location("draw_cell", CASES / "lef" / "draw_cell.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
