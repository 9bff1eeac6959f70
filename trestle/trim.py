"""Production trim of each path's pole from bitstreams captured at all 16 codes, and model captures to prove it on."""

import math
import os
import sys
import zipfile
import zlib
from dataclasses import dataclass

import numpy as np

from trestle import model

CLOCK_HZ = 16e6
CENTRE_HZ = CLOCK_HZ / 4
CODES = 16
PATHS = ("A", "B")

# capture sequence at each code, in path samples
BURST = 256
SETTLE = 256
SMALL = 2 ** 16
LARGE = 2 ** 12
SEGMENTS = (BURST, SETTLE, SMALL, LARGE)
PATH_SAMPLES = sum(SEGMENTS)
LENGTH = 2 * PATH_SAMPLES

# tones above the centre: burst, small, large
TONE_OFFSETS_HZ = (1e3, 44.92e3, 20e3)
TONE_LEVELS_DBFS = (1.0, -48.0, -6.0)

# checks
DEAD_MARGIN_DB = 10.0
LARGE_TOLERANCE_DB = 1.0
# A path's offset, the charge that each transfer adds whatever the bit, biases
# its bits over the large tone by 0.0037 per mV, with 0.015 rms about that line
# from the noise and the chaotic codes. The circuit's offset per path is about
# -3 mV nominal and 12.3 mV rms over mismatch at the test condition: the OTA's
# input offset reaches the state 8.3 times over, because the dummy input
# capacitors carry their share of it away each cycle. So a part's bit mean
# spreads by 0.048 rms about -0.012, and the limit sits 3.5 of those sigmas out
# (about one part in 1700 refused), where a capture biased by 0.2 is still
# refused. Figures from scripts/offset_bias_study.py (600 model parts).
MEAN_LIMIT = 0.18
CHANGE_LIMIT = 0.05
ALIVE_UNDER_PICK = 1

FIELDS = ("codes", "bits", "dphase", "segments", "tone_offsets_hz", "tone_levels_dbfs", "clock_hz")


class CaptureRefused(ValueError):
    """A capture that the procedure will not trim from; check names the test that failed."""

    def __init__(self, check, detail):
        super().__init__(f"{check}: {detail}")
        self.check = check
        self.detail = detail


@dataclass
class TrimResult:
    code_a: int
    code_b: int
    small_dbfs: np.ndarray
    large_dbfs: np.ndarray
    dead: np.ndarray

    @property
    def codes(self):
        return self.code_a, self.code_b


# tone fit

def tone_amplitudes(records, instants, frequency_hz, clock_hz=CLOCK_HZ):
    """Complex amplitude of a tone in each row of records, sampled at the given CLK instants.

    Each row is fitted with a cos + b sin + c at the tone's own frequency, so a
    record taken at every other CLK edge is fitted above its own Nyquist
    frequency without aliasing the answer. The tone is Re(A exp(j w t)) with
    t = instant / clock_hz, as in spectrum.fit_tone.
    """
    values = np.atleast_2d(np.asarray(records, dtype=float))
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or values.shape[1] != len(instants):
        raise ValueError(f"{values.shape[1]} samples a row need as many instants, got {instants.shape}")
    omega = 2 * np.pi * frequency_hz / clock_hz
    phase = omega * instants
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(instants))])
    solution, *_ = np.linalg.lstsq(basis, values.T, rcond=None)
    return solution[0] - 1j * solution[1]


def level_dbfs(amplitudes):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(amplitudes))


# capture format

def _refuse_unless(condition, check, detail):
    if not condition:
        raise CaptureRefused(check, detail)


def _field(capture, name):
    if name not in capture:
        if name == "dphase":
            raise CaptureRefused("DPHASE", "DPHASE is missing from the capture")
        raise CaptureRefused("file", f"field {name} is missing")
    try:
        return np.asarray(capture[name])
    except (ValueError, TypeError) as error:
        raise CaptureRefused("file", f"field {name} is unreadable ({error})") from None


