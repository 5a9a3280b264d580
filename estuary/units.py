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


def read_text(path, error, what="file", hint=""):
    """A text file's contents, or error naming the file and why it cannot be had."""
    name = shown_path(path)
    try:
        return Path(path).read_text(encoding="utf-8")
    except FileNotFoundError:
        raise error(f"{name}: {what} is missing{hint}") from None
    except OSError as failure:
        raise error(f"{name}: {what} cannot be read ({failure.strerror})") from None
    except UnicodeDecodeError:
        raise error(f"{name}: {what} cannot be read as UTF-8 text") from None


def read_json(path, error):
    name = shown_path(path)
    source = read_text(path, error)
    try:
        return json.loads(source)
    except json.JSONDecodeError as failure:
        raise error(f"{name}: is not valid JSON ({failure.msg}, line {failure.lineno} column {failure.colno})") from None
