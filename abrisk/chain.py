import argparse
import csv
import math
import pathlib
import re
import sys
from dataclasses import dataclass

import numpy
from scipy.optimize import least_squares

from .text import read_text

MAX_EVALUATIONS = 2000
TOLERANCE = 1e-12

# A chain table starts with one comment line that names what wrote it, then the header below and one row for
# each chain length.
COLUMNS = {"stages": "1", "delay": "ps"}
HEADER_CELL = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*\[([^\]]*)\]\s*$")


class ChainError(ValueError):
    pass


@dataclass(frozen=True)
class Table:
    path: pathlib.Path
    lengths: tuple
    delays: tuple
    source: str


@dataclass(frozen=True)
class ChainFit:
    # D(n) = c + a n^p
    c: float
    a: float
    p: float
    # D(n) = offset + linear n + quadratic n^2
    offset: float
    linear: float
    quadratic: float

    @property
    def ratio(self):
        """b / a of the quadratic form."""
        if self.linear == 0:
            return math.copysign(math.inf, self.quadratic)
        return self.quadratic / self.linear


def checked(lengths, delays):
    lengths = numpy.asarray(lengths, dtype=float)
    delays = numpy.asarray(delays, dtype=float)
    if lengths.shape != delays.shape or lengths.ndim != 1:
        raise ChainError(f"{lengths.size} chain lengths for {delays.size} delays")
    for length, delay in zip(lengths, delays):
        if not (math.isfinite(length) and math.isfinite(delay)):
            raise ChainError(f"chain of {length:g} stages has a delay of {delay:g}, and both must be finite")
        if length <= 0:
            raise ChainError(f"chain length {length:g} is not positive")
    distinct = numpy.unique(lengths).size
    if distinct < 3:
        raise ChainError(f"{distinct} distinct chain lengths, and the fit needs three")
    return lengths, delays


def quadratic_fit(lengths, delays):
    lengths, delays = checked(lengths, delays)
    matrix = numpy.column_stack([numpy.ones_like(lengths), lengths, lengths ** 2])
    (offset, linear, quadratic), *_ = numpy.linalg.lstsq(matrix, delays, rcond=None)
    return float(offset), float(linear), float(quadratic)


def power_fit(lengths, delays):
    lengths, delays = checked(lengths, delays)

    def residuals(z):
        c, a, p = z
        return c + a * lengths ** p - delays

    def jacobian(z):
        c, a, p = z
        grown = lengths ** p
        return numpy.column_stack([numpy.ones_like(lengths), grown, a * grown * numpy.log(lengths)])

    # start from the straight line through the points
    matrix = numpy.column_stack([numpy.ones_like(lengths), lengths])
    (c, a), *_ = numpy.linalg.lstsq(matrix, delays, rcond=None)
    result = least_squares(residuals, [c, a, 1.0], jac=jacobian, x_scale="jac", xtol=TOLERANCE, ftol=TOLERANCE,
                           gtol=TOLERANCE, max_nfev=MAX_EVALUATIONS)
    if result.status <= 0 or not numpy.all(numpy.isfinite(result.x)):
        raise ChainError(f"the fit of c + a n^p did not converge within {MAX_EVALUATIONS} evaluations")
    c, a, p = result.x
    return float(c), float(a), float(p)


def fit(lengths, delays):
    """Chain delay against stage count, as c + a n^p and as c + a n + b n^2."""
    c, a, p = power_fit(lengths, delays)
    offset, linear, quadratic = quadratic_fit(lengths, delays)
    return ChainFit(c, a, p, offset, linear, quadratic)


def read_header(cells, where):
    columns = []
    for cell in cells:
        found = HEADER_CELL.match(cell)
        if not found:
            raise ChainError(f"{where}: column '{cell.strip()}' is not written as 'name [unit]'")
        name, unit = found.group(1), found.group(2).strip()
        if name not in COLUMNS:
            raise ChainError(f"{where}: column {name} is unknown (the columns are {', '.join(COLUMNS)})")
        if name in columns:
            raise ChainError(f"{where}: column {name} appears twice")
        if unit != COLUMNS[name]:
            raise ChainError(f"{where}: column {name} is in '{unit}', not in '{COLUMNS[name]}'")
        columns.append(name)
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise ChainError(f"{where}: column {missing[0]} is missing")
    return columns


