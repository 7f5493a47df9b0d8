import numpy as np

GRID = np.logspace(np.log10(10e-6), np.log10(100e-3), 41)   # starting time constants, s
LIMITS = (1e-6, 1.0)
SEPARATION = 3.0              # least ratio of the slow time constant to the fast one
ITERATIONS = 60
STARTS = 8                    # best grid pairs that are refined


def _check(time, current):
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != current.shape:
        raise ValueError("time and current must be one-dimensional and of equal length")
    if time.size < 5:
        raise ValueError(f"{time.size} points are too few for four parameters")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(current))):
        raise ValueError("a time or current is not a number")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time is not increasing")
    if not np.any(current):
        raise ValueError("the current is zero throughout")
    return time, current


def _taus(point):
    """Fast and slow time constants from log(fast) and log(slow / fast)."""
    return np.exp([point[0], point[0] + point[1]])


def _amplitudes(time, current, taus):
    """Least-squares amplitudes of exp(-t / tau) for fixed time constants, and the residual."""
    basis = np.exp(-time[:, None] / np.asarray(taus)[None, :])
    amplitudes, *_ = np.linalg.lstsq(basis, current, rcond=None)
    return amplitudes, current - basis @ amplitudes


def _cost(time, current, point):
    residual = _amplitudes(time, current, _taus(point))[1]
    return float(residual @ residual)


def _refine(time, current, cost, point):
    """Damped Gauss-Newton steps in log tau from one starting pair; returns the cost and the pair."""
    low = np.log([LIMITS[0], SEPARATION])
    high = np.log([LIMITS[1] / SEPARATION, LIMITS[1] / LIMITS[0]])
    damping = 1e-3
    step = 1e-6
    for _ in range(ITERATIONS):
        residual = _amplitudes(time, current, _taus(point))[1]
        jacobian = np.empty((time.size, 2))
        for k in range(2):
            moved = point.copy()
            moved[k] += step
            jacobian[:, k] = (_amplitudes(time, current, _taus(moved))[1] - residual) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        change = np.zeros(2)
        improved = False
        while damping < 1e8:
            try:
                change = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-30), -gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = np.clip(point + change, low, high)
            trial_cost = _cost(time, current, trial)
            if trial_cost < cost:
                point, cost, improved = trial, trial_cost, True
                damping = max(damping / 10, 1e-12)
                break
            damping *= 10
        if not improved or np.max(np.abs(change)) < 1e-9:
            break
    return cost, point


def fit_biexponential(time, current):
    """Fit i = I1 exp(-t / t1) + I2 exp(-t / t2) with t2 >= 3 t1; returns (I1, t1, I2, t2).

    The amplitudes are solved exactly for each pair of time constants (variable projection), and the
    best pairs of a grid are refined by damped Gauss-Newton steps in log tau. The separation keeps one
    decay from being split into two nearly equal terms.
    """
    time, current = _check(time, current)

    # starting pairs, each refined
    starts = []
    for i, fast in enumerate(GRID):
        for slow in GRID[i + 1:]:
            if slow >= SEPARATION * fast:
                point = np.log([fast, slow / fast])
                starts.append((_cost(time, current, point), point))
    starts.sort(key=lambda start: start[0])
    cost, point = min((_refine(time, current, *start) for start in starts[:STARTS]), key=lambda end: end[0])

    taus = _taus(point)
    amplitudes = _amplitudes(time, current, taus)[0]
    return float(amplitudes[0]), float(taus[0]), float(amplitudes[1]), float(taus[1])


def decay_time_constant(time, current):
    """Time constant of the term that carries most of the fitted current over the samples.

    Where the fast term has died out before the first sample, its time constant is free and its
    amplitude near zero, so the slow term of the fit is not always the decay that the samples show.
    """
    time, current = _check(time, current)
    first, tau_first, second, tau_second = fit_biexponential(time, current)
    share_first = np.sum(np.abs(first * np.exp(-time / tau_first)))
    share_second = np.sum(np.abs(second * np.exp(-time / tau_second)))
    return tau_first if share_first > share_second else tau_second


def spread_pct(values):
    """Standard deviation over mean, in percent, of at least two positive values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise ValueError("a spread needs at least two values")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("every value must be a positive number")
    return float(np.std(values, ddof=1) / np.mean(values) * 100)
