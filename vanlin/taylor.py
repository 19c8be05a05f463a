# ------------------------------------------------------------------------------
# taylor.py    nonlinear coefficients of a device from a DC grid
# ------------------------------------------------------------------------------
"""Taylor coefficients of a current about its operating point.

The coefficients are those of Design Criteria for Low Distortion in Feedback
Opamp Circuits, Appendix A: the coefficient of vgs^j vds^k vbs^m is the mixed
derivative divided by j! k! m!, so K2gm, K3gm, K2gm_gd, K3gm_2gd and the rest
are exactly the polynomial's coefficients.
"""

import itertools
import math

import numpy as np

# control names of a transistor, in the order of its offsets
MOS_CONTROLS = ("gm", "gd", "gmb")

# name order in the book's coefficients, e.g. K2gmb_gm, K3gm_2gd
NAME_ORDER = ("gmb", "gm", "gd", "g", "gb")


class FitError(ValueError):
    """A grid that can't give the coefficients."""


def exponents(dimension, degree):
    """Every exponent tuple of total degree 1 to degree."""
    found = []
    for total in range(1, degree + 1):
        for combination in itertools.product(range(total + 1), repeat=dimension):
            if sum(combination) == total:
                found.append(combination)
    return found


def fit(offsets, values, degree, scale):
    """Least-squares polynomial about the origin of the offsets.

    offsets is (points, dimension) in volts, values the current in amperes,
    scale a typical offset of each control, used only to condition the fit.
    Returns {exponent tuple: coefficient} for total degrees 1 to degree, and
    the constant term under the empty tuple.
    """
    offsets = np.asarray(offsets, dtype=float)
    values = np.asarray(values, dtype=float)
    if offsets.ndim != 2 or values.ndim != 1 or len(values) != len(offsets):
        raise FitError(f"offsets {offsets.shape} and values {values.shape} do not match")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(values))):
        raise FitError("grid holds values that are not finite")
    dimension = offsets.shape[1]
    scale = np.asarray(scale, dtype=float)
    if scale.shape != (dimension,) or np.any(scale <= 0):
        raise FitError(f"scale {scale} does not fit {dimension} controls")

    terms = [tuple([0] * dimension)] + exponents(dimension, degree)
    if len(values) < 2 * len(terms):
        raise FitError(f"{len(values)} points are too few for {len(terms)} terms")
    normalized = offsets / scale
    matrix = np.column_stack([np.prod(normalized ** np.array(term), axis=1) for term in terms])
    for column in range(dimension):
        if np.ptp(normalized[:, column]) == 0:
            raise FitError(f"control {column} is not swept")
    solution, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
    if rank < len(terms):
        raise FitError(f"grid of rank {rank} for {len(terms)} terms")

    result = {}
    for term, value in zip(terms, solution):
        key = () if sum(term) == 0 else term
        result[key] = float(value / np.prod(scale ** np.array(term)))
    return result


def of_order(coefficients, order):
    """The coefficients of one total degree, as {exponent: value}."""
    return {term: value for term, value in coefficients.items()
            if term and sum(term) == order}


def name(term, controls=MOS_CONTROLS):
    """The book's name of a coefficient, e.g. (1, 2, 0) -> K3gm_2gd."""
    order = sum(term)
    if order == 1:
        (index,) = [i for i, power in enumerate(term) if power]
        return controls[index]
    involved = [control for control, power in zip(controls, term) if power]
    if len(involved) == 1:
        return f"K{order}{involved[0]}"
    parts = []
    for control in sorted(controls, key=lambda c: NAME_ORDER.index(c) if c in NAME_ORDER else 99):
        power = term[controls.index(control)]
        if power:
            parts.append(control if power == 1 else f"{power}{control}")
    joined = "_".join(parts)
    return f"K{order}_{joined}" if joined[0].isdigit() else f"K{order}{joined}"


def derivative(coefficients, term):
    """The mixed partial derivative of the fit at the origin."""
    factor = math.prod(math.factorial(power) for power in term)
    return coefficients.get(tuple(term), 0.0) * factor
