import numpy as np
import pytest

from trestle import stepfit

REFERENCE = 0.5
# two input amplitudes at each bit level, four transfers each
SCHEDULE = [(-0.3, 1), (-0.1, 1), (0.3, -1), (0.1, -1)]


def record(pole, gain, dac_gain, offset=0.0, input_sign=1, transfers=4, start=0.2):
    inputs, bits, states = [], [], [start]
    for x, bit in SCHEDULE:
        for _ in range(transfers):
            level = dac_gain * REFERENCE * bit + offset
            states.append(-pole * states[-1] + input_sign * gain * x + level)
            inputs.append(x)
            bits.append(bit)
    return np.array(states), np.array(inputs), np.array(bits)


@pytest.mark.parametrize("pole,gain,dac_gain,offset", [
    (0.995, 0.486, 0.478, 0.0),
    (1.0, 0.483, 0.475, 0.003),
    (0.97, 0.52, 0.53, -0.004),
    (1.01, 0.5, 0.5, 0.0),
])
def test_known_gain_pole_and_dac_gain(pole, gain, dac_gain, offset):
    fit = stepfit.fit_path(*record(pole, gain, dac_gain, offset), REFERENCE)
    assert fit.pole == pytest.approx(pole, abs=1e-9)
    assert fit.gain == pytest.approx(gain, abs=1e-9)
    assert fit.dac_gain == pytest.approx(dac_gain, abs=1e-9)
    assert fit.offset == pytest.approx(offset, abs=1e-9)
    assert fit.rms < 1e-12


def test_bit_locked_charge_is_kept_apart_from_g():
    # a DAC step 1.7% short, as the first circuit showed
    fit = stepfit.fit_path(*record(0.992, 0.486, 0.486 * 0.983), REFERENCE)
    assert fit.gain == pytest.approx(0.486, abs=1e-9)
    assert fit.dac_ratio == pytest.approx(0.983, abs=1e-9)


def test_factor_of_two_is_seen():
    states, inputs, bits = record(0.99, 0.5, 0.5)
    fit = stepfit.fit_path(states, inputs / 2, bits, REFERENCE / 2)
    assert fit.gain == pytest.approx(1.0, abs=1e-9)
    assert fit.dac_gain == pytest.approx(1.0, abs=1e-9)


def test_swapped_input_sign_is_caught():
    fit = stepfit.fit_path(*record(0.99, 0.486, 0.478, input_sign=-1), REFERENCE)
    assert fit.gain == pytest.approx(-0.486, abs=1e-9)
    assert fit.pole == pytest.approx(0.99, abs=1e-9)
    with pytest.raises(ValueError, match="not the circuit's"):
        stepfit.require_circuit_signs(fit)


def test_swapped_dac_sign_is_caught():
    fit = stepfit.fit_path(*record(0.99, 0.486, -0.478), REFERENCE)
    assert fit.dac_gain == pytest.approx(-0.478, abs=1e-9)
    with pytest.raises(ValueError, match="DAC gain"):
        stepfit.require_circuit_signs(fit)


def test_circuit_signs_pass():
    fit = stepfit.fit_path(*record(0.99, 0.486, 0.478), REFERENCE)
    assert stepfit.require_circuit_signs(fit) is fit


def test_nan_fails():
    states, inputs, bits = record(0.99, 0.5, 0.5)
    states[5] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        stepfit.fit_path(states, inputs, bits, REFERENCE)


def test_too_short_fails():
    states, inputs, bits = record(0.99, 0.5, 0.5)
    with pytest.raises(ValueError, match="six transfers"):
        stepfit.fit_path(states[:5], inputs[:4], bits[:4], REFERENCE)


def test_no_movement_fails():
    states, inputs, bits = record(0.99, 0.5, 0.5)
    with pytest.raises(ValueError):
        stepfit.fit_path(np.zeros_like(states), inputs, bits, REFERENCE)


def test_one_amplitude_per_bit_fails():
    states, inputs, bits = record(0.99, 0.5, 0.5)
    with pytest.raises(ValueError, match="two input amplitudes"):
        stepfit.fit_path(states, np.where(bits > 0, -0.3, 0.3), bits, REFERENCE)


def test_one_bit_level_fails():
    states, inputs, bits = record(0.99, 0.5, 0.5)
    with pytest.raises(ValueError):
        stepfit.fit_path(states, inputs, np.ones_like(bits), REFERENCE)


@pytest.mark.parametrize("change", ["length", "bit", "reference"])
def test_garbled_record_fails(change):
    states, inputs, bits = record(0.99, 0.5, 0.5)
    reference = REFERENCE
    if change == "length":
        inputs = inputs[:-1]
    elif change == "bit":
        bits = bits.astype(float)
        bits[3] = 0.5
    else:
        reference = 0.0
    with pytest.raises(ValueError):
        stepfit.fit_path(states, inputs, bits, reference)


