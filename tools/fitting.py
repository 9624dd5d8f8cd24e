"""Line fits and crossings for DC sweeps."""

import numpy as np


class FitError(ValueError):
    pass


# Smallest number of sweep points a fit or a window accepts
MINIMUM_POINTS = 5


def _sweep(x, y, minimum=MINIMUM_POINTS):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or y.ndim != 1:
        raise FitError("sweep must be one-dimensional")
    if len(x) != len(y):
        raise FitError(f"sweep has {len(x)} x values and {len(y)} y values")
    if len(x) < minimum:
        raise FitError(f"sweep has {len(x)} points, needs {minimum}")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise FitError("sweep holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise FitError("sweep variable is not strictly increasing")
    return x, y


def fit_line(x, y):
    """Least-squares line through (x, y), returned as (slope, intercept on the y axis)."""
    x, y = _sweep(x, y)
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def threshold_max_gm(vg, id, vds):
    """Threshold by linear extrapolation at the gm maximum of a triode sweep."""
    vg, id = _sweep(vg, id)
    if not np.isfinite(vds) or vds <= 0:
        raise FitError(f"drain voltage {vds} must be positive")
    gm = np.gradient(id, vg)
    peak = int(np.argmax(gm))

    # Reject a peak at either end, because the sweep then stops short of the real maximum
    if peak == 0 or peak == len(vg) - 1:
        raise FitError("gm maximum lies at the end of the sweep")
    if gm[peak] <= 0:
        raise FitError("drain current does not rise with gate voltage")
    return float(vg[peak] - id[peak] / gm[peak] - vds / 2)


def window_fit(vg, tap, vt, top=1.2, offset=0.15):
    """Least-squares line of the tap over vt + offset to top, with its nonlinear error.

    The returned intercept is the gate voltage where the line reaches zero, and
    nonlinearity_pct is the largest deviation from the line relative to the tap's span
    over the window.
    """
    vg, tap = _sweep(vg, tap)
    if not np.isfinite(vt):
        raise FitError("threshold is not finite")
    low = vt + offset
    tolerance = 1e-9
    inside = (vg >= low - tolerance) & (vg <= top + tolerance)
    if np.count_nonzero(inside) < MINIMUM_POINTS:
        raise FitError(f"window {low:.4f} V to {top:.4f} V holds {np.count_nonzero(inside)} points")
    window_vg = vg[inside]
    window_tap = tap[inside]

    slope, tap_offset = fit_line(window_vg, window_tap)
    if slope == 0:
        raise FitError("tap does not move over the window")
    deviation = window_tap - (slope * window_vg + tap_offset)
    span = float(window_tap.max() - window_tap.min())
    if span <= 0:
        raise FitError("tap has no span over the window")

    def line(v):
        return slope * np.asarray(v, dtype=float) + tap_offset

    def residual(v):
        """Tap less the line at gate voltage v, interpolated along the sweep."""
        v = np.asarray(v, dtype=float)
        if np.any(v < vg[0]) or np.any(v > vg[-1]):
            raise FitError(f"gate voltage {v} outside the sweep")
        return np.interp(v, vg, tap) - line(v)

    worst = int(np.argmax(np.abs(deviation)))
    return {
        "slope": float(slope),
        "intercept": float(-tap_offset / slope),
        "tap_offset": float(tap_offset),
        "span": span,
        "nonlinearity_pct": float(abs(deviation[worst]) / span * 100),
        "worst_vg": float(window_vg[worst]),
        "window": (float(window_vg[0]), float(window_vg[-1])),
        "points": int(len(window_vg)),
        "line": line,
        "residual": residual,
    }


def crossing(vg, tap, level):
    """Gate voltage where the tap first rises through level, interpolated linearly.

    Only a rising crossing counts, because the tap is reset low before every trial, so a
    high tap left by leakage at the bottom of a DC sweep is passed over.
    """
    vg, tap = _sweep(vg, tap, minimum=2)
    if not np.isfinite(level):
        raise FitError("level is not finite")
    rising = np.nonzero((tap[:-1] < level) & (tap[1:] >= level))[0]
    if len(rising) == 0:
        raise FitError(f"tap never rises through {level * 1e3:.1f} mV")
    i = int(rising[0])
    fraction = (level - tap[i]) / (tap[i + 1] - tap[i])
    return float(vg[i] + fraction * (vg[i + 1] - vg[i]))
