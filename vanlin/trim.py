# ------------------------------------------------------------------------------
# trim.py    production trim of the bias current
# ------------------------------------------------------------------------------
"""Production trim of the vanlin bias current.

The tester holds IBTEST at 1.0 V, with VDD at 3.3 V and the part at 27 C,
measures the IBTEST current at each of the 16 codes and programs the code
whose current lies nearest 50 uA. A tie goes to the lower code. The rule
needs no monotonic law, because every code is measured.

The bench fragment benches/lib/trim.inc applies exactly this rule inside
ngspice (a scan from code 0 upwards that keeps a code only when its error is
strictly smaller), so the whole-circuit benches run at the code picked here.
"""

import math

TARGET_A    = 50e-6
CODES       = 16
TRIM_VDD    = 3.3
TRIM_TEMP   = 27.0
TESTER_V    = 1.0


class TrimError(ValueError):
    """A measurement that the trim can't use."""


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def check_number(value, name, positive=False):
    """Return value as a finite float, or raise TrimError."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise TrimError(f"{name}: not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"{name}: not finite: {value!r}")
    if positive and value <= 0.0:
        raise TrimError(f"{name}: no current flows ({value!r} A)")
    return value


def check_currents(currents):
    """Return the 16 IBTEST currents as floats, or raise TrimError."""
    if currents is None:
        raise TrimError("no currents")
    values = list(currents)
    if len(values) != CODES:
        raise TrimError(f"expected {CODES} currents, got {len(values)}")
    return [check_number(value, f"code {code}", positive=True) for code, value in enumerate(values)]


# ------------------------------------------------------------------------------
# Code choice
# ------------------------------------------------------------------------------

def pick_code(currents, target=TARGET_A):
    """Code whose current is nearest target; the lower code wins a tie."""
    values = check_currents(currents)
    best_code = 0
    best_error = abs(values[0] - target)
    for code in range(1, CODES):
        error = abs(values[code] - target)
        if error < best_error:
            best_code = code
            best_error = error
    return best_code


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def error_pct(current, target=TARGET_A):
    """Absolute error of one current, in percent of target."""
    value = check_number(current, "current", positive=True)
    return abs(value - target) / target * 100.0


def step_near_pct(currents, code, target=TARGET_A):
    """Larger of the two steps beside code, in percent of target.

    Only one step exists at code 0 and code 15.
    """
    values = check_currents(currents)
    if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
        raise TrimError(f"code out of range: {code!r}")
    steps = []
    if code > 0:
        steps.append(abs(values[code] - values[code - 1]))
    if code < CODES - 1:
        steps.append(abs(values[code + 1] - values[code]))
    return max(steps) / target * 100.0


def step_max_pct(currents, target=TARGET_A):
    """Largest step of the whole law, in percent of target."""
    values = check_currents(currents)
    return max(abs(b - a) for a, b in zip(values, values[1:])) / target * 100.0


def drift_pct(current, reference):
    """Signed change of current against reference, in percent."""
    value = check_number(current, "current", positive=True)
    base = check_number(reference, "reference", positive=True)
    return (value / base - 1.0) * 100.0


def larger_drift(cold_pct, hot_pct):
    """The drift of larger magnitude, with its sign; cold wins a tie."""
    cold = check_number(cold_pct, "cold drift")
    hot = check_number(hot_pct, "hot drift")
    return hot if abs(hot) > abs(cold) else cold