def _bit_array(capture, name):
    value = _field(capture, name)
    _refuse_unless(value.ndim == 2 and value.dtype.kind in "biu", "file",
                   f"field {name} must be a 2-D array of 0 and 1, got {value.dtype} of shape {value.shape}")
    _refuse_unless(np.all((value == 0) | (value == 1)), "file", f"field {name} holds values other than 0 and 1")
    return value.astype(np.uint8)


def checked(capture):
    """The capture's fields in a plain dict, or CaptureRefused naming the first failed check."""
    _refuse_unless(hasattr(capture, "__contains__") and hasattr(capture, "__getitem__"), "file",
                   "a capture is a mapping of its fields")
    codes = _field(capture, "codes")
    bits = _bit_array(capture, "bits")
    dphase = _bit_array(capture, "dphase")
    segments = _field(capture, "segments")
    offsets = _field(capture, "tone_offsets_hz")
    levels = _field(capture, "tone_levels_dbfs")
    clock = _field(capture, "clock_hz")

    # what the tester was asked for
    _refuse_unless(clock.shape == () and clock.dtype.kind in "iuf" and float(clock) == CLOCK_HZ, "clock",
                   f"clock_hz must be {CLOCK_HZ:g}, got {clock!r}")
    _refuse_unless(segments.ndim == 1 and segments.dtype.kind in "iu" and tuple(segments.tolist()) == SEGMENTS,
                   "segments", f"the segment list must be burst, settle, small, large = {SEGMENTS}, "
                   f"got {segments.tolist()}")
    for name, value, expected in (("tone_offsets_hz", offsets, TONE_OFFSETS_HZ),
                                  ("tone_levels_dbfs", levels, TONE_LEVELS_DBFS)):
        _refuse_unless(value.shape == (3,) and value.dtype.kind in "iuf" and np.allclose(value, expected),
                       "tones", f"{name} must be {expected} (burst, small, large), got {value.tolist()}")

    # length, then codes
    _refuse_unless(bits.shape[1] == LENGTH, "length",
                   f"each code needs {LENGTH} bits ({PATH_SAMPLES} path samples a path), got {bits.shape[1]}")
    _refuse_unless(dphase.shape == bits.shape, "length",
                   f"dphase has shape {dphase.shape}, the bits {bits.shape}")
    _refuse_unless(codes.ndim == 1 and codes.dtype.kind in "iu" and len(codes) == bits.shape[0]
                   and np.all((codes >= 0) & (codes < CODES)), "codes",
                   f"codes must list one code from 0 to {CODES - 1} a row of bits, "
                   f"got {codes.tolist()} for {bits.shape[0]} rows")
    return {"codes": codes.astype(int), "bits": bits, "dphase": dphase, "segments": segments.astype(int),
            "tone_offsets_hz": offsets.astype(float), "tone_levels_dbfs": levels.astype(float),
            "clock_hz": float(clock)}


def save(path, capture):
    """Write a capture as .npz, bits and DPHASE packed eight to a byte."""
    fields = checked(capture)
    extra = {name: value for name, value in capture.items() if name not in FIELDS}
    np.savez_compressed(path, codes=fields["codes"], bits=np.packbits(fields["bits"], axis=1),
                        dphase=np.packbits(fields["dphase"], axis=1), packed_length=LENGTH,
                        segments=fields["segments"], tone_offsets_hz=fields["tone_offsets_hz"],
                        tone_levels_dbfs=fields["tone_levels_dbfs"], clock_hz=fields["clock_hz"], **extra)


