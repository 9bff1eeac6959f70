import json
import math
from dataclasses import replace

import numpy as np
import pytest

from trestle import loop, model, spectrum, stepfit

FS = model.FS
F_CENTRE = model.F_CENTRE
F_TONE = model.TEST_TONE
MINUS_6_DBFS = 10 ** (-6 / 20)
IDEAL = model.IDEAL


def pair(**changes):
    path = replace(IDEAL, **changes)
    return path, path


def ideal_sqnr(samples, phase):
    bits = model.simulate((IDEAL, IDEAL), [(MINUS_6_DBFS, F_TONE, phase)], samples)
    return spectrum.sndr(bits, F_TONE)["sndr_db"]


# ideal loop

def test_ideal_loop_sqnr_at_minus_6_dbfs():
    # The four start phases read 47.9 to 52.0 dB on 16k samples and 49.5 to
    # 51.1 dB on 2^16, around the 50 dB expected; the window keeps about 2 dB
    # to spare each side of that spread.
    for samples in (2 ** 14, 2 ** 16):
        readings = [ideal_sqnr(samples, phase) for phase in (0.0, 0.8, 1.6, 2.4)]
        print(f"\nideal loop, -6 dBFS, {samples} samples: SQNR {min(readings):.2f} to {max(readings):.2f} dB")
        assert all(46 <= reading <= 55 for reading in readings)


def test_ideal_loop_peak_sndr():
    level, best = model.peak_sndr((IDEAL, IDEAL))
    print(f"\nideal loop, 2^16 samples: peak SNDR {best:.2f} dB at {level:.0f} dBFS")
    assert -6 <= level <= 0
    assert 54 <= best <= 60


def test_same_bits_as_the_ideal_loop():
    for phase, start in ((0.0, (0.0, 0.0)), (1.3, (0.21, -0.34))):
        x = loop.tone(16384, MINUS_6_DBFS, F_TONE, phase)
        expected = loop.two_path_bitstream(x, state=start)
        bits = model.simulate((IDEAL, IDEAL), [(MINUS_6_DBFS, F_TONE, phase)], 16384, start=start)
        assert np.array_equal(bits, expected)


def test_records_run_together_match_single_runs():
    amplitudes = np.array([0.1, 0.5, 0.9])
    together = model.simulate((IDEAL, IDEAL), [(amplitudes, F_TONE, 0.4)], 4097, start=(0.1, -0.2))
    assert together.shape == (3, 4097)
    for amplitude, bits in zip(amplitudes, together):
        alone = model.simulate((IDEAL, IDEAL), [(amplitude, F_TONE, 0.4)], 4097, start=(0.1, -0.2))
        assert np.array_equal(bits, alone)


def test_start_time_continues_a_record():
    tones = [(MINUS_6_DBFS, F_TONE, 0.5)]
    whole = model.simulate((IDEAL, IDEAL), tones, 2000)
    first, states, _ = model.simulate((IDEAL, IDEAL), tones, 1000, return_states=True)
    second = model.simulate((IDEAL, IDEAL), tones, 1000, t0=1000 / FS, start=(states[0][-1], states[1][-1]))
    assert np.array_equal(np.concatenate([first, second]), whole)


# image rejection

@pytest.mark.parametrize("mismatch", [0.01, 0.03])
def test_image_follows_path_gain_mismatch(mismatch):
    expected = 20 * np.log10(2 / mismatch)
    high = replace(IDEAL, input_gain=1 + mismatch / 2)
    low = replace(IDEAL, input_gain=1 - mismatch / 2)
    assert model.image_rejection_db((high, low)) == pytest.approx(expected, abs=1.0)
    assert model.image_rejection_db((low, high)) == pytest.approx(expected, abs=1.0)


