import math
from dataclasses import dataclass

import numpy
from scipy.optimize import least_squares

MAX_EVALUATIONS = 2000
TOLERANCE = 1e-12


class ChainError(ValueError):
    pass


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
