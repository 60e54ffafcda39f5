import math
import pathlib
import sys

import numpy
from scipy.optimize import brentq

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from abrisk.points import Point, write  # noqa: E402

SCRIPT = "tests/cases/eec/make_cases.py"
SOURCE = f"{SCRIPT} from the EEC equation, not measured"
K_NAMES = ("k_c1", "k_c2")

# e0, d0, gamma, the span of x = d / d0 - 1 and the point count
CURVES = {
    "curve_balanced": (1.5, 2.0, 1.0, (0.08, 3.0), 12),
    "curve_low_gamma": (0.9, 3.2, 0.3, (0.05, 2.0), 12),
    "curve_steep": (2.4, 1.6, 0.6, (0.3, 6.0), 10),
}

# CPL-like: d and e each span these ratios across seven points (Design review of the architecture, finding 11)
NARROW = (3.4, 2.6, 0.04)
NARROW_RATIOS = (1.21, 1.25)
NARROW_COUNT = 7
SCATTER = 0.01
SCATTER_SEED = 1

EXAMPLE = (1.6, 2.2, 0.7)
EXAMPLE_SEED = 3
SELECTION_SEED = 2


def geometric(low, high, count):
    # python's pow in place of numpy.geomspace, for the reason given at the scatter below
    return [low * (high / low) ** (index / (count - 1)) for index in range(count)]


def on_curve(e0, d0, gamma, x):
    x = numpy.asarray(x, dtype=float)
    return d0 * (1 + x), e0 * (1 + gamma / x)


def narrow_span():
    """The span of x whose d and e ratios are those of NARROW_RATIOS."""
    _, _, gamma = NARROW
    d_ratio, e_ratio = NARROW_RATIOS

    def low_end(high):
        return (1 + high) / d_ratio - 1

    def mismatch(high):
        low = low_end(high)
        return (1 + gamma / low) / (1 + gamma / high) - e_ratio

    high = brentq(mismatch, d_ratio - 1 + 1e-6, 10.0)
    return low_end(high), high


def curve_points(e0, d0, gamma, span, count):
    d, e = on_curve(e0, d0, gamma, geometric(span[0], span[1], count))
    # K grows towards the fast end, so the area does too
    return [Point(k=(1.0 + 0.5 * (count - 1 - index), 1.0), area=20.0 + 4.0 * (count - 1 - index),
                  d=float(d[index]), e=float(e[index]), ring_d=float(0.9 * d[index])) for index in range(count)]


def narrow_points(scatter):
    d, e = on_curve(*NARROW, geometric(*narrow_span(), NARROW_COUNT))
    if scatter:
        generator = numpy.random.default_rng(SCATTER_SEED)
        # math.exp in place of numpy.exp, whose vector code gives other last bits on other processors
        d = d * numpy.array([math.exp(SCATTER * value) for value in generator.standard_normal(NARROW_COUNT)])
        e = e * numpy.array([math.exp(SCATTER * value) for value in generator.standard_normal(NARROW_COUNT)])
    return [Point(k=(1.0 + 0.5 * index, 1.0), area=20.0 + 4.0 * index, d=float(d[index]), e=float(e[index]),
                  ring_d=float(0.9 * d[index])) for index in range(NARROW_COUNT)]


def sweep_points():
    """A 19 x 19 grid of K_C1 and K_C2 around the curve: K_C1 = K_C2 on it, the others above it, all scattered."""
    e0, d0, gamma = EXAMPLE
    generator = numpy.random.default_rng(EXAMPLE_SEED)
    grid = numpy.arange(1.0, 10.01, 0.5)
    found = []
    for k_c1 in grid:
        for k_c2 in grid:
            x = 2.5 / math.sqrt(k_c1 * k_c2) ** 1.2
            d, e = on_curve(e0, d0, gamma, x)
            excess = 1 + 0.1 * math.log(k_c1 / k_c2) ** 2
            d = d * excess * math.exp(SCATTER * generator.standard_normal())
            e = e * excess * math.exp(SCATTER * generator.standard_normal())
            found.append(Point(k=(float(k_c1), float(k_c2)), area=round(14.0 + 4.6 * (k_c1 + k_c2), 2),
                               d=float(d), e=float(e), ring_d=float(0.85 * d)))
    return found


def selection_points():
    """Unequal points about a curve on a 6 x 5 grid, with a scatter that keeps every d, e and area apart."""
    generator = numpy.random.default_rng(SELECTION_SEED)
    found = []
    for k_c1 in (1.0, 1.5, 2.0, 3.0, 4.5, 6.0):
        for k_c2 in (1.0, 2.0, 3.0, 4.0, 5.0):
            x = 2.0 / (k_c1 * math.sqrt(k_c2))
            d, e = on_curve(1.2, 2.0, 0.8, x)
            excess = 1 + 0.05 * (k_c2 - 2.0) ** 2
            d = float(d * excess * math.exp(0.03 * generator.standard_normal()))
            e = float(e * excess * math.exp(0.03 * generator.standard_normal()))
            area = 15.0 + 3.0 * k_c1 + 2.0 * k_c2 + generator.uniform(0, 0.5)
            # the ring delay favours a weak K_C2, so it selects other points
            found.append(Point(k=(k_c1, k_c2), area=area, d=d, e=e, ring_d=0.8 * d * (1 + 0.1 * (k_c2 - 1.0))))
    return found