@pytest.mark.parametrize("skew", [0.01, 0.03])
def test_image_follows_phase_skew(skew):
    expected = 20 * np.log10(2 / skew)
    turned = replace(IDEAL, input_gain=np.exp(1j * skew))
    assert model.image_rejection_db((turned, IDEAL)) == pytest.approx(expected, abs=1.0)
    assert model.image_rejection_db((IDEAL, turned)) == pytest.approx(expected, abs=1.0)


def test_matched_paths_have_no_image():
    assert model.image_rejection_db((IDEAL, IDEAL)) > 60


# pole offset

def notch_noise(pole, phase):
    """Noise of the bits within 3 kHz of the centre, and the leak term (1 - p) s / g there."""
    path = replace(IDEAL, pole=pole)
    bits, (states_a, states_b), _ = model.simulate((path, path), [(MINUS_6_DBFS, F_TONE, phase)], 2 ** 16,
                                                   return_states=True)
    state = np.empty(len(bits))
    state[0::2] = states_a[:-1]
    state[1::2] = states_b[:-1]
    _, _, residual = spectrum.fit_tone(bits, F_TONE, FS)
    _, _, state_residual = spectrum.fit_tone(state, F_TONE, FS)
    noise = spectrum.band_power(residual, FS, F_CENTRE, 6e3)
    leak = ((1 - pole) / model.GAIN) ** 2 * spectrum.band_power(state_residual, FS, F_CENTRE, 6e3)
    return 10 * np.log10(noise / 0.5), 10 * np.log10(leak / 0.5) if leak > 0 else -math.inf


@pytest.mark.parametrize("phase", [0.0, 0.7, 1.4])
def test_pole_offset_raises_the_notch_floor(phase):
    # Demodulated, a path with p < 1 is a leaky integrator: its bits carry
    # (1 - p) s / g near the notch, which the p = 1 path shapes away. The tone
    # sits 11.3 kHz off the notch and is fitted out first. The three phases
    # raised the floor by 9.1, 11.9 and 16.0 dB.
    tight, _ = notch_noise(1.0, phase)
    leaky, leak = notch_noise(0.97, phase)
    print(f"\nphase {phase}: notch noise {tight:.1f} dBFS at p = 1, {leaky:.1f} dBFS at p = 0.97, "
          f"leak term {leak:.1f} dBFS")
    assert leaky - tight >= 6
    assert leaky == pytest.approx(leak, abs=0.5)


# step fit back

def test_step_fit_recovers_each_path():
    path_a = model.PathParams(gain=0.483, pole=0.9958, dac_high=1.017, dac_low=0.991)
    path_b = model.PathParams(gain=0.4902, pole=1.0021, dac_high=0.985, dac_low=1.004)
    bits, states, x_net = model.simulate((path_a, path_b), [(MINUS_6_DBFS, F_TONE, 0.3)], 4095,
                                         return_states=True)
    assert len(states[0]) == 2049 and len(states[1]) == 2048
    for index, path in enumerate((path_a, path_b)):
        fit = stepfit.fit_path(states[index], x_net[index], bits[index::2], 1.0)
        stepfit.require_circuit_signs(fit)
        back = model.PathParams.from_step(fit, 1.0)
        for name in ("gain", "pole", "dac_high", "dac_low"):
            assert getattr(back, name) == pytest.approx(getattr(path, name), abs=1e-9)


def test_from_step_in_volts():
    fit = stepfit.PathFit(gain=0.484, pole=0.9958, dac_gain=0.4865, offset=0.001, level_high=0.2443,
                          level_low=-0.2423, rms=1e-4)
    path = model.PathParams.from_step(fit, 0.5, clip=1.5)
    assert path.dac_high == pytest.approx(0.2443 / (0.5 * 0.484))
    assert path.dac_low == pytest.approx(0.2423 / (0.5 * 0.484))
    assert path.clip == 1.5


# third harmonic

