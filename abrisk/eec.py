import argparse
import itertools
import math
import os
import pathlib
import shlex
import sys
from dataclasses import dataclass

import matplotlib

matplotlib.use("Agg")

import numpy
from matplotlib import pyplot
from scipy.optimize import least_squares
from scipy.special import expit

from . import points as points_table
from .points import PointsError

EXPONENTS = ((0, 1), (1, 3), (1, 2), (1, 1), (2, 1), (3, 1), (1, 0))
DELAYS = ("d", "ring_d")
PARAMETERS = ("e0", "d0", "gamma")

RESAMPLES = 200
SEED = 1
PERCENTILES = (10, 90)
MAX_EVALUATIONS = 2000
TOLERANCE = 1e-12
# relative gap under which a point counts as lying on an asymptote
ON_ASYMPTOTE = 1e-9

# plot
FIGURE_INCHES = (7.5, 5.5)
DPI = 100
ALL_COLOUR = "#b0b0b0"
FRONT_COLOUR = "#e66100"
SELECTED_COLOUR = "#b2182b"
CURVE_COLOUR = "#2c7fb8"


class SelectionError(ValueError):
    pass


class FitError(ValueError):
    pass


class OutError(ValueError):
    pass


@dataclass(frozen=True)
class Selection:
    delay: str
    chosen: dict
    front: tuple

    def points(self):
        """The distinct selected points, in the order of EXPONENTS."""
        return tuple(dict.fromkeys(self.chosen[pair] for pair in EXPONENTS))

    def labels(self, point):
        return [pair for pair in EXPONENTS if self.chosen[pair] == point]


@dataclass(frozen=True)
class Fit:
    e0: float
    d0: float
    gamma: float
    count: int
    determined: bool
    residual: float | None
    condition: float
    intervals: dict | None
    resamples: int
    left_out: int

    def curve(self, d):
        d = numpy.asarray(d, dtype=float)
        return self.e0 * (1 + self.gamma / (d / self.d0 - 1))


def delay_of(point, delay):
    if delay not in DELAYS:
        raise SelectionError(f"delay column '{delay}' is none of {', '.join(DELAYS)}")
    return getattr(point, delay)


def select(points, delay="d"):
    """Minimisers of e^i d^j for every pair of EXPONENTS, and the non-dominated set."""
    points = tuple(points)
    if not points:
        raise SelectionError("no points to select from")
    for point in points:
        for value in (delay_of(point, delay), point.e, point.area):
            if not (math.isfinite(value) and value > 0):
                raise SelectionError(f"point {point.k} has a delay, energy or area of {value}")

    # compared as i ln e + j ln d, which cannot overflow, and equal (d, e) give exactly equal sums
    chosen = {}
    for i, j in EXPONENTS:
        chosen[(i, j)] = min(points, key=lambda point: (i * math.log(point.e) + j * math.log(delay_of(point, delay)),
                                                       point.area, point.k))

    # non-dominated: the least e at each delay, below every e at a smaller delay
    ordered = sorted(points, key=lambda point: (delay_of(point, delay), point.e, point.area, point.k))
    front, least_e = [], math.inf
    for _, group in itertools.groupby(ordered, key=lambda point: delay_of(point, delay)):
        group = list(group)
        lowest = group[0].e
        if lowest < least_e:
            front.extend(point for point in group if point.e == lowest)
            least_e = lowest
    return Selection(delay, chosen, tuple(front))


# The curve in log space is ln d = a + ln(1 + exp(q + s)), ln e = b + ln(1 + exp(q - s)) over all s, with
# a = ln d0, b = ln e0 and q = ln(gamma) / 2. The foot s of every point is an unknown of its own, so least squares
# on the coordinate residuals is the exact orthogonal distance fit, and no distance is approximated.

def foot(z):
    a, b, q = z[:3]
    s = z[3:]
    return a + numpy.logaddexp(0, q + s), b + numpy.logaddexp(0, q - s)


def residuals(z, x, y):
    fx, fy = foot(z)
    return numpy.concatenate([x - fx, y - fy])


def jacobian(z, x, y):
    count = len(x)
    q, s = z[2], z[3:]
    plus, minus = expit(q + s), expit(q - s)
    rows = numpy.arange(count)
    matrix = numpy.zeros((2 * count, count + 3))
    matrix[:count, 0] = -1
    matrix[:count, 2] = -plus
    matrix[rows, 3 + rows] = -plus
    matrix[count:, 1] = -1
    matrix[count:, 2] = -minus
    matrix[count + rows, 3 + rows] = minus
    return matrix


def normals(z):
    q, s = z[2], z[3:]
    plus, minus = expit(q + s), expit(q - s)
    length = numpy.hypot(plus, minus)
    return minus / length, plus / length


