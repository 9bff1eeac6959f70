import numpy as np
import pytest

from trestle import agreement, model

TONE = 4.0113e6
LEVEL = 10 ** (-6 / 20)


def paths(gain=(0.484, 0.4852), pole=(0.9958, 0.9947), dac=((1.004, 1.006), (1.007, 1.002))):
    return tuple(model.PathParams(gain=g, pole=p, dac_high=d[0], dac_low=d[1]) for g, p, d in zip(gain, pole, dac))


def as_record(params, samples=600, first=20):
    """A model run read the way the modulator bench reads a transistor record.

    Record edge i is model sample first + i. At an edge where a path samples,
    its output holds the state before that transfer; at the other path's
    edges it holds the state after it. The bit read at an edge is the newest
    decision, which the model gives to the next sample.
    """
    bits, states, x_net = model.simulate(params, [(LEVEL, TONE, 0.3)], samples + first + 2, return_states=True)
    n = np.arange(first, first + samples)
    outputs = {"a": np.where(n % 2 == 0, states[0][n // 2], states[0][(n + 1) // 2]),
               "b": np.where(n % 2 == 1, states[1][n // 2], states[1][(n + 1) // 2])}
    inputs = np.where(n % 2 == 0, x_net[0][n // 2], x_net[1][n // 2])
    newest_a = (n % 2 == 1).astype(int)
    return bits, outputs, inputs, bits[n + 1], newest_a


def test_record_fit_gives_back_each_path():
    params = paths()
    _, outputs, inputs, bits, newest_a = as_record(params)
    fits = agreement.record_fits(outputs, inputs, bits, newest_a, reference=1.0)
    for path, expected in zip("ab", params):
        assert fits[path].gain == pytest.approx(expected.gain, abs=1e-9)
        assert fits[path].pole == pytest.approx(expected.pole, abs=1e-9)
        assert fits[path].level_high == pytest.approx(expected.gain * expected.dac_high, abs=1e-9)
        assert fits[path].level_low == pytest.approx(-expected.gain * expected.dac_low, abs=1e-9)


def test_record_fit_in_both_orders_of_the_paths():
    swapped = paths(gain=(0.4852, 0.484), pole=(0.9947, 0.9958))
    _, outputs, inputs, bits, newest_a = as_record(swapped)
    fits = agreement.record_fits(outputs, inputs, bits, newest_a, reference=1.0)
    assert fits["a"].pole == pytest.approx(0.9947, abs=1e-9)
    assert fits["b"].pole == pytest.approx(0.9958, abs=1e-9)


def test_record_fit_with_the_paths_taken_the_wrong_way_round_fails_or_misfits():
    params = paths()
    _, outputs, inputs, bits, newest_a = as_record(params)
    fits = agreement.record_fits(outputs, inputs, bits, 1 - newest_a, reference=1.0)
    assert fits["a"].rms > 1e-3 or abs(fits["a"].pole - 0.9958) > 1e-3


def test_record_fit_refuses_garbled_input():
    params = paths()
    _, outputs, inputs, bits, newest_a = as_record(params)
    with pytest.raises(ValueError):
        agreement.record_fits(outputs, inputs[:-1], bits, newest_a, reference=1.0)
    stuck = newest_a.copy()
    stuck[10] = stuck[11]
    with pytest.raises(ValueError):
        agreement.record_fits(outputs, inputs, bits, stuck, reference=1.0)
    broken = dict(outputs, a=np.where(np.arange(len(bits)) == 40, np.nan, outputs["a"]))
    with pytest.raises(ValueError):
        agreement.record_fits(broken, inputs, bits, newest_a, reference=1.0)


def test_the_same_model_agrees_and_a_dac_gain_six_percent_off_does_not():
    # 20 log10(1.06) is 0.51 dB. A 512-sample record reads a tone to about
    # 0.05 dB, so the comparison runs on 4096 samples to leave no doubt.
    params = paths()
    record = model.simulate(params, [(LEVEL, TONE, 0.3)], 4096)
    assert abs(agreement.tone_error_db(record, record, TONE)) < 1e-9
    for scale in (1.06, 0.94):
        off = tuple(model.PathParams(gain=p.gain, pole=p.pole, dac_high=p.dac_high * scale,
                                     dac_low=p.dac_low * scale) for p in params)
        error = agreement.tone_error_db(record, model.simulate(off, [(LEVEL, TONE, 0.3)], 4096), TONE)
        assert abs(error) > 0.5
        # a larger DAC step leaves less of the tone in the bits
        assert (error < 0) == (scale > 1)


def test_tone_error_refuses_records_of_different_length():
    bits = model.simulate(paths(), [(LEVEL, TONE, 0.0)], 512)
    with pytest.raises(ValueError):
        agreement.tone_error_db(bits, bits[:500], TONE)


def test_match_shift_finds_the_offset():
    bits = model.simulate(paths(), [(LEVEL, TONE, 0.0)], 700)
    record = bits[23:23 + 512]
    best, shares = agreement.match_shift(record, bits, nominal=21)
    assert best == 23
    assert shares[23] == 1.0
    assert max(share for shift, share in shares.items() if shift != 23) < 0.9
    with pytest.raises(ValueError):
        agreement.match_shift(record[:10], bits, nominal=21)
