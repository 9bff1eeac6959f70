"""Tone fit and in-band SNDR of a bandpass bitstream."""

import numpy as np

# 4-term Blackman-Harris, -92 dB sidelobes
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)
MIN_SAMPLES = 64


def _checked(record):
    y = np.asarray(record, dtype=float)
    if y.ndim != 1:
        raise ValueError(f"record must be one-dimensional, got shape {y.shape}")
    if len(y) < MIN_SAMPLES:
        raise ValueError(f"record has {len(y)} samples, at least {MIN_SAMPLES} are needed")
    if not np.all(np.isfinite(y)):
        raise ValueError("record holds NaN or infinite values")
    return y


def blackman_harris(n_samples):
    k = np.arange(n_samples)
    phase = 2 * np.pi * k / n_samples
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def fit_tone(record, frequency, fs):
    """Least-squares fit of a*cos + b*sin + c at a known frequency.

    Returns (complex amplitude A, dc, residual) with the tone written as
    Re(A exp(j w n)), so a cosine of phase phi gives A = |A| exp(j phi).
    """
    y = _checked(record)
    if not 0 < frequency < fs / 2:
        raise ValueError(f"tone at {frequency} Hz is outside (0, fs/2)")
    n = np.arange(len(y))
    omega = 2 * np.pi * frequency / fs
    basis = np.column_stack([np.cos(omega * n), np.sin(omega * n), np.ones(len(y))])
    (a, b, dc), *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ np.array([a, b, dc])
    return complex(a, -b), dc, residual


def band_power(record, fs, centre, bandwidth):
    """One-sided power in centre +/- bandwidth/2 from a windowed periodogram."""
    y = _checked(record)
    window = blackman_harris(len(y))
    spectrum = np.abs(np.fft.rfft(window * y)) ** 2 / np.sum(window ** 2)
    freqs = np.fft.rfftfreq(len(y), 1 / fs)
    in_band = np.abs(freqs - centre) <= bandwidth / 2
    if not np.any(in_band):
        raise ValueError("no periodogram bin falls inside the band")
    return 2 * np.sum(spectrum[in_band]) / len(y)


def sndr(record, frequency, fs=16e6, centre=4e6, bandwidth=100e3):
    """In-band SNDR of a record with a tone at a known frequency.

    Amplitudes are in units of full scale (a full-scale sine has amplitude 1),
    so tone_dbfs is the fitted tone against full scale.
    """
    if abs(frequency - centre) > bandwidth / 2:
        raise ValueError(f"tone at {frequency} Hz is outside the band")
    amplitude, _, residual = fit_tone(record, frequency, fs)
    tone_power = abs(amplitude) ** 2 / 2
    noise_power = band_power(residual, fs, centre, bandwidth)
    if tone_power <= 0 or noise_power <= 0:
        raise ValueError("tone or in-band noise power is zero")
    return {
        "sndr_db": 10 * np.log10(tone_power / noise_power),
        "tone_dbfs": 20 * np.log10(abs(amplitude)),
        "tone_phase_deg": float(np.degrees(np.angle(amplitude))),
        "noise_dbfs": 10 * np.log10(noise_power / 0.5),
    }


def fit_tones(record, frequencies, fs):
    """Joint least-squares fit of several tones at known frequencies and a dc term.

    Returns (complex amplitudes in the order given, dc, residual), each tone
    written as Re(A exp(j w n)) as in fit_tone.
    """
    y = _checked(record)
    frequencies = np.atleast_1d(np.asarray(frequencies, dtype=float))
    if frequencies.ndim != 1 or len(frequencies) == 0:
        raise ValueError("at least one frequency is needed")
    if not np.all((frequencies > 0) & (frequencies < fs / 2)):
        raise ValueError(f"tones at {frequencies} Hz are not all inside (0, fs/2)")
    if len(np.unique(frequencies)) != len(frequencies):
        raise ValueError("a frequency is given twice")
    n = np.arange(len(y))
    omega = 2 * np.pi * frequencies / fs
    phase = np.outer(n, omega)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(y))])
    solution, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = y - basis @ solution
    count = len(frequencies)
    amplitudes = solution[:count] - 1j * solution[count:2 * count]
    return amplitudes, float(solution[-1]), residual
