"""Failure probability P(margin(x) < 0) for x of independent standard normals, by
mean-shift importance sampling about the design point and by plain Monte Carlo."""
import dataclasses
import numbers

import numpy as np
from scipy import optimize, stats

SEARCH_RADIUS = 40.0    # sigma along each ray from the origin
RAY_POINTS = 401
GRADIENT_STEP = 1e-4    # sigma
ON_SURFACE = 1e-6       # |margin| / |gradient at the origin|, in sigma


@dataclasses.dataclass(frozen=True)
class Estimate:
    """A failure probability with its own relative standard error; sigma = norm.isf(probability)."""
    probability: float
    relative_error: float
    sigma: float
    draws: int
    failures: int
    shift: np.ndarray


def _check_counts(dimensions, draws=None):
    if not isinstance(dimensions, numbers.Integral) or dimensions < 1:
        raise ValueError(f"dimensions must be a positive integer, not {dimensions!r}")
    if draws is not None and (not isinstance(draws, numbers.Integral) or draws < 2):
        raise ValueError(f"draws must be an integer of at least 2, not {draws!r}")


def _margins(margin, points):
    """margin(points) as a checked float array of one value a point."""
    values = np.asarray(margin(points), dtype=float)
    if values.shape != (len(points),):
        raise ValueError(f"margin returned shape {values.shape} for {len(points)} points, "
                         f"expected ({len(points)},)")
    bad = np.count_nonzero(~np.isfinite(values))
    if bad:
        raise ValueError(f"margin returned {bad} NaN or infinite values in {len(points)} points")
    return values


def _gradient(margin, point):
    dimensions = len(point)
    steps = GRADIENT_STEP * np.eye(dimensions)
    values = _margins(margin, np.concatenate([point + steps, point - steps]))
    return (values[:dimensions] - values[dimensions:]) / (2 * GRADIENT_STEP)


def design_point(margin, dimensions):
    """The point of margin(x) = 0 nearest the origin, the most probable failure point.

    We look along rays from the origin (both ways along every axis and the diagonal,
    and along the gradient towards zero) for the first sign change of the margin, and start SLSQP,
    minimising |x|^2 on the surface, from each crossing found. When no ray crosses,
    SLSQP starts from 3 sigma along each ray instead. The nearest converged point wins.
    """
    _check_counts(dimensions)
    origin = np.zeros(dimensions)
    at_origin = _margins(margin, origin[None, :])[0]
    if at_origin == 0:
        return origin

    # Constraint in sigma units
    gradient = _gradient(margin, origin)
    slope = np.linalg.norm(gradient)
    scale = slope if slope > 0 else abs(at_origin)

    def constraint(x):
        return _margins(margin, x[None, :])[0] / scale

    # Ray search
    axes = np.eye(dimensions)
    rays = [axes, -axes]
    if dimensions > 1:
        diagonal = np.ones((1, dimensions)) / np.sqrt(dimensions)
        rays += [diagonal, -diagonal]
    if slope > 0:
        rays.append(-np.sign(at_origin) * gradient[None, :] / slope)
    rays = np.concatenate(rays)
    radii = np.linspace(0.0, SEARCH_RADIUS, RAY_POINTS)
    points = rays[:, None, :] * radii[None, :, None]
    values = _margins(margin, points.reshape(-1, dimensions)).reshape(len(rays), RAY_POINTS)
    crossed = np.sign(values) != np.sign(at_origin)
    starts = []
    for ray, row, hits in zip(rays, values, crossed):
        if hits.any():
            outer = int(np.argmax(hits))
            inner = outer - 1
            radius = radii[inner] + (radii[outer] - radii[inner]) * row[inner] / (row[inner] - row[outer])
            starts.append(radius * ray)
    if not starts:
        starts = list(3.0 * rays)

    # Nearest point on the surface
    best, message = None, "no start"
    for start in starts:
        result = optimize.minimize(lambda x: 0.5 * x @ x, start, jac=lambda x: x, method="SLSQP",
                                   constraints=[{"type": "eq", "fun": constraint}],
                                   options={"ftol": 1e-12, "maxiter": 200})
        message = result.message
        if not (result.success and abs(constraint(result.x)) <= ON_SURFACE):
            continue
        if best is None or result.x @ result.x < best @ best:
            best = result.x
    if best is None:
        raise ValueError(f"no failure point found: the margin keeps its sign along {len(rays)} rays "
                         f"out to {SEARCH_RADIUS:g} sigma or SLSQP did not converge onto "
                         f"margin = 0 (last: {message})")
    return best


def importance_sampling(margin, dimensions, draws, seed, shift=None):
    """P(margin(x) < 0) from draws of N(shift, I), the shift defaulting to the design point.

    One shift covers one failure region. A limit state with two design points at the same
    distance (margin = beta - max(x0, x1)) comes out at about half its probability, with a
    small stated error, so check the margin for a second region before trusting the figure.
    """
    _check_counts(dimensions, draws)
    if shift is None:
        shift = design_point(margin, dimensions)
    shift = np.asarray(shift, dtype=float)
    if shift.shape != (dimensions,) or not np.all(np.isfinite(shift)):
        raise ValueError(f"shift must be {dimensions} finite numbers, not {shift!r}")

    rng = np.random.default_rng(seed)
    x = shift + rng.standard_normal((draws, dimensions))
    failed = _margins(margin, x) < 0
    failures = int(np.count_nonzero(failed))
    if failures == 0:
        raise ValueError(f"no failure was drawn in {draws} importance draws about {shift}")

    # Likelihood ratio phi(x) / phi(x - shift), taken from its log so that large shifts
    # do not underflow, and only on failing draws since the others weigh nothing.
    log_ratio = 0.5 * (shift @ shift) - x[failed] @ shift
    weights = np.zeros(draws)
    weights[failed] = np.exp(log_ratio)

    # Estimator and its variance
    probability = weights.mean()
    variance = weights.var(ddof=1) / draws
    return Estimate(probability=float(probability),
                    relative_error=float(np.sqrt(variance) / probability),
                    sigma=float(stats.norm.isf(probability)),
                    draws=draws, failures=failures, shift=shift)


def plain_monte_carlo(margin, dimensions, draws, seed):
    """P(margin(x) < 0) from unweighted draws of N(0, I)."""
    _check_counts(dimensions, draws)
    rng = np.random.default_rng(seed)
    x = rng.standard_normal((draws, dimensions))
    failures = int(np.count_nonzero(_margins(margin, x) < 0))
    if failures == 0:
        raise ValueError(f"no failure was drawn in {draws} plain Monte Carlo draws, so the "
                         f"probability is only known to be below about {3 / draws:.2g}")

    probability = failures / draws
    return Estimate(probability=probability,
                    relative_error=float(np.sqrt((1 - probability) / (draws * probability))),
                    sigma=float(stats.norm.isf(probability)),
                    draws=draws, failures=failures, shift=np.zeros(dimensions))