def load(path):
    """Read a capture; a missing, garbled or short field is refused."""
    _refuse_unless(os.path.isfile(path), "file", f"{path} does not exist")
    _refuse_unless(zipfile.is_zipfile(path), "file", f"{path} is not an .npz archive")
    try:
        with np.load(path, allow_pickle=False) as data:
            stored = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, KeyError, zlib.error) as error:
        raise CaptureRefused("file", f"{path} is not a readable capture ({error})") from None
    if "packed_length" in stored:
        length = stored.pop("packed_length")
        _refuse_unless(length.shape == () and length.dtype.kind in "iu" and length > 0, "file",
                       f"packed_length must be a positive integer, got {length!r}")
        for name in ("bits", "dphase"):
            packed = _field(stored, name)
            _refuse_unless(packed.ndim == 2 and packed.dtype == np.uint8, "file",
                           f"packed field {name} must be 2-D bytes, got {packed.dtype} of shape {packed.shape}")
            _refuse_unless(packed.shape[1] == -(-int(length) // 8), "length",
                           f"packed field {name} holds {8 * packed.shape[1]} bits a code, "
                           f"packed_length says {int(length)}")
            stored[name] = np.unpackbits(packed, axis=1, count=int(length))
    checked(stored)
    return stored


# the procedure

def split_paths(stream, dphase):
    """Each path's samples and their CLK instants, by DPHASE: (values_a, instants_a), (values_b, instants_b).

    stream holds one row a code (or one row), sampled on every CLK edge, and
    dphase is the DPHASE line of those edges, high on path A's samples.
    """
    stream = np.atleast_2d(stream)
    line = np.asarray(dphase).reshape(-1)
    if line.shape[0] != stream.shape[1]:
        raise ValueError(f"DPHASE has {line.shape[0]} samples, the stream {stream.shape[1]}")
    paths = []
    for level in (1, 0):
        instants = np.nonzero(line == level)[0]
        paths.append((stream[:, instants], instants))
    return tuple(paths)


def _slot_order(dphase):
    _refuse_unless(np.all(dphase == dphase[0]), "DPHASE", "DPHASE differs from code to code")
    line = dphase[0]
    _refuse_unless(line.min() != line.max(), "DPHASE", f"DPHASE is missing (held at {line[0]})")
    repeats = np.nonzero(line[1:] == line[:-1])[0]
    _refuse_unless(len(repeats) == 0, "DPHASE",
                   f"DPHASE does not alternate (it repeats at bit {repeats[0] + 1 if len(repeats) else 0})")
    _refuse_unless(line[0] == 1, "B slot", "the capture starts on a B slot (DPHASE low on its first bit)")
    return line


def pick(capture):
    """Both paths' codes from a capture: per path, the highest code whose small tone is dead."""
    fields = checked(capture)
    line = _slot_order(fields["dphase"])
    codes = fields["codes"].tolist()
    missing = sorted(set(range(CODES)) - set(codes))
    _refuse_unless(not missing, "codes", f"code {', '.join(map(str, missing))} missing from the capture")
    _refuse_unless(len(codes) == CODES, "codes", f"a code is captured twice: {codes}")
    signs = 2.0 * fields["bits"][np.argsort(fields["codes"])] - 1.0
    paths = split_paths(signs, line)
    small_start = BURST + SETTLE
    large_start = small_start + SMALL

    # both tones at each path's own instants
    small = np.empty((2, CODES))
    large = np.empty((2, CODES))
    for index, (values, instants) in enumerate(paths):
        window = slice(large_start, large_start + LARGE)
        large[index] = level_dbfs(tone_amplitudes(values[:, window], instants[window],
                                                  CENTRE_HZ + TONE_OFFSETS_HZ[2]))
        window = slice(small_start, small_start + SMALL)
        small[index] = level_dbfs(tone_amplitudes(values[:, window], instants[window],
                                                  CENTRE_HZ + TONE_OFFSETS_HZ[1]))
    off = np.abs(large - TONE_LEVELS_DBFS[2]) > LARGE_TOLERANCE_DB
    if np.any(off):
        path, code = (int(value[0]) for value in np.nonzero(off))
        raise CaptureRefused("large tone", f"path {PATHS[path]} at code {code} reads {shown(large[path, code], 2)} "
                             f"dBFS, not {TONE_LEVELS_DBFS[2]:g} +/- {LARGE_TOLERANCE_DB:g} dBFS")

    # Bit density over the large tone. A locked path's bits are constant during
    # the small tone, so that stretch is left out. Its mean is taken over all
    # codes, because one code of a path above 1 can hold a bias of 0.2 there.
    for name, (values, _) in zip(PATHS, paths):
        stretch = values[:, large_start:large_start + LARGE]
        mean = float(stretch.mean())
        changes = np.mean(stretch[:, 1:] != stretch[:, :-1], axis=1)
        still = int(np.argmin(changes))
        _refuse_unless(abs(mean) <= MEAN_LIMIT and changes[still] >= CHANGE_LIMIT, "bit density",
                       f"path {name} has a bit mean of {mean:+.3f} over the large tone (limit {MEAN_LIMIT:g}) and "
                       f"changes on {100 * changes[still]:.1f}% of its bits at code {still} "
                       f"(limit {100 * CHANGE_LIMIT:g}%)")

    # dead codes and the pick
    dead = small < TONE_LEVELS_DBFS[1] - DEAD_MARGIN_DB
    picked = []
    for index, name in enumerate(PATHS):
        _refuse_unless(dead[index, 0], "trim span", f"path {name} is already alive at code 0 "
                       f"({small[index, 0]:.1f} dBFS), so its pole lies above 1 at every code")
        _refuse_unless(not dead[index, -1], "trim span", f"path {name} is still dead at code {CODES - 1} "
                       f"({small[index, -1]:.1f} dBFS), so its pole lies under 1 at every code")
        code = int(np.nonzero(dead[index])[0][-1])
        alive = [int(value) for value in np.nonzero(~dead[index, :code])[0]]
        _refuse_unless(len(alive) <= ALIVE_UNDER_PICK, "alive under pick",
                       f"path {name} is alive at codes {alive} under its pick {code}")
        picked.append(code)
    return TrimResult(code_a=picked[0], code_b=picked[1], small_dbfs=small, large_dbfs=large, dead=dead)


# model captures

OVERSAMPLING = model.FS / (2 * model.BANDWIDTH)
CHUNK = 1024


def noise_rms(noise_dbfs, gain=model.GAIN):
    """The model's state noise per transfer for an in-band input-referred noise in dBFS.

    dBFS here is 10 log10(sigma^2 / (OSR 0.5)), the white input-referred noise of a
    path sample (sigma, full-scale units) that falls in the 100 kHz band, against a
    full-scale sine. It is the figure that noise.dbfs gives for the estimate.
    """
    sigma = np.sqrt(OVERSAMPLING * 0.5 * 10 ** (np.asarray(noise_dbfs, dtype=float) / 10))
    value = gain * sigma
    return float(value) if np.ndim(value) == 0 else value


def worst_burst_phase(path="A"):
    """Burst phase (rad at the capture's first CLK edge) that overloads the given path hardest.

    Demodulated, path A sees the burst as A cos(theta) and path B as -A sin(theta),
    where theta turns by 2 pi 1 kHz t. We put the burst on the path's own axis at
    the middle of the burst, so that path takes the whole amplitude throughout.
    """
    index = PATHS.index(path)
    middle = BURST / CLOCK_HZ
    return float(-2 * np.pi * TONE_OFFSETS_HZ[0] * middle - index * np.pi / 2)


def _lanes(value, shape, name):
    array = np.asarray(value)
    try:
        return np.broadcast_to(array, shape).reshape(-1)
    except ValueError:
        raise ValueError(f"{name} of shape {array.shape} does not fit parts x paths x codes {shape}") from None


def model_bits(poles, seed, gain=model.GAIN, dac_high=1.0, dac_low=1.0, input_gain=1.0, a3=0.0,
               clip=math.inf, noise_rms=0.0, burst_phase=0.0, start=0.0, tone_phases=0.0,
               levels_dbfs=TONE_LEVELS_DBFS):
    """Captured bits of many model parts side by side, shape (parts, 16, LENGTH), uint8.

    poles has the shape (parts, 2, 16): each part's pole of path A and B at every
    code. gain, dac_high, dac_low, input_gain (complex), a3, clip, noise_rms and
    start (the path state before the burst) are scalars or arrays that broadcast
    to the same shape. burst_phase (rad at the first CLK edge) is one value or one
    a part; tone_phases gives the small and large tones' phases, one pair or one a
    part. levels_dbfs, the applied burst, small and large tones, can differ from
    the procedure's for a faulty capture. Each path follows model.simulate, path A
    on the even CLK edges, and seed fixes the noise.
    """
    poles = np.asarray(poles, dtype=float)
    if poles.ndim != 3 or poles.shape[1:] != (2, CODES):
        raise ValueError(f"poles must have the shape (parts, 2, {CODES}), got {poles.shape}")
    shape = poles.shape
    parts = shape[0]
    pole = poles.reshape(-1)
    gain = _lanes(gain, shape, "gain").astype(float)
    high = _lanes(dac_high, shape, "dac_high").astype(float)
    low = _lanes(dac_low, shape, "dac_low").astype(float)
    network = _lanes(input_gain, shape, "input_gain").astype(complex)
    cubic = _lanes(a3, shape, "a3").astype(float)
    limit = _lanes(clip, shape, "clip").astype(float)
    sigma = _lanes(noise_rms, shape, "noise_rms").astype(float)
    state = _lanes(start, shape, "start").astype(float).copy()
    burst = np.broadcast_to(np.asarray(burst_phase, dtype=float).reshape(-1, 1, 1), shape).reshape(-1)
    phases = np.broadcast_to(np.asarray(tone_phases, dtype=float), (parts, 2))
    phases = np.broadcast_to(phases[:, :, None, None], (parts, 2) + shape[1:])
    path_index = np.broadcast_to(np.arange(2).reshape(1, 2, 1), shape).reshape(-1)
    checks = [("pole", pole > 0), ("gain", gain > 0), ("dac_high", high > 0), ("dac_low", low > 0),
              ("clip", limit > 0), ("noise_rms", sigma >= 0)]
    for name, good in checks:
        if not np.all(good):
            raise ValueError(f"{name} must be positive everywhere")
    if not (np.all(np.isfinite(state)) and np.all(np.isfinite(network)) and np.all(network != 0)):
        raise ValueError("start and input_gain must be finite, input_gain non-zero")
    noisy = bool(np.any(sigma > 0))
    clipped = bool(np.any(np.isfinite(limit)))
    cubic_term = bool(np.any(cubic != 0))
    rng = np.random.default_rng(seed)

    # each segment's tone: amplitude, frequency and phase of every lane
    amplitudes = model.level_amplitude(np.broadcast_to(np.asarray(levels_dbfs, dtype=float), (parts, 3)))
    amplitudes = np.broadcast_to(amplitudes[:, :, None, None], (parts, 3) + shape[1:])
    amplitudes = [amplitudes[:, index].reshape(-1) for index in range(3)]
    frequencies = CENTRE_HZ + np.asarray(TONE_OFFSETS_HZ)
    small_phase = phases[:, 0].reshape(-1)
    tones = [(amplitudes[0], frequencies[0], burst),
             (amplitudes[1], frequencies[1], small_phase),
             (amplitudes[1], frequencies[1], small_phase),
             (amplitudes[2], frequencies[2], phases[:, 1].reshape(-1))]

    step = gain * (high + low)
    floor = -gain * low
    level = np.empty(pole.size)
    floor_limit = -limit
    decisions = np.empty((PATH_SAMPLES, pole.size), dtype=bool)
    first = 0
    for length, (amplitude, frequency, phase) in zip(SEGMENTS, tones):
        omega = 2 * np.pi * frequency / CLOCK_HZ
        # path B's instant is one CLK later, folded into its coefficient
        coefficient = amplitude * network * np.exp(1j * (phase + omega * path_index))
        for begin in range(first, first + length, CHUNK):
            count = min(CHUNK, first + length - begin)
            turn = 2 * omega * np.arange(begin, begin + count)
            drive = np.cos(turn)[:, None] * coefficient.real
            drive -= np.sin(turn)[:, None] * coefficient.imag
            if cubic_term:
                drive += cubic * drive * drive * drive
            drive *= gain
            drive += floor
            if noisy:
                noise = rng.standard_normal((count, pole.size))
                noise *= sigma
                drive += noise
            for m in range(count):
                row = decisions[begin + m]
                np.greater_equal(state, 0.0, out=row)
                np.multiply(row, step, out=level)
                np.multiply(state, pole, out=state)
                np.subtract(drive[m], state, out=state)
                np.add(state, level, out=state)
                if clipped:
                    np.minimum(state, limit, out=state)
                    np.maximum(state, floor_limit, out=state)
        first += length

    # interleave, path A first
    decisions = decisions.reshape(PATH_SAMPLES, parts, 2, CODES)
    bits = np.empty((parts, CODES, LENGTH), dtype=np.uint8)
    bits[:, :, 0::2] = decisions[:, :, 0, :].transpose(1, 2, 0)
    bits[:, :, 1::2] = decisions[:, :, 1, :].transpose(1, 2, 0)
    return bits


def capture(bits, note=None):
    """A capture dict around one part's bits (16, LENGTH), codes in order and DPHASE from a reset."""
    bits = np.asarray(bits, dtype=np.uint8)
    line = np.tile(np.array([1, 0], dtype=np.uint8), bits.shape[1] // 2 + 1)[:bits.shape[1]]
    result = {"codes": np.arange(len(bits)), "bits": bits, "dphase": np.tile(line, (len(bits), 1)),
              "segments": np.array(SEGMENTS), "tone_offsets_hz": np.array(TONE_OFFSETS_HZ),
              "tone_levels_dbfs": np.array(TONE_LEVELS_DBFS), "clock_hz": CLOCK_HZ}
    if note is not None:
        result["note"] = np.array(note)
    return result


def model_capture(paths_a, paths_b, seed, burst_phase=None, start=0.0, tone_phases=(0.0, 0.0)):
    """A model capture of one part.

    paths_a and paths_b hold each path's model.PathParams at codes 0 to 15. The
    pole need not rise with the code, so that a trim that does not act can be
    captured and refused. The model bench passes the parameters and noise of its
    own runs with the pole of each code. burst_phase defaults to path A's
    worst (worst_burst_phase("B") gives path B's), start is the path state before
    the burst (a scalar, or an array of shape (2, 16)), and seed fixes the noise.
    Then pick(model_capture(paths_a, paths_b, seed)) gives the codes.
    """
    rows = []
    for name, paths in zip(PATHS, (paths_a, paths_b)):
        paths = list(paths)
        if len(paths) != CODES or not all(isinstance(path, model.PathParams) for path in paths):
            raise ValueError(f"path {name} needs a model.PathParams at each of the {CODES} codes")
        rows.append(paths)

    def table(name):
        return np.array([[getattr(path, name) for path in paths] for paths in rows])[None]

    if burst_phase is None:
        burst_phase = worst_burst_phase("A")
    bits = model_bits(table("pole"), seed, gain=table("gain"), dac_high=table("dac_high"),
                      dac_low=table("dac_low"), input_gain=table("input_gain"), a3=table("a3"),
                      clip=table("clip"), noise_rms=table("noise_rms"), burst_phase=burst_phase,
                      start=np.asarray(start, dtype=float)[None], tone_phases=tone_phases)
    return capture(bits[0])


# study over many model parts

WINDOW = (0.99, 1.0)


@dataclass
class StudyResult:
    noise_dbfs: float
    parts: int
    picked_poles: np.ndarray
    highest_under_one: np.ndarray
    refusals: dict

    @property
    def picks(self):
        return self.picked_poles.size

    @property
    def in_window(self):
        poles = self.picked_poles
        return float(np.mean((poles >= WINDOW[0]) & (poles <= WINDOW[1]))) if poles.size else float("nan")

    @property
    def on_edge(self):
        """Share of picks at the highest code whose pole lies under 1."""
        return float(np.mean(self.picked_poles == self.highest_under_one)) if self.picks else float("nan")

    @property
    def apart(self):
        """Share of picked parts whose two paths' poles differ by more than 0.005."""
        if not self.picks:
            return float("nan")
        return float(np.mean(np.abs(self.picked_poles[:, 0] - self.picked_poles[:, 1]) > 0.005))


def draw_parts(parts, rng):
    """Model parts as the study draws them: each path's pole, DAC levels and clip, start states and phases."""
    shape = (parts, 2, 1)
    untrimmed = rng.uniform(0.985, 1.015, shape)
    lsb = rng.uniform(0.0043, 0.0045, shape)
    poles = untrimmed + (np.arange(CODES) - 7) * lsb
    clip = rng.uniform(1.5, 2.1, (parts, 1, 1))
    # one part in three takes a random burst phase, the others path A's or B's worst
    burst = rng.uniform(0, 2 * np.pi, parts)
    worst = np.array([worst_burst_phase("A"), worst_burst_phase("B")])
    kind = np.arange(parts) % 3
    burst = np.where(kind == 0, burst, worst[np.maximum(kind - 1, 0)])
    return {"poles": poles, "dac_high": rng.uniform(1.0, 1.008, shape), "dac_low": rng.uniform(1.0, 1.008, shape),
            "clip": clip, "start": rng.uniform(-1.0, 1.0, (parts, 2, CODES)), "burst_phase": burst,
            "tone_phases": rng.uniform(0, 2 * np.pi, (parts, 2))}


def study(parts, noise_dbfs, seed, chunk=50):
    """Draw model parts, capture each at all codes with the given noise and trim it."""
    rng = np.random.default_rng(seed)
    picked, edges, refusals = [], [], {}
    for first in range(0, parts, chunk):
        count = min(chunk, parts - first)
        drawn = draw_parts(count, rng)
        bits = model_bits(drawn["poles"], rng.integers(2 ** 32), dac_high=drawn["dac_high"],
                          dac_low=drawn["dac_low"], clip=drawn["clip"], noise_rms=noise_rms(noise_dbfs),
                          burst_phase=drawn["burst_phase"], start=drawn["start"],
                          tone_phases=drawn["tone_phases"])
        for part in range(count):
            poles = drawn["poles"][part]
            try:
                result = pick(capture(bits[part]))
            except CaptureRefused as refusal:
                refusals[refusal.check] = refusals.get(refusal.check, 0) + 1
                continue
            picked.append([poles[0, result.code_a], poles[1, result.code_b]])
            edges.append([row[row < 1.0].max() for row in poles])
    return StudyResult(noise_dbfs=noise_dbfs, parts=parts, picked_poles=np.array(picked).reshape(-1, 2),
                       highest_under_one=np.array(edges).reshape(-1, 2), refusals=refusals)


# command line

def shown(level, digits):
    # A locked path's bits can be constant, and its tone then fits to zero
    return "<-150" if level < -150 else f"{level:.{digits}f}"


def report(result):
    """Lines that give both codes and every code's tone levels."""
    lines = [f"code_a = {result.code_a}", f"code_b = {result.code_b}",
             f"# small tone {TONE_LEVELS_DBFS[1]:g} dBFS, dead under {TONE_LEVELS_DBFS[1] - DEAD_MARGIN_DB:g} dBFS; "
             f"large tone {TONE_LEVELS_DBFS[2]:g} dBFS",
             "# code  small A  small B  large A  large B"]
    for code in range(CODES):
        marks = ["dead" if result.dead[index, code] else "" for index in range(2)]
        picked = ["<- A" if code == result.code_a else "", "<- B" if code == result.code_b else ""]
        small = [shown(result.small_dbfs[index, code], 1) for index in range(2)]
        large = [shown(result.large_dbfs[index, code], 2) for index in range(2)]
        lines.append(f"# {code:4d} {small[0]:>8s} {small[1]:>8s} {large[0]:>8s} {large[1]:>8s}  "
                     f"{marks[0]:4s} {marks[1]:4s} {' '.join(mark for mark in picked if mark)}".rstrip())
    return lines


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else argv
    if len(arguments) != 1:
        print("usage: python -m trestle.trim CAPTURE.npz", file=sys.stderr)
        return 2
    try:
        result = pick(load(arguments[0]))
    except CaptureRefused as refusal:
        print(f"trim: capture refused, {refusal}", file=sys.stderr)
        return 1
    for line in report(result):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
