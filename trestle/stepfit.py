"""Path gain, pole and DAC gain from a sampled step response."""

from dataclasses import dataclass

import numpy as np


@dataclass
class PathFit:
    gain: float
    pole: float
    dac_gain: float
    offset: float
    level_high: float
    level_low: float
    rms: float

    @property
    def dac_ratio(self):
        return self.dac_gain / self.gain


def fit_path(states, inputs, bits, reference):
    """Fit s[m+1] = -p s[m] + g x[m] + c(v[m]) to a path's transfers.

    states: differential output after each transfer, one more than there are
    transfers (the first is the state before the first transfer); inputs: the
    differential input x[m] (V) that each transfer sampled; bits: v[m] = +1 or
    -1, the bit that each transfer's DAC took (d = -v * reference);
    reference: VREFP - VREFN (V).

    The DAC charge is fitted as one level for each bit, so a charge that
    follows the bit is kept apart from g. The DAC gain is the part of
    c(+1) - c(-1) per volt of DAC step, and equals g for an ideal DAC. The
    signs are the circuit's: g and the DAC gain come out positive.
    """
    s = np.asarray(states, dtype=float)
    x = np.asarray(inputs, dtype=float)
    v = np.asarray(bits, dtype=float)
    if s.ndim != 1 or x.ndim != 1 or v.ndim != 1:
        raise ValueError("states, inputs and bits must be flat sequences")
    if len(x) != len(s) - 1 or len(v) != len(x):
        raise ValueError(f"{len(s)} states need {len(s) - 1} inputs and bits, got {len(x)} and {len(v)}")
    if len(x) < 6:
        raise ValueError("at least six transfers are needed to fit g, p and both DAC levels")
    if not (np.all(np.isfinite(s)) and np.all(np.isfinite(x)) and np.all(np.isfinite(v))):
        raise ValueError("the record holds NaN or infinite values")
    if not np.all((v == 1) | (v == -1)):
        raise ValueError("bits must be +1 or -1")
    if not np.isfinite(reference) or reference <= 0:
        raise ValueError("the reference step must be positive")

    high = v > 0
    basis = np.column_stack([-s[:-1], x, high.astype(float), (~high).astype(float)])
    scale = np.linalg.norm(basis, axis=0)
    if np.any(scale == 0):
        raise ValueError("a column of the fit is empty (no movement, no input or one bit level only)")
    solution, _, rank, singular = np.linalg.lstsq(basis / scale, s[1:], rcond=None)
    if rank < 4 or singular[-1] < 1e-6 * singular[0]:
        raise ValueError("the record can't tell g, p and the DAC levels apart: "
                         "it needs movement and two input amplitudes at each bit level")
    pole, gain, level_high, level_low = solution / scale
    residual = s[1:] - basis @ (solution / scale)
    return PathFit(gain=float(gain), pole=float(pole),
                   dac_gain=float((level_high - level_low) / (2 * reference)),
                   offset=float((level_high + level_low) / 2),
                   level_high=float(level_high), level_low=float(level_low),
                   rms=float(np.sqrt(np.mean(residual ** 2))))


def require_circuit_signs(fit, name="path"):
    """Refuse a fit whose signs are not the circuit's: p, g and the DAC gain all positive."""
    wrong = [label for label, value in (("p", fit.pole), ("g", fit.gain), ("DAC gain", fit.dac_gain))
             if not value > 0]
    if wrong:
        raise ValueError(f"{name}: {', '.join(wrong)} not positive (g = {fit.gain:.4f}, p = {fit.pole:.4f}, "
                         f"DAC gain = {fit.dac_gain:.4f}); the loop sign is not the circuit's")
    return fit


def falling_edges(time, values, level, after=0.0):
    """Times at which a waveform falls through `level`, interpolated, after `after`."""
    t = np.asarray(time, dtype=float)
    y = np.asarray(values, dtype=float) - level
    index = np.nonzero((y[:-1] >= 0) & (y[1:] < 0))[0]
    edges = t[index] + y[index] / (y[index] - y[index + 1]) * (t[index + 1] - t[index])
    return edges[edges > after]