def value(text, column, where):
    try:
        found = float(text)
    except ValueError:
        raise ChainError(f"{where}: {column} is '{text}', not a number") from None
    if not math.isfinite(found) or found <= 0:
        raise ChainError(f"{where}: {column} is '{text}', not a positive finite number")
    if column == "stages" and not found.is_integer():
        raise ChainError(f"{where}: stages is '{text}', not a whole number")
    return found


def read(path):
    """The chain lengths and delays (ps) of a chain table, in file order."""
    path = pathlib.Path(path)
    text = read_text(path, "chain table", "table", ChainError)
    lines = text.splitlines()
    if not lines or not lines[0].startswith("#") or not lines[0].lstrip("#").strip():
        raise ChainError(f"{path}:1: the first line must be a comment that names what wrote the table")
    source = lines[0].lstrip("#").strip()

    columns, lengths, delays, seen = None, [], [], {}
    for line_number, raw in enumerate(lines[1:], 2):
        where = f"{path}:{line_number}"
        if raw.startswith("#") or not raw.strip():
            continue
        cells = next(csv.reader([raw]))
        if columns is None:
            columns = read_header(cells, where)
            continue
        if len(cells) != len(columns):
            fields = "1 field" if len(cells) == 1 else f"{len(cells)} fields"
            raise ChainError(f"{where}: {fields} where the header has {len(columns)}")
        row = {name: value(cell.strip(), name, where) for name, cell in zip(columns, cells)}
        if row["stages"] in seen:
            raise ChainError(f"{where}: the chain of {row['stages']:g} stages repeats line {seen[row['stages']]}")
        seen[row["stages"]] = line_number
        lengths.append(row["stages"])
        delays.append(row["delay"])
    if columns is None:
        raise ChainError(f"{path}: no header line")
    if not lengths:
        raise ChainError(f"{path}: no chains under the header")
    return Table(path, tuple(lengths), tuple(delays), source)


def write(path, lengths, delays, command):
    """Write a chain table whose first line names the command that made it."""
    rows = []
    for index, (length, delay) in enumerate(zip(lengths, delays, strict=True), 1):
        if not (math.isfinite(length) and length >= 1 and float(length).is_integer()):
            raise ChainError(f"chain {index}: {length} stages is not a whole positive number")
        if not (math.isfinite(delay) and delay > 0):
            raise ChainError(f"chain {index}: the delay {delay} ps is not a positive finite number")
        rows.append(f"{int(length)},{float(delay)!r}")
    if len(set(lengths)) != len(rows):
        raise ChainError("a chain length repeats")
    header = ",".join(f"{name} [{unit}]" for name, unit in COLUMNS.items())
    path = pathlib.Path(path)
    path.write_text("\n".join([f"# generated by {' '.join(command.splitlines())}", header] + rows) + "\n",
                    encoding="utf-8")
    return path


def report(table, result):
    source = f" ({table.source})" if table.source else ""
    span = f"{min(table.lengths):g} to {max(table.lengths):g} stages"
    return "\n".join([
        f"{table.path}: {len(table.lengths)} chains of {span}{source}",
        f"D(n) = c + a n^p: c = {result.c:.6g} ps, a = {result.a:.6g} ps, p = {result.p:.6g}",
        f"D(n) = c + a n + b n^2: offset = {result.offset:.6g} ps, linear = {result.linear:.6g} ps, "
        f"quadratic = {result.quadratic:.6g} ps, b / a = {result.ratio:.6g}",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m abrisk.chain",
                                     description="fit of chain delay against stage count n, as c + a n^p and as "
                                                 "c + a n + b n^2")
    parser.add_argument("table", help="chain table: a comment line that names what wrote it, the header "
                                      "'stages [1],delay [ps]' and one row for each chain length")
    args = parser.parse_args(argv)
    try:
        table = read(args.table)
    except ChainError as error:
        sys.exit(f"chain: {error}")
    try:
        result = fit(table.lengths, table.delays)
    except ChainError as error:
        sys.exit(f"chain: {table.path}: {error}")
    print(report(table, result))


if __name__ == "__main__":
    main()