def condition(z):
    """Condition number of the orthogonal distances against ln d0, ln e0 and ln gamma."""
    q, s = z[2], z[3:]
    nx, ny = normals(z)
    matrix = numpy.column_stack([nx, ny, 0.5 * (nx * expit(q + s) + ny * expit(q - s))])
    return float(numpy.linalg.cond(matrix))


def packed(d0, e0, gamma, d, e):
    # each foot starts where d / d0 - 1 and e / e0 - 1 keep the ratio that they have at the point
    s = 0.5 * numpy.log((d / d0 - 1) / (e / e0 - 1))
    return numpy.concatenate([[math.log(d0), math.log(e0), 0.5 * math.log(gamma)], s])


def unpacked(z):
    return math.exp(z[0]), math.exp(z[1]), math.exp(2 * z[2])


def describe(d, e):
    return f"d = {d:.6g}, e = {e:.6g}"


def check_asymptotes(d0, e0, gamma, d, e, stage):
    if not (math.isfinite(d0) and math.isfinite(e0) and math.isfinite(gamma)):
        raise FitError(f"the {stage} gives d0 = {d0}, e0 = {e0}, gamma = {gamma}")
    for name, asymptote, values in (("d0", d0, d), ("e0", e0, e)):
        if asymptote <= 0:
            raise FitError(f"the {stage} puts the asymptote {name} at {asymptote:.6g}, which is not positive")
        worst = int(numpy.argmin(values))
        if values[worst] / asymptote - 1 <= ON_ASYMPTOTE:
            raise FitError(f"the {stage} puts the point {describe(d[worst], e[worst])} on or below the asymptote "
                           f"{name} = {asymptote:.6g}")
    if gamma <= 0:
        raise FitError(f"the {stage} gives gamma = {gamma:.6g}, so the points lie on no EEC")


def linear_start(d, e):
    """Least squares on e d = d0 e + e0 d + c, with c = e0 d0 (gamma - 1)."""
    matrix = numpy.column_stack([e, d, numpy.ones_like(d)])
    (d0, e0, c), *_ = numpy.linalg.lstsq(matrix, d * e, rcond=None)
    return float(d0), float(e0), float(1 + c / (e0 * d0))


def refine(z, x, y):
    upper = numpy.full(len(z), numpy.inf)
    upper[0], upper[1] = x.min(), y.min()
    start = z.copy()
    start[0] = min(start[0], upper[0] - 1e-3)
    start[1] = min(start[1], upper[1] - 1e-3)
    result = least_squares(residuals, start, jac=jacobian, bounds=(-numpy.inf, upper), args=(x, y),
                           xtol=TOLERANCE, ftol=TOLERANCE, gtol=TOLERANCE, max_nfev=MAX_EVALUATIONS)
    if result.status <= 0:
        raise FitError(f"the orthogonal fit did not converge within {MAX_EVALUATIONS} evaluations")
    # an asymptote held at its bound means that the best curve runs through the least d or e
    for index, (name, values) in enumerate((("d0", x), ("e0", y))):
        if result.active_mask[index]:
            worst = int(numpy.argmin(values))
            raise FitError(f"the orthogonal fit puts the point {describe(math.exp(x[worst]), math.exp(y[worst]))} "
                           f"on the asymptote {name}")
    return result.x


def fit(d, e, resamples=RESAMPLES, seed=SEED):
    """(e / e0 - 1)(d / d0 - 1) = gamma through the points, each distinct (d, e) counted once."""
    d = numpy.asarray(d, dtype=float)
    e = numpy.asarray(e, dtype=float)
    if d.shape != e.shape or d.ndim != 1:
        raise FitError(f"{d.size} delays for {e.size} energies")
    for index, (delay, energy) in enumerate(zip(d, e), 1):
        if not (math.isfinite(delay) and math.isfinite(energy)):
            raise FitError(f"point {index} has {describe(delay, energy)}, not finite")
        if delay <= 0 or energy <= 0:
            raise FitError(f"point {index} has {describe(delay, energy)}, not positive")
    distinct = numpy.unique(numpy.column_stack([d, e]), axis=0)
    if len(distinct) < 3:
        raise FitError(f"{len(distinct)} distinct points, and the curve needs three")
    d, e = distinct[:, 0], distinct[:, 1]

    d0, e0, gamma = linear_start(d, e)
    check_asymptotes(d0, e0, gamma, d, e, "linear start")
    z = packed(d0, e0, gamma, d, e)
    if len(d) == 3:
        return Fit(e0, d0, gamma, 3, True, None, condition(z), None, 0, 0)

    x, y = numpy.log(d), numpy.log(e)
    z = refine(z, x, y)
    d0, e0, gamma = unpacked(z)
    check_asymptotes(d0, e0, gamma, d, e, "orthogonal fit")
    gaps = numpy.hypot(*residuals(z, x, y).reshape(2, -1))
    residual = float(numpy.sqrt(numpy.mean(gaps ** 2)))
    intervals, left_out = bootstrap(z, x, y, resamples, seed)
    return Fit(e0, d0, gamma, len(d), False, residual, condition(z), intervals, resamples, left_out)