def test_pole_at_codes_interpolates_and_extends():
    estimate = stepfit.pole_at_codes([0, 7, 15], [0.96, 0.995, 1.035], [0, 3.5, 7, 11, 15, 16])
    assert estimate == pytest.approx([0.96, 0.9775, 0.995, 1.015, 1.035, 1.04])
    below = stepfit.pole_at_codes([6, 7], [0.985, 0.99], [0, 8])
    assert below == pytest.approx([0.955, 0.995])


def test_pole_at_codes_trim_that_does_not_act():
    # a trim bank on the wrong plate leaves the pole where code 0 has it
    codes, poles = [7, 11, 13], [0.9681, 0.9679, 0.9683]
    with pytest.raises(ValueError, match="does not rise"):
        stepfit.pole_at_codes(codes, poles)
    estimate = stepfit.pole_at_codes(codes, poles, [7, 9, 15], rising=False)
    assert estimate == pytest.approx([0.9681, 0.9680, 0.9687])
    falling = stepfit.pole_at_codes([3, 7, 11], [1.02, 1.004, 0.9925], [0, 15], rising=False)
    assert falling == pytest.approx([1.032, 0.981])


@pytest.mark.parametrize("codes,poles,expected", [
    ([0, 7, 15], [0.96, 0.995, 1.035], 7),
    ([15, 7, 0], [1.035, 0.995, 0.96], 7),
    ([5, 9], [0.983, 1.003], 7),
    ([9, 5], [1.003, 0.983], 7),
    ([6, 7], [0.985, 0.99], 8),
    ([7, 8], [1.01, 1.015], 4),
])
def test_window_code(codes, poles, expected):
    assert stepfit.window_code(codes, poles) == expected


def test_window_code_out_of_reach():
    assert stepfit.window_code([0, 15], [0.90, 0.97]) is None
    assert stepfit.window_code([0, 15], [1.02, 1.09]) is None


@pytest.mark.parametrize("codes,poles", [
    ([7], [0.99]),
    ([0, 7], [0.99, np.nan]),
    ([0, 7, 7], [0.95, 0.99, 0.99]),
    ([0, 7], [0.99, 0.95]),
    ([0, 7, 15], [0.96, 0.99]),
])
def test_window_code_garbled(codes, poles):
    with pytest.raises(ValueError):
        stepfit.window_code(codes, poles)


def waveforms(states, inputs, bits, vdd=1.2, period=125e-9, step=0.1e-9):
    """Square phases and held levels around a known record; transfer k runs in period k + 1."""
    time = np.arange(0, (len(states) + 1.5) * period, step)
    cycle = np.floor(time / period).astype(int)
    phase = time / period - cycle
    sampling = np.where((phase > 0.02) & (phase < 0.48), vdd, 0.0)
    transfer = np.where((phase > 0.52) & (phase < 0.98), vdd, 0.0)
    # the state held through cycle k is states[k - 1]; the input and bit of transfer k are held in cycle k + 1
    index = np.clip(cycle - 1, 0, len(states) - 1)
    state = np.asarray(states)[index]
    held = np.clip(cycle - 1, 0, len(inputs) - 1)
    return (time, state, np.asarray(inputs)[held], np.where(np.asarray(bits)[held] > 0, vdd, 0.0),
            sampling, transfer)


def test_sample_transfers_reads_a_known_record():
    states, inputs, bits = record(0.99, 0.486, 0.478, transfers=3)
    time, state, x, bit, sampling, transfer = waveforms(states, inputs, bits)
    got = stepfit.sample_transfers(time, state, x, bit, sampling, transfer, 1.2, 100e-9, len(inputs))
    assert got[0] == pytest.approx(states)
    assert got[1] == pytest.approx(inputs)
    assert list(got[2]) == list(bits)


def test_sample_transfers_fails_on_short_or_garbled_waveforms():
    states, inputs, bits = record(0.99, 0.486, 0.478, transfers=3)
    time, state, x, bit, sampling, transfer = waveforms(states, inputs, bits)
    with pytest.raises(ValueError, match="sampling edges"):
        stepfit.sample_transfers(time, state, x, bit, sampling, transfer, 1.2, 100e-9, len(inputs) + 5)
    with pytest.raises(ValueError, match="transfer ends"):
        stepfit.sample_transfers(time, state, x, bit, sampling, np.zeros_like(transfer), 1.2, 100e-9,
                                 len(inputs))
    with pytest.raises(ValueError, match="between logic levels"):
        stepfit.sample_transfers(time, state, x, np.full_like(bit, 0.6), sampling, transfer, 1.2, 100e-9,
                                 len(inputs))


@pytest.mark.parametrize("untrimmed,expected", [
    (0.9923, [8, 9]),
    (0.985, [10, 11]),
    (0.9995, [8]),
    (1.0001, [6]),
    (1.004, [6]),
    (0.94, [15]),
    (1.06, [0]),
])
def test_edge_codes(untrimmed, expected):
    assert stepfit.edge_codes(untrimmed, 0.0044) == expected


@pytest.mark.parametrize("value", [np.nan, -0.0044, 0.0])
def test_edge_codes_garbled(value):
    with pytest.raises(ValueError):
        stepfit.edge_codes(0.99, value)
