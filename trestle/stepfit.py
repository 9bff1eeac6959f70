"""Path gain and pole from a sampled step response."""

import numpy as np


def fit_path(states, step):
    """Fit s[m+1] = -p s[m] + g u to the states at the ends of successive transfers.

    states: path output (differential, V) after each transfer; step: the constant
    input u = x - d (differential, V) applied during the record. Returns (g, p).
    """
    s = np.asarray(states, dtype=float)
    if s.ndim != 1 or len(s) < 4:
        raise ValueError("at least four transfers are needed to fit g and p")
    if not np.all(np.isfinite(s)):
        raise ValueError("states hold NaN or infinite values")
    if step == 0:
        raise ValueError("the step amplitude must not be zero")
    basis = np.column_stack([-s[:-1], np.full(len(s) - 1, float(step))])
    (pole, gain), residuals, rank, _ = np.linalg.lstsq(basis, s[1:], rcond=None)
    if rank < 2:
        raise ValueError("states do not move: g and p can't be told apart")
    return float(gain), float(pole)