def bootstrap(z, x, y, resamples, seed):
    """Percentile intervals of e0, d0 and gamma over fits to resampled residuals.

    The sweep fixes the K points, so the orthogonal residuals are resampled onto the foot points rather than the
    points themselves. Seven points drawn with replacement often keep only three distinct ones.
    """
    count = len(x)
    fx, fy = foot(z)
    nx, ny = normals(z)
    signed = (x - fx) * nx + (y - fy) * ny
    # centred, and widened for the three fitted parameters
    spread = (signed - signed.mean()) * math.sqrt(count / (count - 3))
    generator = numpy.random.default_rng(seed)
    found, left_out = [], 0
    for _ in range(resamples):
        drawn = spread[generator.integers(count, size=count)]
        xs, ys = fx + drawn * nx, fy + drawn * ny
        try:
            trial = refine(z, xs, ys)
            d0, e0, gamma = unpacked(trial)
            check_asymptotes(d0, e0, gamma, numpy.exp(xs), numpy.exp(ys), "resample")
        except FitError:
            left_out += 1
            continue
        found.append((e0, d0, gamma))
    if not found:
        return None, left_out
    low, high = numpy.percentile(numpy.array(found), PERCENTILES, axis=0)
    return {name: (float(low[index]), float(high[index])) for index, name in enumerate(PARAMETERS)}, left_out


def fit_selection(selection):
    chosen = selection.points()
    return fit([delay_of(point, selection.delay) for point in chosen], [point.e for point in chosen])


def axis_label(name):
    return f"{name} (normalised to abr_inv_1)"


def plot(path, table, selection, result, title):
    delay = selection.delay
    figure, axes = pyplot.subplots(figsize=FIGURE_INCHES, dpi=DPI)
    axes.scatter([delay_of(point, delay) for point in table.points], [point.e for point in table.points], s=12,
                 color=ALL_COLOUR, label="all points", zorder=1)
    axes.plot([delay_of(point, delay) for point in selection.front], [point.e for point in selection.front], "o-",
              color=FRONT_COLOUR, markersize=4, linewidth=1, label="non-dominated", zorder=2)

    chosen = selection.points()
    axes.scatter([delay_of(point, delay) for point in chosen], [point.e for point in chosen], s=60,
                 facecolors="none", edgecolors=SELECTED_COLOUR, linewidths=1.5, label="selected (i, j)", zorder=4)
    for point in chosen:
        text = " ".join(f"({i}, {j})" for i, j in selection.labels(point))
        axes.annotate(text, (delay_of(point, delay), point.e), xytext=(7, 5), textcoords="offset points",
                      fontsize=8, color=SELECTED_COLOUR, zorder=5,
                      bbox={"boxstyle": "round,pad=0.15", "facecolor": "white", "edgecolor": "none", "alpha": 0.8})

    delays = numpy.array([delay_of(point, delay) for point in table.points])
    energies = numpy.array([point.e for point in table.points])
    top = energies.max() * 1.05
    start = result.d0 * (1 + result.gamma / (top / result.e0 - 1))
    span = numpy.geomspace(start, delays.max() * 1.02, 400)
    axes.plot(span, result.curve(span), color=CURVE_COLOUR, linewidth=1.5, zorder=3,
              label=f"fit: e0 = {result.e0:.4g}, d0 = {result.d0:.4g}, gamma = {result.gamma:.4g}")
    axes.axvline(result.d0, color=CURVE_COLOUR, linestyle=":", linewidth=1, label="asymptotes d0 and e0")
    axes.axhline(result.e0, color=CURVE_COLOUR, linestyle=":", linewidth=1)
    axes.margins(x=0.1, y=0.05)

    axes.set_xlabel(axis_label("d" if delay == "d" else "ring delay ring_d"))
    axes.set_ylabel(axis_label("e"))
    axes.set_title(title)
    axes.grid(True, color="#e0e0e0", linewidth=0.5)
    axes.legend(fontsize=8, loc="upper right")
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def number(value):
    return f"{value:.4g}"