@pytest.mark.parametrize("a3", [0.3, -0.3])
def test_known_third_harmonic(a3):
    third = FS - 3 * F_TONE
    assert third - F_CENTRE == pytest.approx(-33.9e3)
    assert abs(third - F_CENTRE) < model.BANDWIDTH / 2
    phase = 0.6
    bits = model.simulate(pair(a3=a3), [(MINUS_6_DBFS, F_TONE, phase)], 2 ** 16)
    (fundamental, harmonic), _, _ = spectrum.fit_tones(bits, (F_TONE, third), FS)
    hd3 = 20 * np.log10(abs(harmonic) / abs(fundamental))
    assert hd3 == pytest.approx(20 * np.log10(abs(a3) * MINUS_6_DBFS ** 2 / 4), abs=1.0)
    assert 20 * np.log10(abs(fundamental)) == pytest.approx(
        20 * np.log10(MINUS_6_DBFS * (1 + 0.75 * a3 * MINUS_6_DBFS ** 2)), abs=0.05)
    # The loop turns both tones by half a turn, and the harmonic folds about fs/2
    expected = -np.sign(a3) * np.exp(-3j * phase)
    assert abs(np.degrees(np.angle(harmonic / expected))) < 10


# DAC gain

def test_dac_gain_lowers_the_tone():
    tones = [(MINUS_6_DBFS, F_TONE, 0.0)]
    nominal = model.tone_dbfs(model.simulate((IDEAL, IDEAL), tones, 2 ** 16))
    high = model.tone_dbfs(model.simulate(pair(dac_high=1.06, dac_low=1.06), tones, 2 ** 16))
    assert nominal == pytest.approx(-6.0, abs=0.05)
    assert high - nominal == pytest.approx(20 * np.log10(1 / 1.06), abs=0.05)


# noise

def test_noise_enters_as_input_referred():
    # sigma per path sample gives 10 log10(sigma^2 / 80 / 0.5) dBFS in band
    sigma = math.sqrt(0.5 * 80 * 10 ** (-45 / 10))
    tones = [(MINUS_6_DBFS, F_TONE, 0.0)]
    quiet = spectrum.sndr(model.simulate((IDEAL, IDEAL), tones, 2 ** 16), F_TONE)["noise_dbfs"]
    expected = 10 * np.log10(10 ** (-4.5) + 10 ** (quiet / 10))
    readings = [spectrum.sndr(model.simulate(pair(noise_rms=model.GAIN * sigma), tones, 2 ** 16, seed=seed),
                              F_TONE)["noise_dbfs"] for seed in range(3)]
    assert np.mean(readings) == pytest.approx(expected, abs=1.0)


def test_noise_is_seeded():
    paths = pair(noise_rms=0.01)
    tones = [(np.full(3, MINUS_6_DBFS), F_TONE, 0.0)]
    first = model.simulate(paths, tones, 2048, seed=5)
    assert np.array_equal(first, model.simulate(paths, tones, 2048, seed=5))
    assert not np.array_equal(first[0], first[1])
    assert not np.array_equal(first, model.simulate(paths, tones, 2048, seed=6))


# clip

def burst_then_tone(pole, clip):
    """A +1 dB burst 1 kHz above the centre for 256 path samples, then a -6 dBFS tone.

    The burst phases put it on one path's axis after the other, where that path
    sees the whole amplitude.
    """
    path = replace(IDEAL, pole=pole, clip=clip)
    phases = np.arange(4) * np.pi / 2
    _, (burst_a, burst_b), _ = model.simulate((path, path), [(10 ** (1 / 20), F_CENTRE + 1e3, phases)], 512,
                                              return_states=True)
    start = np.array([burst_a[:, -1], burst_b[:, -1]])
    with np.errstate(over="ignore", invalid="ignore"):
        bits, (states_a, states_b), _ = model.simulate(
            (path, path), [(np.full(4, MINUS_6_DBFS), F_CENTRE + 20e3, 0.0)], 4096, t0=512 / FS, start=start,
            return_states=True)
    peak = max(np.abs(burst_a).max(), np.abs(burst_b).max(), np.abs(states_a).max(), np.abs(states_b).max())
    settled = np.maximum(np.abs(states_a[:, 1024:]).max(axis=1), np.abs(states_b[:, 1024:]).max(axis=1))
    return bits, peak, settled


