"""Two-path loop model with the gain, pole, DAC, input-network and noise errors of the circuit."""

import math
from dataclasses import dataclass, fields

import numpy as np

from trestle import spectrum

FS = 16e6
F_CENTRE = FS / 4
BANDWIDTH = 100e3
GAIN = 0.486
TEST_TONE = 4.0113e6
PATH_NAMES = ("A", "B")
POSITIVE = ("gain", "pole", "dac_high", "dac_low")


def _finite(value):
    return math.isfinite(value.real) and math.isfinite(value.imag)


@dataclass(frozen=True)
class PathParams:
    """One path's loop parameters in reference units; clip = inf leaves the state unclipped."""

    gain: float
    pole: float
    dac_high: float
    dac_low: float
    input_gain: complex = 1.0
    a3: float = 0.0
    clip: float = math.inf
    noise_rms: float = 0.0

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if value is None:
                raise ValueError(f"{field.name} is missing")
            if isinstance(value, (bool, str)) or not isinstance(value, (int, float, complex, np.number)):
                raise ValueError(f"{field.name} is not a number: {value!r}")

        for name in POSITIVE + ("a3", "clip", "noise_rms"):
            value = getattr(self, name)
            if isinstance(value, complex) or np.iscomplexobj(value):
                raise ValueError(f"{name} must be real, got {value!r}")
            object.__setattr__(self, name, float(value))
        object.__setattr__(self, "input_gain", complex(self.input_gain))

        for name in POSITIVE:
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive and finite, got {value}")
        if not (_finite(self.input_gain) and self.input_gain != 0):
            raise ValueError(f"input_gain must be finite and non-zero, got {self.input_gain}")
        if not math.isfinite(self.a3):
            raise ValueError(f"a3 must be finite, got {self.a3}")
        if math.isnan(self.clip) or self.clip <= 0:
            raise ValueError(f"clip must be positive, got {self.clip}")
        if not (math.isfinite(self.noise_rms) and self.noise_rms >= 0):
            raise ValueError(f"noise_rms must be zero or positive, got {self.noise_rms}")

    @classmethod
    def from_step(cls, fit, reference, input_gain=1.0, a3=0.0, clip=math.inf, noise_rms=0.0):
        """Parameters from a step fit (stepfit.PathFit, in volts) and the reference VREFP - VREFN."""
        if not (isinstance(reference, (int, float, np.floating)) and math.isfinite(reference) and reference > 0):
            raise ValueError(f"reference must be positive and finite, got {reference!r}")
        if not math.isfinite(fit.gain) or fit.gain == 0:
            raise ValueError(f"gain must be positive and finite, got {fit.gain}")
        return cls(gain=fit.gain, pole=fit.pole,
                   dac_high=fit.level_high / (reference * fit.gain),
                   dac_low=-fit.level_low / (reference * fit.gain),
                   input_gain=input_gain, a3=a3, clip=clip, noise_rms=noise_rms)


IDEAL = PathParams(gain=GAIN, pole=1.0, dac_high=1.0, dac_low=1.0)


def _checked_paths(paths):
    if len(paths) != 2:
        raise ValueError(f"two paths are needed, got {len(paths)}")
    for name, path in zip(PATH_NAMES, paths):
        if not isinstance(path, PathParams):
            raise ValueError(f"path {name} is not a PathParams")
    return tuple(paths)


def _checked_tones(tones):
    checked = []
    for tone in tones:
        if len(tone) != 3:
            raise ValueError(f"a tone is (amplitude, frequency_hz, phase_rad), got {tone!r}")
        amplitude, frequency, phase = (np.asarray(value, dtype=float) for value in tone)
        if frequency.ndim != 0 or not np.isfinite(frequency) or frequency < 0:
            raise ValueError(f"tone frequency must be one finite value >= 0, got {tone[1]!r}")
        for name, value in (("amplitude", amplitude), ("phase", phase)):
            if value.ndim > 1 or not np.all(np.isfinite(value)):
                raise ValueError(f"tone {name} must be finite and at most one-dimensional")
        checked.append((amplitude, float(frequency), phase))
    return checked


