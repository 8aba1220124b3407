"""Best-fit line and INL (measure.fit)."""

import numpy as np
import pytest

from measure import MeasureError
from measure.fit import best_fit_line, inl

X = np.linspace(-0.3, 0.3, 128)  # symmetric about 0, so x^2 has no slope against x


@pytest.mark.parametrize("bow", [2e-3 / 0.09, -2e-3 / 0.09])
def test_parabola_bow(bow):
    # held = 1 mV + 0.98 x + bow x^2: the best line is 1 mV + bow mean(x^2) + 0.98 x, and the largest
    # residual, at the ends, is |bow| (0.09 - mean(x^2)): 1.3 mV for a 2 mV bow over the range.
    held = 1e-3 + 0.98 * X + bow * X ** 2
    figures = inl(X, held)
    assert figures["inl_mv"] == pytest.approx(abs(bow) * (0.09 - np.mean(X ** 2)) * 1e3, rel=0.01)
    assert figures["gain"] == pytest.approx(0.98, rel=1e-9)
    assert figures["offset_mv"] == pytest.approx((1e-3 + bow * np.mean(X ** 2)) * 1e3, rel=1e-9)


def test_straight_line_has_no_inl_and_keeps_its_sign():
    figures = inl(X, -2e-3 + 1.02 * X)
    assert figures["inl_mv"] < 1e-9 and figures["offset_mv"] == pytest.approx(-2.0) and figures["gain"] == pytest.approx(1.02)


def test_residuals_of_an_off_centre_ramp():
    x = np.linspace(0.1, 0.5, 50)
    a, b, residual = best_fit_line(x, 0.3 + 2 * x)
    assert a == pytest.approx(0.3) and b == pytest.approx(2.0) and np.max(np.abs(residual)) < 1e-12


def test_single_outlier_in_either_direction():
    for sign in (1, -1):
        held = X.copy()
        held[40] += sign * 1e-3
        assert inl(X, held)["inl_mv"] == pytest.approx(1e3 * 1e-3 * (1 - 1 / len(X) - X[40] ** 2 / np.sum(X ** 2)), rel=1e-6)


def test_degenerate_inputs_fail():
    with pytest.raises(MeasureError, match="at least 3"):
        inl([0.0, 1.0], [0.0, 1.0])
    with pytest.raises(MeasureError, match="do not vary"):
        inl(np.zeros(10), np.arange(10.0))
