import numpy as np
import pytest

from trestle import waves


def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_wrdata(tmp_path):
    name = write(tmp_path / "w.txt", "time v(a) v(b)\n0 1 2\n1e-9 1.5 2.5\n")
    data = waves.read_wrdata(name, ["v(a)", "v(b)"])
    assert list(data["v(b)"]) == [2, 2.5]
    assert list(data["time"]) == [0, 1e-9]


@pytest.mark.parametrize("text", [
    "",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n1e-9\n",
    "time v(a)\n0 1\n1e-9 x\n",
    "time v(a)\n1e-9 1\n0 1\n",
    "time v(b)\n0 1\n1e-9 1\n",
    "time v(a)\n0 1\n1e-9 nan\n",
])
def test_garbled_wrdata_fails(tmp_path, text):
    with pytest.raises(ValueError):
        waves.read_wrdata(write(tmp_path / "w.txt", text), ["v(a)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        waves.read_wrdata(str(tmp_path / "none.txt"), ["v(a)"])


def clocked(vdd=1.2):
    period = 62.5e-9
    edges = np.arange(8) * period
    time = np.linspace(0, 8 * period, 4001)
    slot = np.floor(time / period).astype(int)
    phase = np.where(slot % 2 == 0, vdd, 0.0)
    path_a = np.where((slot // 2) % 2 == 0, vdd, 0.0)
    path_b = np.full_like(time, 0.0)
    return time, path_a, path_b, phase, edges


def test_interleaved_bits_follow_dphase():
    time, path_a, path_b, phase, edges = clocked()
    bits, newest_a = waves.interleaved_bits(time, path_a, path_b, phase, edges, 1.2, 30e-9)
    assert list(newest_a) == [1, 0, 1, 0, 1, 0, 1, 0]
    assert list(bits) == [1, -1, -1, -1, 1, -1, -1, -1]


def test_stuck_dphase_fails():
    time, path_a, path_b, phase, edges = clocked()
    with pytest.raises(ValueError):
        waves.interleaved_bits(time, path_a, path_b, np.full_like(time, 1.2), edges, 1.2, 30e-9)


def test_undecided_bit_fails():
    time, path_a, path_b, phase, edges = clocked()
    with pytest.raises(ValueError):
        waves.interleaved_bits(time, np.full_like(time, 0.6), path_b, phase, edges, 1.2, 30e-9)


@pytest.mark.parametrize("order", [("low", "high"), ("high", "low")])
def test_headroom_takes_the_worst_in_either_order(order):
    time = np.linspace(0, 1e-6, 101)
    waveforms = {"low": np.full(101, 0.6), "high": np.full(101, 0.6)}
    waveforms["low"][50] = 0.2
    waveforms["high"][60] = 1.05
    outputs = {name: waveforms[name] for name in order}
    volts, name = waves.headroom(time, outputs, 1.2, 0, 1e-6)
    assert name == "high"
    assert volts == pytest.approx(0.15)


def test_headroom_ignores_start_up():
    time = np.linspace(0, 1e-6, 101)
    out = np.full(101, 0.6)
    out[5] = 0.01
    assert waves.headroom(time, {"out": out}, 1.2, 0.2e-6, 1e-6)[0] == pytest.approx(0.6)
    with pytest.raises(ValueError):
        waves.headroom(time, {"out": out}, 1.2, 2e-6, 3e-6)


def test_pin_power():
    time = np.linspace(0, 1e-6, 101)
    pins = {"vdd": (np.full(101, 1.2), np.full(101, 100e-6)),
            "vrefn": (np.full(101, 0.35), np.where(time < 0.5e-6, 2e-6, -4e-6))}
    power = waves.pin_power(time, pins, 0, 1e-6)
    assert power["vdd"] == pytest.approx(1.2e-4)
    assert power["vrefn"] == pytest.approx(0.35 * -1e-6, rel=0.03)
    with pytest.raises(ValueError):
        waves.pin_power(time, {}, 0, 1e-6)
    with pytest.raises(ValueError):
        waves.pin_power(time, {"vdd": (np.full(101, 1.2), np.full(101, np.nan))}, 0, 1e-6)



@pytest.mark.parametrize("order", [("vdd", "vrefn"), ("vrefn", "vdd")])
def test_drawn_power_gives_no_credit_for_a_reversed_pin(order):
    watts = {"vdd": 120e-6, "vrefn": -3e-6}
    assert waves.drawn_power({name: watts[name] for name in order}) == pytest.approx(120e-6)
    assert waves.drawn_power({"vdd": 120e-6, "vrefp": 2e-6}) == pytest.approx(122e-6)


@pytest.mark.parametrize("watts", [{}, {"vdd": 0.0}, {"vdd": -1e-6, "vrefn": 0.0}])
def test_drawn_power_refuses_nothing_drawn(watts):
    with pytest.raises(ValueError):
        waves.drawn_power(watts)


PRINTED = """                             * path_step
--------------------------------------------------------------------------------
Index   states
--------------------------------------------------------------------------------
0\t2.985000e-01\t
1\t-5.985000e-01\t
2\t8.985000e-01\t
"""


def test_read_printed_vector(tmp_path):
    values = waves.read_printed_vector(write(tmp_path / "s.txt", PRINTED))
    assert list(values) == [0.2985, -0.5985, 0.8985]


@pytest.mark.parametrize("text", [PRINTED.replace("1\t", "3\t"), "Index states\n", PRINTED.replace("8.985", "x")])
def test_garbled_printed_vector_fails(tmp_path, text):
    with pytest.raises(ValueError):
        waves.read_printed_vector(write(tmp_path / "s.txt", text))


@pytest.mark.parametrize("window, expected", [((0.25, 0.75), 0.5), ((0.0, 0.5), 0.25), ((0.5, 1.0), 0.75)])
def test_window_mean_of_a_ramp(window, expected):
    time = np.linspace(0, 1, 11)
    assert waves.window_mean(time, time, *window) == pytest.approx(expected)


def test_window_mean_of_a_step_weights_time():
    time = np.array([0.0, 0.1, 0.1000001, 1.0])
    values = np.array([3.0, 3.0, 1.0, 1.0])
    assert waves.window_mean(time, values, 0, 1) == pytest.approx(1.2, abs=1e-5)


@pytest.mark.parametrize("window", [(0.5, 0.5), (0.6, 0.4), (-0.1, 0.5), (0.5, 1.1)])
def test_window_mean_refuses_a_bad_window(window):
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        waves.window_mean(time, time, *window)


def test_window_mean_refuses_nan():
    time = np.linspace(0, 1, 11)
    values = time.copy()
    values[4] = np.nan
    with pytest.raises(ValueError):
        waves.window_mean(time, values, 0, 1)