def test_clip_brings_an_overloaded_path_back():
    bits, peak, settled = burst_then_tone(1.04, 1.5)
    assert peak <= 1.5
    assert np.all(settled < 1.0)
    for record in bits:
        assert model.tone_dbfs(record[2048:], F_CENTRE + 20e3) == pytest.approx(-6, abs=0.5)


def test_unclipped_path_runs_away():
    _, peak, settled = burst_then_tone(1.04, math.inf)
    assert peak > 1e6
    assert np.all(settled > 1e6)


def test_clip_leaves_a_path_in_range_alone():
    tones = [(MINUS_6_DBFS, F_TONE, 0.2)]
    assert np.array_equal(model.simulate(pair(clip=1.5), tones, 8192), model.simulate((IDEAL, IDEAL), tones, 8192))


# parameter sets

def test_dump_and_load_round_trip():
    paths = (model.PathParams(gain=0.484, pole=0.9958, dac_high=1.005, dac_low=0.998, input_gain=0.99 - 0.02j,
                              a3=-0.004, clip=1.5, noise_rms=0.003),
             replace(IDEAL, pole=0.9971))
    text = json.dumps(model.dump(paths))
    assert model.load(json.loads(text)) == paths


@pytest.mark.parametrize("garble", [
    lambda mapping: mapping["A"].pop("pole"),
    lambda mapping: mapping.pop("B"),
    lambda mapping: mapping["B"].update(gain=float("nan")),
    lambda mapping: mapping["A"].update(gain=-0.486),
    lambda mapping: mapping["A"].update(dac_low=0.0),
    lambda mapping: mapping["B"].update(pole="1.0"),
    lambda mapping: mapping["A"].update(input_gain=[1.0]),
    lambda mapping: mapping["A"].update(clip=-1.0),
    lambda mapping: mapping["B"].update(noise_rms=-0.001),
    lambda mapping: mapping["A"].update(pol=1.0),
])
def test_garbled_parameter_set_fails(garble):
    mapping = model.dump((IDEAL, IDEAL))
    garble(mapping)
    with pytest.raises(ValueError):
        model.load(mapping)


@pytest.mark.parametrize("name,value", [
    ("gain", None), ("gain", math.nan), ("gain", -0.486), ("pole", 0.0), ("dac_high", -1.0),
    ("dac_low", math.nan), ("input_gain", 0.0), ("a3", math.inf), ("clip", 0.0), ("noise_rms", -0.01),
])
def test_bad_parameter_is_named(name, value):
    with pytest.raises(ValueError, match=name):
        replace(IDEAL, **{name: value})


def test_noise_without_seed_fails():
    with pytest.raises(ValueError, match="seed"):
        model.simulate(pair(noise_rms=0.01), [(MINUS_6_DBFS, F_TONE, 0.0)], 1024)


@pytest.mark.parametrize("tones", [
    [(math.nan, F_TONE, 0.0)],
    [(MINUS_6_DBFS, F_TONE)],
    [(np.ones((2, 2)), F_TONE, 0.0)],
])
def test_garbled_tone_fails(tones):
    with pytest.raises(ValueError):
        model.simulate((IDEAL, IDEAL), tones, 1024)


def test_level_sweep_reads_the_tone_at_its_level():
    levels = [-30.0, -12.0, -6.0]
    sndr, tone = model.level_sweep((model.IDEAL, model.IDEAL), levels, samples=2 ** 14)
    assert tone == pytest.approx(levels, abs=0.3)
    assert list(sndr) == list(model.sndr_sweep((model.IDEAL, model.IDEAL), levels, samples=2 ** 14))
    assert sndr[2] > sndr[0] + 10
