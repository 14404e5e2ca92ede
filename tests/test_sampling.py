"""model/sampling.py: limit states whose failure probability is known exactly or by quadrature."""
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import integrate, stats

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import sampling  # noqa: E402

DRAWS = 20000
MV_PER_SIGMA = 25.0


def linear(beta, direction):
    """margin = beta - a.x in sigma, scaled to millivolts; with |a| = 1 it fails with P = Q(beta)."""
    direction = np.asarray(direction, dtype=float)
    assert np.linalg.norm(direction) == pytest.approx(1.0)
    return lambda x: MV_PER_SIGMA * (beta - x @ direction)


def assert_matches(estimate, exact):
    error = estimate.relative_error * estimate.probability
    assert abs(estimate.probability - exact) < 3 * error
    assert estimate.relative_error < 0.1


# Known answers

@pytest.mark.parametrize("beta", [5.5, 8.0, 12.0])
@pytest.mark.parametrize("direction", [(1.0,), (0.6, 0.8), (0.48, 0.6, 0.64)])
def test_linear_limit_state(beta, direction):
    estimate = sampling.importance_sampling(linear(beta, direction), len(direction), DRAWS, seed=11)
    assert_matches(estimate, stats.norm.sf(beta))
    assert estimate.sigma == pytest.approx(beta, abs=0.05)
    assert estimate.draws == DRAWS
    assert 0 < estimate.failures < DRAWS


@pytest.mark.parametrize("curvature", [0.05, -0.05])
def test_parabolic_limit_state(curvature):
    # Fails where x0 > beta - k x1^2, so P is the integral of phi(t) Q(beta - k t^2) over t.
    # With 2 beta k below 1 the design point stays at (beta, 0).
    beta = 5.5

    def margin(x):
        return MV_PER_SIGMA * (beta - x[:, 0] - curvature * x[:, 1] ** 2)

    exact, _ = integrate.quad(lambda t: stats.norm.pdf(t) * stats.norm.sf(beta - curvature * t * t),
                              -np.inf, np.inf, epsabs=0, epsrel=1e-10)
    assert exact != pytest.approx(stats.norm.sf(beta), rel=0.2)
    estimate = sampling.importance_sampling(margin, 2, DRAWS, seed=12)
    assert_matches(estimate, exact)
    np.testing.assert_allclose(estimate.shift, [beta, 0.0], atol=1e-4)


def test_saturating_margin():
    # A margin that flattens out far from the origin, on the surface of the linear case
    beta, direction = 6.0, np.array([0.8, 0.0, 0.6])

    def margin(x):
        return 200.0 * (np.exp(-0.3 * (x @ direction)) - np.exp(-0.3 * beta))

    estimate = sampling.importance_sampling(margin, 3, DRAWS, seed=13)
    assert_matches(estimate, stats.norm.sf(beta))
    np.testing.assert_allclose(estimate.shift, beta * direction, atol=1e-4)


def test_against_plain_monte_carlo():
    beta, direction = 2.5, (0.48, 0.6, 0.64)
    weighted = sampling.importance_sampling(linear(beta, direction), 3, DRAWS, seed=14)
    plain = sampling.plain_monte_carlo(linear(beta, direction), 3, 200000, seed=15)
    assert plain.failures > 1000
    p, n = plain.probability, plain.draws
    assert plain.relative_error == pytest.approx(np.sqrt((1 - p) / (n * p)))
    combined = np.hypot(weighted.relative_error * weighted.probability,
                        plain.relative_error * plain.probability)
    assert abs(weighted.probability - plain.probability) < 3 * combined
    assert_matches(plain, stats.norm.sf(beta))
    np.testing.assert_array_equal(plain.shift, np.zeros(3))


# Design point

@pytest.mark.parametrize("direction", [(1.0, 0.0), (0.0, 1.0), (0.8, 0.6), (0.6, 0.8),
                                       (0.0, 0.0, 1.0), (0.48, 0.6, 0.64)])
def test_design_point_axis_order(direction):
    point = sampling.design_point(linear(5.5, direction), len(direction))
    np.testing.assert_allclose(point, 5.5 * np.array(direction), atol=1e-4)


@pytest.mark.parametrize("direction", [(-1.0, 0.0, 0.0), (0.0, -0.6, -0.8), (-0.6, 0.8, 0.0)])
def test_failure_towards_negative_side(direction):
    beta = 5.5
    estimate = sampling.importance_sampling(linear(beta, direction), 3, DRAWS, seed=16)
    np.testing.assert_allclose(estimate.shift, beta * np.array(direction), atol=1e-4)
    assert_matches(estimate, stats.norm.sf(beta))


# Refusals

def test_plain_monte_carlo_without_failures():
    with pytest.raises(ValueError, match="no failure was drawn"):
        sampling.plain_monte_carlo(linear(8.0, (1.0,)), 1, 10000, seed=17)


def test_importance_sampling_without_failures():
    with pytest.raises(ValueError, match="no failure was drawn"):
        sampling.importance_sampling(linear(8.0, (1.0,)), 1, 1000, seed=18, shift=[-8.0])


def test_nan_margin():
    def margin(x):
        return np.where(x[:, 0] > 2.0, np.nan, MV_PER_SIGMA * (3.0 - x[:, 0]))

    with pytest.raises(ValueError, match="NaN"):
        sampling.plain_monte_carlo(margin, 2, 10000, seed=19)
    with pytest.raises(ValueError, match="NaN"):
        sampling.importance_sampling(margin, 2, 1000, seed=20, shift=[3.0, 0.0])
    with pytest.raises(ValueError, match="NaN"):
        sampling.design_point(margin, 2)


@pytest.mark.parametrize("shape", ["column", "scalar", "short"])
def test_wrong_shape(shape):
    def margin(x):
        values = MV_PER_SIGMA * (3.0 - x[:, 0])
        return {"column": values[:, None], "scalar": values[0], "short": values[1:]}[shape]

    with pytest.raises(ValueError, match="shape"):
        sampling.plain_monte_carlo(margin, 2, 1000, seed=21)
    with pytest.raises(ValueError, match="shape"):
        sampling.importance_sampling(margin, 2, 1000, seed=22)
    with pytest.raises(ValueError, match="shape"):
        sampling.design_point(margin, 2)


@pytest.mark.parametrize("margin", [lambda x: np.full(len(x), 50.0),
                                    lambda x: 10.0 + np.sum(x * x, axis=1)],
                         ids=["constant", "bowl"])
def test_margin_that_never_fails(margin):
    with pytest.raises(ValueError, match="no failure point"):
        sampling.design_point(margin, 3)
    with pytest.raises(ValueError, match="no failure point"):
        sampling.importance_sampling(margin, 3, 1000, seed=23)