def sample_transfers(time, state, inputs, bit, sample_phase, transfer_phase, vdd, after, count, lead=5e-9):
    """States, inputs and bits of `count` successive transfers of one path.

    The state and the input are both read `lead` before each fall of the
    sampling phase, so the state is the one that C2 takes, after the output
    has moved with the last DAC release. The bit (a logic level, high for
    v = +1) is read in the middle of the transfer that follows.
    """
    time = np.asarray(time, dtype=float)
    samples = falling_edges(time, sample_phase, vdd / 2, after)
    if len(samples) < count + 1:
        raise ValueError(f"{len(samples)} sampling edges after {after * 1e9:.0f} ns, {count + 1} needed")
    samples = samples[:count + 1]
    ends = falling_edges(time, transfer_phase, vdd / 2, samples[0])
    middles = []
    for begin, end in zip(samples[:-1], samples[1:]):
        inside = ends[(ends > begin) & (ends < end)]
        if len(inside) != 1:
            raise ValueError(f"{len(inside)} transfer ends between samples at {begin * 1e9:.1f} "
                             f"and {end * 1e9:.1f} ns")
        middles.append((begin + inside[0]) / 2)
    levels = np.interp(middles, time, bit)
    undecided = (levels > 0.2 * vdd) & (levels < 0.8 * vdd)
    if np.any(undecided):
        raise ValueError(f"{np.count_nonzero(undecided)} bits between logic levels")
    return (np.interp(samples - lead, time, state),
            np.interp(samples[:-1] - lead, time, inputs),
            np.where(levels > vdd / 2, 1, -1))


def pole_at_codes(codes, poles, wanted=range(16), rising=True):
    """Pole at each wanted code, piecewise linear through the stepped codes and straight beyond them.

    With rising=False a pole that does not rise with the code (a trim that
    does not act) is interpolated too, so that the part it describes can be
    trimmed in the model and refused there.
    """
    codes = np.asarray(codes, dtype=float)
    poles = np.asarray(poles, dtype=float)
    if codes.ndim != 1 or codes.shape != poles.shape or len(codes) < 2:
        raise ValueError("at least two stepped codes, each with one pole, are needed")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(poles))):
        raise ValueError("codes or poles hold NaN or infinite values")
    order = np.argsort(codes)
    codes, poles = codes[order], poles[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("a code was stepped twice")
    if rising and np.any(np.diff(poles) <= 0):
        raise ValueError("the pole does not rise with the trim code")
    wanted = np.asarray(list(wanted), dtype=float)
    inside = np.interp(wanted, codes, poles)
    below = poles[0] + (wanted - codes[0]) * (poles[1] - poles[0]) / (codes[1] - codes[0])
    above = poles[-1] + (wanted - codes[-1]) * (poles[-1] - poles[-2]) / (codes[-1] - codes[-2])
    return np.where(wanted < codes[0], below, np.where(wanted > codes[-1], above, inside))


def window_code(codes, poles, low=0.99, high=1.0):
    """The code of 0 to 15 whose pole, by pole_at_codes, lies in [low, high] nearest its middle.

    Returns None when no code reaches the window.
    """
    estimate = pole_at_codes(codes, poles)
    inside = np.nonzero((estimate >= low) & (estimate <= high))[0]
    if len(inside) == 0:
        return None
    middle = (low + high) / 2
    return int(inside[np.argmin(np.abs(estimate[inside] - middle))])


def edge_codes(untrimmed_pole, step, untrimmed=7, edge=1.0):
    """The highest code guessed to lie under the edge and the code above it, leaving out the
    untrimmed one. These are the codes where the production trim's pick lands.

    The guess takes the pole at the untrimmed code and a nominal pole step a code.
    """
    if not (np.isfinite(untrimmed_pole) and np.isfinite(step) and step > 0):
        raise ValueError("the untrimmed pole must be finite and the step positive")
    guess = untrimmed_pole + step * (np.arange(16) - untrimmed)
    below = np.nonzero(guess < edge)[0]
    if not len(below):
        return [0]
    codes = {int(below[-1]), int(below[-1]) + 1} & set(range(16))
    return sorted(codes - {untrimmed})
