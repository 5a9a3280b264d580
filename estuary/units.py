"""Numbers and the manufacturing grid"""

import json
from pathlib import Path

GRID = 0.005

# Compare with a small slack because 0.1 + 0.2 style sums never land exactly on the grid.
EPSILON = 1e-9

ROOT = Path(__file__).resolve().parents[1]


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def on_grid(value, grid=GRID):
    steps = value / grid
    return abs(steps - round(steps)) * grid <= EPSILON


def text(value):
    if not is_number(value):
        return repr(value)
    shown = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if shown == "-0" else shown


def shown_path(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


def read_json(path, error):
    name = shown_path(path)
    try:
        source = Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{name}: file is missing") from None
    except OSError as failure:
        raise error(f"{name}: cannot be read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{name}: is not UTF-8 text") from None
    try:
        return json.loads(source)
    except json.JSONDecodeError as failure:
        raise error(f"{name}: is not valid JSON ({failure.msg}, line {failure.lineno} column {failure.colno})") from None
