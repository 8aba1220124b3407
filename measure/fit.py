"""Least-squares best-fit line and the peak deviation from it (INL)."""

import numpy as np

from measure import MeasureError


def best_fit_line(x, y):
    """Offset a, gain b and residuals y - (a + b x) of the least-squares line through the points."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) != len(y) or len(x) < 3:
        raise MeasureError(f"a best-fit line needs at least 3 points, it has {min(len(x), len(y))}")
    if np.ptp(x) <= 0:
        raise MeasureError("the inputs of the line fit do not vary")
    design = np.column_stack([np.ones_like(x), x - x.mean()])
    (a_centred, b), *_ = np.linalg.lstsq(design, y, rcond=None)
    a = a_centred - b * x.mean()
    return a, b, y - (a + b * x)


def inl(x, y):
    """Figures of a ramp: inl_mv (largest |residual|), gain and offset_mv of the best-fit line."""
    a, b, residual = best_fit_line(x, y)
    return {"inl_mv": float(np.max(np.abs(residual))) * 1e3, "gain": float(b), "offset_mv": float(a) * 1e3}