def simulate(paths, tones, samples, t0=0.0, start=(0.0, 0.0), seed=None, return_states=False):
    """Interleaved bits (+1/-1, path A first) of the two-path loop driven by a sum of tones.

    Each path runs s[m+1] = -p s[m] + g (x_net[m] + a3 x_net[m]^3) + g d(v[m]) v[m] + n[m]
    with v[m] = sign(s[m]), in units of VREFP - VREFN, and its state clipped at +/- clip.
    tones: (amplitude, frequency_hz, phase_rad) in full-scale units, x(t) = A cos(w t + phi),
    sampled at t_n = t0 + n / FS. An amplitude or phase given as a 1-D array runs one record
    for each entry, and the bits then have the shape (records, samples). start holds the two
    path states before their first transfer (a scalar or one per record).

    With return_states the call also returns (states_a, states_b), each path's state before
    every transfer and after the last (one more than its transfers), and (x_net_a, x_net_b),
    the input that each transfer took, for stepfit.fit_path with reference = 1.
    """
    paths = _checked_paths(paths)
    tones = _checked_tones(tones)
    samples = int(samples)
    if samples < 2:
        raise ValueError(f"at least two samples are needed, got {samples}")
    if not math.isfinite(t0):
        raise ValueError(f"t0 must be finite, got {t0}")
    noisy = any(path.noise_rms > 0 for path in paths)
    if noisy and seed is None:
        raise ValueError("noise_rms is set but no seed was given")

    # records
    shapes = [value.shape for amplitude, _, phase in tones for value in (amplitude, phase)]
    shape = np.broadcast_shapes(*shapes) if shapes else ()
    vector = len(shape) == 1
    records = shape[0] if vector else 1
    start = np.asarray(start, dtype=float)
    if start.ndim not in (1, 2) or start.shape[0] != 2 or not np.all(np.isfinite(start)):
        raise ValueError("start must hold two finite path states, each a scalar or one per record")
    start = np.broadcast_to(start.reshape(2, -1), (2, records))

    # input after each path's network
    transfers = ((samples + 1) // 2, samples // 2)
    x_net = []
    for index, path in enumerate(paths):
        n = np.arange(index, samples, 2)
        x = np.zeros((records, len(n)))
        for amplitude, frequency, phase in tones:
            omega = 2 * np.pi * frequency / FS
            offset = 2 * np.pi * frequency * t0 + np.angle(path.input_gain)
            scale = np.broadcast_to(abs(path.input_gain) * amplitude, (records,) if vector else ())
            turn = np.broadcast_to(phase + offset, (records,) if vector else ())
            x += np.reshape(scale, (-1, 1)) * np.cos(omega * n + np.reshape(turn, (-1, 1)))
        x_net.append(x)

    # drive of each transfer, time first
    length = transfers[0]
    drive = np.zeros((length, 2, records))
    rng = np.random.default_rng(seed) if noisy else None
    for index, path in enumerate(paths):
        x = x_net[index]
        drive[:transfers[index], index] = (path.gain * (x + path.a3 * x ** 3)).T
        if noisy:
            drive[:transfers[index], index] += path.noise_rms * rng.standard_normal((transfers[index], records))
    drive = drive.reshape(length, 2 * records)

    # loop, both paths and all records side by side
    def per_row(values):
        return np.repeat(np.asarray(values, dtype=float), records)

    pole = per_row([path.pole for path in paths])
    level_high = per_row([path.gain * path.dac_high for path in paths])
    level_low = per_row([-path.gain * path.dac_low for path in paths])
    clip = per_row([path.clip for path in paths])
    clipped = bool(np.any(np.isfinite(clip)))

    state = start.reshape(-1).copy()
    high = np.empty((length, 2 * records), dtype=bool)
    trace = np.empty((length + 1, 2 * records)) if return_states else None
    for m in range(length):
        if trace is not None:
            trace[m] = state
        decision = state >= 0
        high[m] = decision
        state = -pole * state + drive[m] + np.where(decision, level_high, level_low)
        if clipped:
            np.clip(state, -clip, clip, out=state)
    if trace is not None:
        trace[length] = state

    # interleave
    high = high.reshape(length, 2, records)
    bits = np.empty((records, samples))
    bits[:, 0::2] = np.where(high[:transfers[0], 0].T, 1.0, -1.0)
    bits[:, 1::2] = np.where(high[:transfers[1], 1].T, 1.0, -1.0)
    if not vector:
        bits = bits[0]
    if not return_states:
        return bits

    trace = trace.reshape(length + 1, 2, records)
    states = tuple(trace[:transfers[index] + 1, index].T for index in range(2))
    if not vector:
        states = tuple(value[0] for value in states)
        x_net = [value[0] for value in x_net]
    return bits, states, tuple(x_net)


def level_amplitude(level_dbfs):
    return 10 ** (np.asarray(level_dbfs, dtype=float) / 20)


def tone_dbfs(bits, frequency=TEST_TONE):
    """Demodulated tone of a bit record in dBFS, read as the modulator bench reads it."""
    return spectrum.sndr(bits, frequency)["tone_dbfs"]


def level_sweep(paths, levels_dbfs, frequency=TEST_TONE, samples=2 ** 16, seed=0, phase=0.0,
                start=(0.0, 0.0)):
    """In-band SNDR (dB) and demodulated tone (dBFS) of one record at each tone level, run together."""
    levels = np.atleast_1d(np.asarray(levels_dbfs, dtype=float))
    if levels.ndim != 1 or len(levels) == 0 or not np.all(np.isfinite(levels)):
        raise ValueError("levels must be a non-empty list of finite dBFS values")
    bits = simulate(paths, [(level_amplitude(levels), frequency, phase)], samples,
                    start=start, seed=seed)
    readings = [spectrum.sndr(record, frequency) for record in bits.reshape(len(levels), samples)]
    return (np.array([reading["sndr_db"] for reading in readings]),
            np.array([reading["tone_dbfs"] for reading in readings]))


def sndr_sweep(paths, levels_dbfs, frequency=TEST_TONE, samples=2 ** 16, seed=0, phase=0.0,
               start=(0.0, 0.0)):
    """In-band SNDR (dB) of one record at each tone level, all records run together."""
    return level_sweep(paths, levels_dbfs, frequency, samples, seed, phase, start)[0]


def peak_sndr(paths, frequency=TEST_TONE, levels_dbfs=np.arange(-40.0, 0.5, 1.0), samples=2 ** 16,
              seed=0, phase=0.0, start=(0.0, 0.0)):
    """Best level (dBFS) of the sweep and its SNDR (dB)."""
    levels = np.asarray(levels_dbfs, dtype=float)
    readings = sndr_sweep(paths, levels, frequency, samples, seed, phase, start)
    best = int(np.argmax(readings))
    return float(levels[best]), float(readings[best])


def image_rejection_db(paths, frequency=TEST_TONE, level_dbfs=-6.0, samples=2 ** 16, seed=0,
                       phase=0.0, start=(0.0, 0.0)):
    """Tone power over the power of its mirror image about the centre, from one record."""
    image = 2 * F_CENTRE - frequency
    if abs(frequency - F_CENTRE) > BANDWIDTH / 2 or frequency == F_CENTRE:
        raise ValueError(f"tone at {frequency} Hz must lie in the band and off the centre")
    bits = simulate(paths, [(float(level_amplitude(level_dbfs)), frequency, phase)], samples,
                    start=start, seed=seed)
    (tone, mirror), _, _ = spectrum.fit_tones(bits, (frequency, image), FS)
    return float(20 * np.log10(abs(tone) / abs(mirror)))


def dump(paths):
    """Both paths' parameters as a plain dict that json can write."""
    mapping = {}
    for name, path in zip(PATH_NAMES, _checked_paths(paths)):
        mapping[name] = {
            "gain": path.gain,
            "pole": path.pole,
            "dac_high": path.dac_high,
            "dac_low": path.dac_low,
            "input_gain": [path.input_gain.real, path.input_gain.imag],
            "a3": path.a3,
            "clip": None if math.isinf(path.clip) else path.clip,
            "noise_rms": path.noise_rms,
        }
    return mapping


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is not a number: {value!r}")
    return float(value)


def load(mapping):
    """Both paths' parameters from the dict that dump writes; a missing or garbled entry fails."""
    if not isinstance(mapping, dict):
        raise ValueError("the parameters must be a mapping of path A and path B")
    if set(mapping) != set(PATH_NAMES):
        raise ValueError(f"the parameters need exactly the paths A and B, got {sorted(mapping)}")
    names = [field.name for field in fields(PathParams)]
    paths = []
    for path_name in PATH_NAMES:
        entry = mapping[path_name]
        if not isinstance(entry, dict):
            raise ValueError(f"path {path_name} is not a mapping")
        missing = [name for name in names if name not in entry]
        unknown = sorted(set(entry) - set(names))
        if missing or unknown:
            raise ValueError(f"path {path_name}: missing {missing}, unknown {unknown}")
        values = {}
        for name in names:
            label = f"path {path_name} {name}"
            value = entry[name]
            if name == "input_gain":
                if not isinstance(value, (list, tuple)) or len(value) != 2:
                    raise ValueError(f"{label} must be [real, imaginary], got {value!r}")
                values[name] = complex(_number(label, value[0]), _number(label, value[1]))
            elif name == "clip" and value is None:
                values[name] = math.inf
            else:
                values[name] = _number(label, value)
        try:
            paths.append(PathParams(**values))
        except ValueError as error:
            raise ValueError(f"path {path_name}: {error}") from None
    return tuple(paths)
