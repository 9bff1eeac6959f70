import numpy as np
import pytest

from trestle import loop, stepfit


def states(pole, gain, step, n=12, start=0.0):
    s = [start]
    for _ in range(n):
        s.append(loop.path_update(s[-1], -step, 0.0, pole, gain))
    return np.array(s)


@pytest.mark.parametrize("pole,gain", [(0.995, 0.5), (1.0, 0.48), (0.97, 0.52), (1.01, 0.5)])
def test_known_gain_and_pole(pole, gain):
    g, p = stepfit.fit_path(states(pole, gain, 0.8), 0.8)
    assert p == pytest.approx(pole, abs=1e-9)
    assert g == pytest.approx(gain, abs=1e-9)


def test_factor_of_two_and_sign_are_seen():
    g, p = stepfit.fit_path(states(0.99, 0.5, 0.8), 0.4)
    assert g == pytest.approx(1.0, abs=1e-9)
    g, p = stepfit.fit_path(-states(0.99, 0.5, 0.8), 0.8)
    assert g == pytest.approx(-0.5, abs=1e-9)
    assert p == pytest.approx(0.99, abs=1e-9)


@pytest.mark.parametrize("record,step", [
    ([0.1, 0.2], 0.8),
    ([0.0] * 8, 0.8),
    ([0.1, np.nan, 0.1, 0.2, 0.3], 0.8),
    ([0.1, 0.3, 0.1, 0.3, 0.1], 0.0),
])
def test_bad_record_fails(record, step):
    with pytest.raises(ValueError):
        stepfit.fit_path(record, step)