def report(table, selection, result, command, picture, title):
    delay = selection.delay
    source = f", {table.source}" if table.source else ""
    lines = [f"Made by `{command}` from {table.path}{source}.", "", f"# {title}", ""]
    delay_text = "the delay d" if delay == "d" else "the ring delay ring_d"
    lines += [f"The table holds {len(table.points)} points, of which {len(selection.front)} are non-dominated. "
              f"The selection and fit use {delay_text} and the energy e, both normalised to abr_inv_1.", ""]

    lines += ["## Selected points", ""]
    lines += ["| (i, j) | " + " | ".join(table.k_names) + f" | Area (um2) | {delay} | e | Line |",
              "|---" * (len(table.k_names) + 5) + "|"]
    for pair in EXPONENTS:
        point = selection.chosen[pair]
        k_values = " | ".join(f"{value:g}" for value in point.k)
        lines.append(f"| ({pair[0]}, {pair[1]}) | {k_values} | {number(point.area)} | "
                     f"{number(delay_of(point, delay))} | {number(point.e)} | {point.line} |")
    lines.append("")

    lines += ["## Fit", ""]
    if result.determined:
        lines += [f"The curve (e / e0 - 1)({delay} / d0 - 1) = gamma is determined by exactly three distinct "
                  "selected points, not fitted, so it has no residual and no interval.", ""]
        lines += ["| Parameter | Value |", "|---|---|"]
        lines += [f"| {name} | {number(getattr(result, name))} |" for name in PARAMETERS]
        lines += ["", f"The condition number of the curve against ln d0, ln e0 and ln gamma is "
                      f"{result.condition:.3g}.", ""]
    else:
        low, high = PERCENTILES
        lines += [f"The curve (e / e0 - 1)({delay} / d0 - 1) = gamma is fitted to the {result.count} distinct "
                  "selected points by least squares on their orthogonal distance in log space.", ""]
        lines += [f"| Parameter | Value | {low}th percentile | {high}th percentile |", "|---|---|---|---|"]
        for name in PARAMETERS:
            interval = result.intervals[name] if result.intervals else None
            bounds = f"{number(interval[0])} | {number(interval[1])}" if interval else "none | none"
            lines.append(f"| {name} | {number(getattr(result, name))} | {bounds} |")
        lines += ["", "| Figure | Value |", "|---|---|",
                  f"| RMS orthogonal distance (natural log units) | {result.residual:.3g} |",
                  f"| Condition number against ln d0, ln e0, ln gamma | {result.condition:.3g} |",
                  f"| Bootstrap resamples of the residuals (seed {SEED}) | {result.resamples} |",
                  f"| Resamples left out, fit on an asymptote | {result.left_out} |", ""]
    lines += [f"![{title}]({picture})", ""]
    return "\n".join(lines)


def out_folder(text):
    """The folder of the report and plot, which must be a folder already or a path that can become one."""
    if not text:
        raise OutError("--out-dir is empty; leave it out to write beside the table")
    folder = pathlib.Path(text)
    if folder.exists() and not folder.is_dir():
        raise OutError(f"--out-dir {folder} is a file, not a folder")
    above = folder if folder.exists() else next(parent for parent in folder.absolute().parents if parent.exists())
    if not above.is_dir():
        raise OutError(f"--out-dir {folder} lies under the file {above}")
    if not os.access(above, os.W_OK | os.X_OK):
        raise OutError(f"--out-dir {folder}: {above} is not writable")
    return folder


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python -m abrisk.eec",
                                     description="selected points and EEC fit of a points table, as Markdown and PNG")
    parser.add_argument("table")
    parser.add_argument("--delay", choices=DELAYS, default="d")
    parser.add_argument("--out-dir", help="folder of the report and plot, the table's own by default")
    args = parser.parse_args(argv)
    command = shlex.join(["python", "-m", "abrisk.eec", *argv])
    try:
        folder = out_folder(args.out_dir) if args.out_dir is not None else None
        table = points_table.read(args.table)
        selection = select(table.points, args.delay)
        result = fit_selection(selection)
    except (OutError, PointsError, SelectionError, FitError) as error:
        sys.exit(f"eec: {error}")

    stem = table.path.stem if args.delay == "d" else f"{table.path.stem}_ring_d"
    folder = folder or table.path.parent
    folder.mkdir(parents=True, exist_ok=True)
    title = f"EEC of {table.path.stem}" + (" on the ring delay" if args.delay == "ring_d" else "")
    picture = folder / f"{stem}.png"
    plot(picture, table, selection, result, title)
    document = folder / f"{stem}.md"
    document.write_text(report(table, selection, result, command, picture.name, title))
    print(f"{document}\n{picture}")


if __name__ == "__main__":
    main()
