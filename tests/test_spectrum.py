import numpy as np
import pytest

from trestle import loop, spectrum

FS = 16e6
F_TONE = 4.0113e6
MINUS_6_DBFS = 10 ** (-6 / 20)


def white_tone(n_samples, amplitude, sigma, phase=0.3, seed=7):
    rng = np.random.default_rng(seed)
    return loop.tone(n_samples, amplitude, F_TONE, phase) + rng.normal(0, sigma, n_samples)


def expected_sndr(amplitude, sigma, bandwidth=100e3):
    return 10 * np.log10((amplitude ** 2 / 2) / (2 * sigma ** 2 * bandwidth / FS))


def test_known_tone_in_white_noise():
    reading = spectrum.sndr(white_tone(65536, 0.5, 0.05), F_TONE)
    assert reading["sndr_db"] == pytest.approx(expected_sndr(0.5, 0.05), abs=0.5)
    assert reading["tone_dbfs"] == pytest.approx(20 * np.log10(0.5), abs=0.05)


def test_halving_the_tone_drops_six_db():
    full = spectrum.sndr(white_tone(65536, 0.5, 0.05), F_TONE)["sndr_db"]
    half = spectrum.sndr(white_tone(65536, 0.25, 0.05), F_TONE)["sndr_db"]
    assert full - half == pytest.approx(6.02, abs=0.3)


def test_doubling_the_noise_drops_six_db():
    low = spectrum.sndr(white_tone(65536, 0.5, 0.05), F_TONE)["sndr_db"]
    high = spectrum.sndr(white_tone(65536, 0.5, 0.1), F_TONE)["sndr_db"]
    assert low - high == pytest.approx(6.02, abs=0.5)


def test_tone_phase_and_sign():
    amplitude, _, _ = spectrum.fit_tone(loop.tone(4096, 0.5, F_TONE, 0.7), F_TONE, FS)
    assert abs(amplitude) == pytest.approx(0.5, rel=1e-6)
    assert np.angle(amplitude) == pytest.approx(0.7, abs=1e-6)
    inverted, _, _ = spectrum.fit_tone(-loop.tone(4096, 0.5, F_TONE, 0.7), F_TONE, FS)
    assert np.angle(inverted * np.exp(-0.7j)) == pytest.approx(np.pi, abs=1e-6) or \
        np.angle(inverted * np.exp(-0.7j)) == pytest.approx(-np.pi, abs=1e-6)
    sine, _, _ = spectrum.fit_tone(loop.tone(4096, 0.5, F_TONE, -np.pi / 2), F_TONE, FS)
    assert np.angle(sine) == pytest.approx(-np.pi / 2, abs=1e-6)


def test_image_counts_as_noise():
    n = 65536
    image = FS / 2 - F_TONE
    record = loop.tone(n, 0.5, F_TONE) + loop.tone(n, 0.005, image)
    reading = spectrum.sndr(record, F_TONE)
    assert reading["sndr_db"] == pytest.approx(40.0, abs=0.5)


def test_ideal_loop_spread_over_start_phases():
    rng = np.random.default_rng(2026)
    readings = []
    for phase in np.linspace(0, 2 * np.pi, 20, endpoint=False):
        state = rng.uniform(-0.25, 0.25, 2)
        x = loop.tone(512, MINUS_6_DBFS, F_TONE, phase)
        bits = loop.two_path_bitstream(x, state=state)
        readings.append(spectrum.sndr(bits, F_TONE)["sndr_db"])
    readings = np.array(readings)
    print(f"\nideal loop, 512 samples, 20 start phases: SNDR min {readings.min():.1f} dB, "
          f"median {np.median(readings):.1f} dB, max {readings.max():.1f} dB")
    assert np.count_nonzero(readings >= 30) >= 18
    assert 36 <= np.median(readings) <= 50


def test_unshaped_quantizer_reads_low():
    rng = np.random.default_rng(11)
    readings = []
    for phase in np.linspace(0, 2 * np.pi, 20, endpoint=False):
        x = loop.tone(512, MINUS_6_DBFS, F_TONE, phase) + rng.uniform(-0.5, 0.5, 512)
        readings.append(spectrum.sndr(np.sign(x), F_TONE)["sndr_db"])
    assert np.median(readings) < 25


