"""Behavioural two-path loop: each path is a first-order highpass modulator at fs/2."""

import numpy as np

FS = 16e6
F_CENTRE = FS / 4


# C1/C3 with the centre unit on C3
GAIN = 0.486


def path_update(state, x, bit, pole, gain):
    """One transfer of a path as the circuit does it: s[m+1] = -p s[m] + g x[m] + g v[m].

    The input enters with the same sign as the bit, which turns a tone by 180
    degrees against the textbook form -g (x - v) and changes no SNDR.
    """
    return -pole * state + gain * (x + bit)


def two_path_bitstream(x, pole=(1.0, 1.0), gain=(GAIN, GAIN), state=(0.0, 0.0)):
    """Interleaved bitstream (+1/-1) of the ideal two-path loop.

    x is the input at the full rate in units of the DAC step (full-scale sine
    amplitude 1). Path A takes the even samples and path B the odd ones.
    """
    x = np.asarray(x, dtype=float)
    states = [float(state[0]), float(state[1])]
    bits = np.empty(len(x))
    for n, sample in enumerate(x):
        path = n % 2
        bit = 1.0 if states[path] >= 0 else -1.0
        bits[n] = bit
        states[path] = path_update(states[path], sample, bit, pole[path], gain[path])
    return bits


def tone(n_samples, amplitude, frequency, phase=0.0, fs=FS):
    """Sampled cosine, the test input of every bench."""
    n = np.arange(n_samples)
    return amplitude * np.cos(2 * np.pi * frequency / fs * n + phase)