def tie_points():
    """Exact ties: three points share the (1, 1) optimum, two share the least d, two share the least e."""
    rows = [
        # the (1, 1) optimum at d = 2.5, e = 3.0: area decides first, then K
        ((2.0, 3.0), 40.0, 2.5, 3.0),
        ((3.0, 1.0), 30.0, 2.5, 3.0),
        ((1.0, 4.0), 30.0, 2.5, 3.0),
        # least d, equal area: K decides
        ((6.0, 2.0), 60.0, 1.8, 9.0),
        ((5.0, 3.0), 60.0, 1.8, 9.0),
        # least e: the smaller area wins
        ((1.0, 1.0), 18.0, 6.0, 1.6),
        ((1.0, 2.0), 17.5, 6.0, 1.6),
        # between them
        ((1.5, 1.0), 22.0, 4.0, 2.0),
        ((4.0, 2.0), 50.0, 2.0, 5.0),
        ((3.0, 3.0), 45.0, 2.2, 4.0),
        ((2.0, 2.0), 36.0, 3.5, 2.6),
        # dominated
        ((2.5, 2.5), 40.0, 3.0, 3.4),
    ]
    return [Point(k=k, area=area, d=d, e=e, ring_d=d) for k, area, d, e in rows]


def asymptote_points():
    """Points on the two asymptotes d0 = 1 and e0 = 2 with no corner point: an EEC with gamma = 0."""
    rows = [((1.0, 4.0), 30.0, 1.0, 4.0), ((1.5, 4.0), 25.0, 1.0, 3.0), ((2.0, 4.0), 28.0, 1.0, 2.5),
            ((2.0, 2.0), 22.0, 1.5, 2.0), ((2.0, 1.0), 18.0, 2.0, 2.0), ((3.0, 1.0), 20.0, 3.0, 2.0)]
    return [Point(k=k, area=area, d=d, e=e, ring_d=d) for k, area, d, e in rows]


def drop_last_field(text, line_numbers=None):
    lines = text.splitlines(keepends=True)
    for number, line in enumerate(lines, 1):
        if not line.startswith("#") and (line_numbers is None or number in line_numbers):
            lines[number - 1] = line.rstrip("\n").rsplit(",", 1)[0] + "\n"
    return "".join(lines)


def replace_field(text, line_number, column, value):
    lines = text.splitlines(keepends=True)
    fields = lines[line_number - 1].rstrip("\n").split(",")
    fields[column] = value
    lines[line_number - 1] = ",".join(fields) + "\n"
    return "".join(lines)


def copy_k(text, source, target):
    k_c1, k_c2 = text.splitlines()[source - 1].split(",")[:2]
    return replace_field(replace_field(text, target, 0, k_c1), target, 1, k_c2)


# garbled copies of curve_balanced, whose line 2 is the header and line 3 the first point
GARBLED = {
    "missing_column": ("no ring_d column", lambda text: drop_last_field(text)),
    "unit_differs": ("e in fJ", lambda text: text.replace("e [1]", "e [fJ]", 1)),
    "non_numeric": ("d of line 7 is not a number", lambda text: replace_field(text, 7, 3, "2.4x")),
    "non_finite": ("e of line 7 is nan", lambda text: replace_field(text, 7, 4, "nan")),
    "infinite": ("d of line 9 is inf", lambda text: replace_field(text, 9, 3, "inf")),
    "duplicate_k": ("line 9 repeats the K point of line 5", lambda text: copy_k(text, 5, 9)),
    "short_line": ("line 6 lacks its ring_d", lambda text: drop_last_field(text, {6})),
    "no_points": ("header only", lambda text: "".join(text.splitlines(keepends=True)[:2])),
}


def main(folder=HERE):
    folder = pathlib.Path(folder)
    for name, (e0, d0, gamma, span, count) in CURVES.items():
        write(folder / f"{name}.csv", K_NAMES, curve_points(e0, d0, gamma, span, count), SOURCE)
    write(folder / "curve_narrow.csv", K_NAMES, narrow_points(False), SOURCE)
    scatter = f"{SCATTER * 100:g} % log-normal scatter"
    write(folder / "narrow_scatter.csv", K_NAMES, narrow_points(True),
          f"{SCRIPT} from the EEC equation with {scatter} (seed {SCATTER_SEED}), not measured")
    e0, d0, gamma = EXAMPLE
    write(folder / "eec_example.csv", K_NAMES, sweep_points(),
          f"{SCRIPT} from the EEC equation (e0 = {e0}, d0 = {d0}, gamma = {gamma}) with K_C1 unequal "
          f"to K_C2 moved above it and {scatter} (seed {EXAMPLE_SEED}), not measured")
    write(folder / "selection.csv", K_NAMES, selection_points(), f"{SCRIPT}, unequal points (seed {SELECTION_SEED})")
    write(folder / "ties.csv", K_NAMES, tie_points(), f"{SCRIPT}, exact ties")
    write(folder / "on_asymptote.csv", K_NAMES, asymptote_points(),
          f"{SCRIPT}, points on both asymptotes of an EEC")

    good = (folder / "curve_balanced.csv").read_text().splitlines(keepends=True)
    for name, (change, garble) in GARBLED.items():
        first = f"# generated by {SCRIPT}, {name}: {change}\n"
        (folder / f"{name}.csv").write_text(garble(first + "".join(good[1:])))


if __name__ == "__main__":
    main()
