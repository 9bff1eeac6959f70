from types import SimpleNamespace

import pytest

from trestle import parameters, stepfit

REFERENCE = 0.5
INPUTS = SimpleNamespace(h_a=1.0 + 0.001j, h_b=0.999 + 0.0j, a3_a=0.002, a3_b=0.001)
ESTIMATE = SimpleNamespace(total=1e-9, clip_ref=1.8)


def fit(gain, pole, dac=1.004):
    level = gain * dac * REFERENCE
    return stepfit.PathFit(gain=gain, pole=pole, dac_gain=gain * dac, offset=0.0,
                           level_high=level, level_low=-level, rms=0.0)


def test_paths_by_code_draws_the_pole_through_the_stepped_codes():
    fits = {"a": {4: fit(0.4850, 0.9869), 7: fit(0.4845, 1.0001)},
            "b": {7: fit(0.4852, 1.0002), 9: fit(0.4849, 1.0090)}}
    part = parameters.paths_by_code(fits, REFERENCE, INPUTS, ESTIMATE)
    assert [params.pole for params in part["a"]][4:8] == pytest.approx([0.9869, 0.9913, 0.9957, 1.0001])
    assert part["a"][0].pole == pytest.approx(0.9869 - 4 * 0.0044)
    assert part["b"][15].pole == pytest.approx(1.0090 + 6 * 0.0044)
    # g from the nearest stepped code, the lower one on a tie
    assert part["a"][5].gain == pytest.approx(0.4850)
    assert part["a"][6].gain == pytest.approx(0.4845)
    assert part["b"][8].gain == pytest.approx(0.4852)
    assert part["b"][15].gain == pytest.approx(0.4849)
    # each path keeps its own input network, the clip and the noise
    assert part["a"][3].input_gain == INPUTS.h_a
    assert part["b"][3].input_gain == INPUTS.h_b
    assert {params.clip for params in part["a"] + part["b"]} == {1.8}
    assert all(params.noise_rms > 0 for params in part["a"] + part["b"])


def test_paths_by_code_keeps_a_trim_that_does_not_act():
    flat = {7: fit(0.4845, 0.9381), 11: fit(0.4845, 0.9379), 13: fit(0.4845, 0.9380)}
    part = parameters.paths_by_code({"a": flat, "b": flat}, REFERENCE, INPUTS, ESTIMATE)
    assert max(params.pole for params in part["a"]) < 0.95


def test_paths_by_code_needs_two_stepped_codes_a_path():
    fits = {"a": {7: fit(0.4845, 1.0001)}, "b": {7: fit(0.4852, 1.0002), 9: fit(0.4849, 1.0090)}}
    with pytest.raises(ValueError):
        parameters.paths_by_code(fits, REFERENCE, INPUTS, ESTIMATE)
