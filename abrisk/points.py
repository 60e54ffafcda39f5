import csv
import io
import math
import pathlib
import re
from dataclasses import dataclass

from .text import read_text

# A table starts with one comment line that names what wrote it, then a header that gives every column as
# "name [unit]". It carries one column for each K factor of its topology, named k_ and the factor in lower case
# (k_c1 and k_c2 for CMC, unit 1), and the columns below, of which d, e and ring_d are normalised to abr_inv_1.
UNITS = {
    "area": "um2",
    "d": "1",
    "e": "1",
    "ring_d": "1",
    "delay": "ps",
    "energy": "fJ",
    "ring_delay": "ps",
    "static_power": "nW",
}
REQUIRED = ("area", "d", "e", "ring_d")
RAW = ("delay", "energy", "ring_delay", "static_power")
K_PREFIX = "k_"
K_UNIT = "1"

HEADER_CELL = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*\[([^\]]*)\]\s*$")


class PointsError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    k: tuple
    area: float
    d: float
    e: float
    ring_d: float
    delay: float | None = None
    energy: float | None = None
    ring_delay: float | None = None
    static_power: float | None = None
    line: int | None = None


@dataclass(frozen=True)
class Table:
    path: pathlib.Path
    k_names: tuple
    points: tuple
    source: str


def header_cell(text):
    return f"{text} [{K_UNIT if text.startswith(K_PREFIX) else UNITS[text]}]"


def number(text, column, where):
    try:
        value = float(text)
    except ValueError:
        raise PointsError(f"{where}: {column} is '{text}', not a number") from None
    if not math.isfinite(value):
        raise PointsError(f"{where}: {column} is '{text}', not a finite number")
    if value <= 0:
        raise PointsError(f"{where}: {column} is {text}, not positive")
    return value


def split(line):
    return next(csv.reader([line]))


def read_header(cells, where):
    columns = []
    for cell in cells:
        found = HEADER_CELL.match(cell)
        if not found:
            raise PointsError(f"{where}: column '{cell.strip()}' is not written as 'name [unit]'")
        name, unit = found.group(1), found.group(2).strip()
        if name in columns:
            raise PointsError(f"{where}: column {name} appears twice")
        if name.startswith(K_PREFIX):
            expected = K_UNIT
        elif name in UNITS:
            expected = UNITS[name]
        else:
            raise PointsError(f"{where}: column {name} is unknown (K columns start with '{K_PREFIX}', "
                              f"the others are {', '.join(UNITS)})")
        if unit != expected:
            raise PointsError(f"{where}: column {name} is in '{unit}', not in '{expected}'")
        columns.append(name)
    missing = [name for name in REQUIRED if name not in columns]
    if len(missing) == 1:
        raise PointsError(f"{where}: column {missing[0]} is missing")
    if missing:
        raise PointsError(f"{where}: columns {', '.join(missing)} are missing")
    if not any(name.startswith(K_PREFIX) for name in columns):
        raise PointsError(f"{where}: no K column (named {K_PREFIX}FACTOR)")
    return columns


def read(path):
    """The points of a table, in file order."""
    path = pathlib.Path(path)
    text = read_text(path, "points table", "table", PointsError)
    columns, k_names, points, seen, source = None, (), [], {}, ""
    for line_number, raw in enumerate(text.splitlines(), 1):
        where = f"{path}:{line_number}"
        if raw.startswith("#"):
            if line_number == 1:
                source = raw.lstrip("#").strip()
            continue
        if not raw.strip():
            continue
        cells = split(raw)
        if columns is None:
            columns = read_header(cells, where)
            k_names = tuple(name for name in columns if name.startswith(K_PREFIX))
            continue
        if len(cells) != len(columns):
            raise PointsError(f"{where}: {len(cells)} fields where the header has {len(columns)}")
        values = {name: number(cell.strip(), name, where) for name, cell in zip(columns, cells)}
        k = tuple(values[name] for name in k_names)
        if k in seen:
            listed = ", ".join(f"{name} = {value:g}" for name, value in zip(k_names, k))
            raise PointsError(f"{where}: K point {listed} repeats line {seen[k]}")
        seen[k] = line_number
        points.append(Point(k=k, line=line_number, **{name: values[name] for name in columns if name in UNITS}))
    if columns is None:
        raise PointsError(f"{path}: no header line")
    if not points:
        raise PointsError(f"{path}: no points under the header")
    return Table(path, k_names, tuple(points), source)


def write(path, k_names, points, command):
    """Write a table whose first line names the command that made it."""
    k_names = tuple(k_names)
    if not k_names or not all(re.fullmatch(r"k_[a-z0-9_]+", name) for name in k_names):
        raise PointsError(f"K columns {k_names} must each be named {K_PREFIX}FACTOR in lower case")
    points = list(points)
    raw = [name for name in RAW if any(getattr(point, name) is not None for point in points)]
    columns = list(k_names) + list(REQUIRED) + raw
    stream = io.StringIO()
    writer = csv.writer(stream, lineterminator="\n")
    writer.writerow([header_cell(name) for name in columns])
    seen = set()
    for index, point in enumerate(points, 1):
        if len(point.k) != len(k_names):
            raise PointsError(f"point {index} has {len(point.k)} K values for {len(k_names)} K columns")
        if point.k in seen:
            raise PointsError(f"point {index} repeats K point {point.k}")
        seen.add(point.k)
        values = list(point.k) + [getattr(point, name) for name in REQUIRED + tuple(raw)]
        for name, value in zip(columns, values):
            if value is None or not math.isfinite(value) or value <= 0:
                raise PointsError(f"point {index}: {name} is {value}, not a positive finite number")
        writer.writerow([repr(float(value)) for value in values])
    path = pathlib.Path(path)
    path.write_text(f"# generated by {' '.join(command.splitlines())}\n" + stream.getvalue(), encoding="utf-8")
    return path
