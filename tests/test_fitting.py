import numpy as np
import pytest

from tools.fitting import FitError, crossing, fit_line, threshold_max_gm, window_fit


def test_fit_line_known_answer():
    print("fitting a line of slope 0.7 and intercept -0.35")
    x = np.linspace(0, 1.2, 50)
    slope, intercept = fit_line(x, 0.7 * x - 0.35)
    assert slope == pytest.approx(0.7, abs=1e-12)
    assert intercept == pytest.approx(-0.35, abs=1e-12)


def test_threshold_of_square_law_device():
    print("extracting the threshold of a square-law triode sweep")
    vt, vds, k = 0.55, 0.05, 2e-4
    vg = np.linspace(0, 1.2, 601)
    overdrive = np.maximum(vg - vt, 0)
    # Ideal triode current is linear above threshold, so soften the corner to give gm a peak
    smooth = 0.02 * np.log1p(np.exp((vg - vt) / 0.02))
    current = k * (smooth - vds / 2) * vds - 1e-3 * k * overdrive ** 2
    current = np.maximum(current, 0) + 1e-12
    found = threshold_max_gm(vg, current, vds)
    assert found == pytest.approx(vt, abs=0.02)


def test_threshold_sign_matters():
    print("a current that falls with gate voltage must fail")
    vg = np.linspace(0, 1.2, 121)
    with pytest.raises(FitError):
        threshold_max_gm(vg, -np.exp(vg), 0.05)


def test_window_fit_of_bent_line():
    print("fitting a line with a bend at the window's low end")
    vt = 0.5
    vg = np.linspace(0, 1.2, 1201)
    tap = 0.72 * (vg - vt) + 0.004 * np.exp(-(vg - vt - 0.15) / 0.05)
    fit = window_fit(vg, tap, vt)
    assert fit["window"][0] == pytest.approx(0.65, abs=1e-9)
    assert fit["window"][1] == pytest.approx(1.2, abs=1e-9)
    assert fit["slope"] == pytest.approx(0.72, abs=0.005)
    span = 0.72 * 0.55
    assert 0.5 < fit["nonlinearity_pct"] < 1.5
    assert fit["nonlinearity_pct"] == pytest.approx(
        np.max(np.abs(fit["residual"](fit["window"][0]))) / span * 100, rel=0.2)
    assert fit["worst_vg"] == pytest.approx(0.65, abs=0.005)


def test_window_fit_straight_line():
    print("a straight tap has no nonlinear error and gives its own intercept")
    vg = np.linspace(0, 1.2, 601)
    fit = window_fit(vg, 0.7 * (vg - 0.45), 0.45)
    assert fit["nonlinearity_pct"] == pytest.approx(0, abs=1e-9)
    assert fit["intercept"] == pytest.approx(0.45, abs=1e-9)
    assert fit["residual"](0.8) == pytest.approx(0, abs=1e-12)


def test_window_fit_picks_larger_deviation_either_side():
    print("the worst deviation is found whichever end holds it")
    vg = np.linspace(0, 1.2, 1201)
    base = 0.7 * (vg - 0.5)
    low = base + 0.01 * ((vg - 0.925) / 0.275) ** 2 * (vg < 0.925)
    high = base + 0.01 * ((vg - 0.925) / 0.275) ** 2 * (vg >= 0.925)
    assert window_fit(vg, low, 0.5)["worst_vg"] < 0.7
    assert window_fit(vg, high, 0.5)["worst_vg"] > 1.1
    bigger_low = base + 0.02 * ((vg - 0.925) / 0.275) ** 2 * (vg < 0.925) \
        + 0.01 * ((vg - 0.925) / 0.275) ** 2 * (vg >= 0.925)
    bigger_high = base + 0.01 * ((vg - 0.925) / 0.275) ** 2 * (vg < 0.925) \
        + 0.02 * ((vg - 0.925) / 0.275) ** 2 * (vg >= 0.925)
    assert window_fit(vg, bigger_low, 0.5)["worst_vg"] < 0.7
    assert window_fit(vg, bigger_high, 0.5)["worst_vg"] > 1.1


def test_crossing_rising_only():
    print("a tap that falls from leakage and then rises crosses once, on the way up")
    vg = np.linspace(0, 1.2, 121)
    tap = np.where(vg < 0.3, 1.5 - 5 * vg, np.maximum(0.7 * (vg - 0.5), 0) + 0.05)
    assert crossing(vg, tap, 0.1125) == pytest.approx(0.5 + 0.0625 / 0.7, abs=1e-6)
    assert crossing(vg, tap, 0.3375) == pytest.approx(0.5 + 0.2875 / 0.7, abs=1e-6)


def test_crossing_missing_fails():
    print("a tap that stays above the level has no crossing")
    vg = np.linspace(0, 1.2, 121)
    with pytest.raises(FitError):
        crossing(vg, 0.2 + 0.5 * vg, 0.1125)


@pytest.mark.parametrize("vg, tap", [
    ([], []),
    ([0, 0.1, 0.2], [0, 0.1, 0.2]),
    ([0, 0.2, 0.1, 0.3, 0.4, 0.5], [0, 0.1, 0.2, 0.3, 0.4, 0.5]),
    ([0, 0.1, 0.2, 0.3, 0.4, 0.5], [0, 0.1, np.nan, 0.3, 0.4, 0.5]),
    ([0, 0.1, 0.2, 0.3, 0.4], [0, 0.1, 0.2, 0.3]),
])
def test_garbled_sweep_fails(vg, tap):
    print("garbled sweep", vg)
    with pytest.raises(FitError):
        fit_line(vg, tap)
    with pytest.raises(FitError):
        window_fit(vg, tap, 0.0)
    with pytest.raises(FitError):
        threshold_max_gm(vg, tap, 0.05)


def test_window_with_too_few_points_fails():
    print("a window past the sweep's end fails")
    vg = np.linspace(0, 1.2, 121)
    with pytest.raises(FitError):
        window_fit(vg, 0.7 * vg, 1.1)
