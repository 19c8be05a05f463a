# ------------------------------------------------------------------------------
# test_taylor.py    Taylor coefficients from a DC grid
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from vanlin import taylor


def grid(spans, points=9):
    axes = [np.linspace(-span, span, points) for span in spans]
    mesh = np.meshgrid(*axes, indexing="ij")
    return np.column_stack([axis.ravel() for axis in mesh])


# ------------------------------------------------------------------------------
# Known devices
# ------------------------------------------------------------------------------

def test_square_law_device():
    # id = beta/2 (vov + vgs)^2 about vov = 0.3 V: gm = beta vov, K2gm = beta/2, K3gm = 0
    beta, overdrive = 20e-3, 0.3
    offsets = grid([0.05, 0.3])
    current = beta / 2 * (overdrive + offsets[:, 0]) ** 2
    fit = taylor.fit(offsets, current, 5, (0.05, 0.3))

    assert fit[()] == pytest.approx(beta / 2 * overdrive ** 2, rel=1e-9)
    assert fit[(1, 0)] == pytest.approx(beta * overdrive, rel=1e-9)
    assert fit[(2, 0)] == pytest.approx(beta / 2, rel=1e-9)
    assert abs(fit[(3, 0)]) < 1e-9 * beta
    assert abs(fit[(0, 1)]) < 1e-9 * beta


def test_pure_cubic_and_cross_terms():
    # K3gm = -0.7, K3gm_2gd = 0.2, K2gm_gd = 0.05, every other term zero
    offsets = grid([0.05, 0.3, 0.05], points=7)
    vgs, vds, vbs = offsets.T
    current = -0.7 * vgs ** 3 + 0.2 * vgs * vds ** 2 + 0.05 * vgs * vds + 1e-3 * vbs
    fit = taylor.fit(offsets, current, 5, (0.05, 0.3, 0.05))

    assert fit[(3, 0, 0)] == pytest.approx(-0.7, rel=1e-7)
    assert fit[(1, 2, 0)] == pytest.approx(0.2, rel=1e-7)
    assert fit[(1, 1, 0)] == pytest.approx(0.05, rel=1e-7)
    assert fit[(0, 0, 1)] == pytest.approx(1e-3, rel=1e-7)
    assert abs(fit[(2, 1, 0)]) < 1e-8
    assert abs(fit[(2, 0, 0)]) < 1e-8


def test_coefficients_are_derivatives_over_factorials():
    # Appendix A: K3gm is the third derivative over 3!, K3_2gm_gd the mixed one over 2! 1!
    offsets = grid([0.05, 0.3])
    vgs, vds = offsets.T
    current = np.exp(4 * vgs) * (1 + 0.1 * vds)
    fit = taylor.fit(offsets, current, 6, (0.05, 0.3))

    assert fit[(3, 0)] == pytest.approx(4 ** 3 / 6, rel=1e-3)
    assert fit[(2, 1)] == pytest.approx(0.1 * 4 ** 2 / 2, rel=1e-3)
    assert taylor.derivative(fit, (3, 0)) == pytest.approx(4 ** 3, rel=1e-3)


def test_orders_are_split():
    fit = {(): 1.0, (1, 0): 2.0, (2, 0): 3.0, (1, 1): 4.0, (3, 0): 5.0}
    assert taylor.of_order(fit, 2) == {(2, 0): 3.0, (1, 1): 4.0}
    assert taylor.of_order(fit, 3) == {(3, 0): 5.0}


@pytest.mark.parametrize("term, expected", [
    ((1, 0, 0), "gm"),
    ((0, 1, 0), "gd"),
    ((2, 0, 0), "K2gm"),
    ((0, 0, 3), "K3gmb"),
    ((1, 1, 0), "K2gm_gd"),
    ((1, 0, 1), "K2gmb_gm"),
    ((2, 1, 0), "K3_2gm_gd"),
    ((1, 2, 0), "K3gm_2gd"),
    ((1, 0, 2), "K3_2gmb_gm"),
])
def test_book_names(term, expected):
    assert taylor.name(term) == expected


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

def test_mismatched_shapes_fail():
    with pytest.raises(taylor.FitError):
        taylor.fit(np.zeros((10, 2)), np.zeros(9), 3, (0.1, 0.1))


def test_values_that_are_not_finite_fail():
    offsets = grid([0.05, 0.3])
    current = offsets[:, 0] ** 2
    current[5] = np.nan
    with pytest.raises(taylor.FitError):
        taylor.fit(offsets, current, 3, (0.05, 0.3))


def test_too_few_points_fail():
    offsets = grid([0.05, 0.3], points=3)
    with pytest.raises(taylor.FitError):
        taylor.fit(offsets, offsets[:, 0], 5, (0.05, 0.3))


def test_control_not_swept_fails():
    offsets = grid([0.05, 0.3])
    offsets[:, 1] = 0.0
    with pytest.raises(taylor.FitError):
        taylor.fit(offsets, offsets[:, 0], 3, (0.05, 0.3))


def test_bad_scale_fails():
    offsets = grid([0.05, 0.3])
    with pytest.raises(taylor.FitError):
        taylor.fit(offsets, offsets[:, 0], 3, (0.05, 0.0))