def test_square_wave_lock_reads_no_tone():
    x = loop.tone(512, MINUS_6_DBFS, F_TONE)
    bits = loop.two_path_bitstream(x, gain=(-0.5, -0.5), state=(0.1, -0.1))
    reading = spectrum.sndr(bits, F_TONE)
    assert reading["sndr_db"] < 20


@pytest.mark.parametrize("record", [
    [],
    np.ones(10),
    np.full(512, np.nan),
    np.ones((2, 512)),
])
def test_garbled_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.sndr(record, F_TONE)


def test_tone_outside_band_fails():
    with pytest.raises(ValueError):
        spectrum.sndr(loop.tone(512, 0.5, 3.5e6), 3.5e6)


def test_white_noise_bias_at_512_samples():
    # The band holds three 31.25 kHz bins and the tone fit takes part of the
    # noise near the tone, so at 512 samples white noise reads about 1.8 dB low
    # on average, and the median SNDR about 2.6 dB high.
    sigma = 0.01
    true_noise = 2 * sigma ** 2 * 100e3 / FS
    noise, readings = [], []
    for seed in range(300):
        rng = np.random.default_rng(seed)
        x = loop.tone(512, MINUS_6_DBFS, F_TONE, rng.uniform(0, 2 * np.pi)) + rng.normal(0, sigma, 512)
        reading = spectrum.sndr(x, F_TONE)
        noise.append(0.5 * 10 ** (reading["noise_dbfs"] / 10))
        readings.append(reading["sndr_db"])
    noise_bias = 10 * np.log10(np.mean(noise) / true_noise)
    sndr_bias = np.median(readings) - expected_sndr(MINUS_6_DBFS, sigma)
    print(f"\nwhite noise, 512 samples, 300 seeds: noise reads {noise_bias:+.2f} dB, "
          f"median SNDR {sndr_bias:+.2f} dB")
    assert -2.5 <= noise_bias <= -1.2
    assert 1.5 <= sndr_bias <= 3.5


def test_ideal_loop_turns_the_tone_by_half_a_turn():
    # The circuit's input enters with the sign of the bit, s[m+1] = -p s[m] + g x[m] + g v[m],
    # so the tone leaves at full amplitude and turned by 180 degrees.
    for phase in (0.0, 1.0):
        bits = loop.two_path_bitstream(loop.tone(8192, 0.5, F_TONE, phase))
        amplitude, _, _ = spectrum.fit_tone(bits, F_TONE, FS)
        assert abs(amplitude) == pytest.approx(0.5, rel=0.01)
        assert abs(np.degrees(np.angle(amplitude * np.exp(-1j * phase)))) == pytest.approx(180, abs=2)


def test_fit_tones_separates_a_tone_and_its_image():
    n = 8192
    image = 2 * 4e6 - F_TONE
    record = loop.tone(n, 0.5, F_TONE, 0.4) + loop.tone(n, 0.002, image, -1.1) + 0.01
    (tone, mirror), dc, residual = spectrum.fit_tones(record, (F_TONE, image), FS)
    assert tone == pytest.approx(0.5 * np.exp(0.4j), abs=1e-9)
    assert mirror == pytest.approx(0.002 * np.exp(-1.1j), abs=1e-9)
    assert dc == pytest.approx(0.01, abs=1e-9)
    assert np.max(np.abs(residual)) < 1e-9
    (alone,), _, _ = spectrum.fit_tones(record, [F_TONE], FS)
    fitted, _, _ = spectrum.fit_tone(record, F_TONE, FS)
    assert alone == pytest.approx(fitted)


@pytest.mark.parametrize("frequencies", [[], [F_TONE, F_TONE], [F_TONE, 9e6], [np.nan]])
def test_fit_tones_garbled_frequencies_fail(frequencies):
    with pytest.raises(ValueError):
        spectrum.fit_tones(loop.tone(512, 0.5, F_TONE), frequencies, FS)
