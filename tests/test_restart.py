import numpy as np
import pytest

from trestle import restart

CASES = "tests/cases"
PERIOD = 62.5e-9
FIRST_EDGE = 20e-9


def test_checkpoints_sit_a_quarter_period_before_an_edge():
    times = restart.checkpoint_times(FIRST_EDGE, PERIOD, 16, 34e-6)
    assert times[0] == pytest.approx(FIRST_EDGE + 15.75 * PERIOD)
    assert np.diff(times) == pytest.approx(16 * PERIOD)
    phase = ((np.array(times) - FIRST_EDGE) / PERIOD) % 1
    assert phase == pytest.approx(0.75)
    assert times[-1] <= 34e-6 - PERIOD
    assert times[-1] + 16 * PERIOD > 34e-6 - PERIOD


def test_checkpoint_spacing_below_a_period_fails():
    with pytest.raises(ValueError):
        restart.checkpoint_times(FIRST_EDGE, PERIOD, 0, 34e-6)


def test_read_state():
    time, nodes = restart.read_state(f"{CASES}/state_checkpoint.ic")
    assert time == pytest.approx(1.00438e-6)
    assert nodes["xdut.outpa"] == pytest.approx(0.712345)
    assert nodes["xdut.xpatha.xota.tail"] == pytest.approx(3.6801e-4)
    assert len(nodes) == 5


def test_state_with_nan_fails():
    with pytest.raises(ValueError, match="not finite"):
        restart.read_state(f"{CASES}/state_nan.ic")
    assert not restart.state_is_at(f"{CASES}/state_nan.ic", 6.77012e-6)


@pytest.mark.parametrize("text", [
    "",
    ".ic v(a) = 1\n",
    "* Recorded at simulation time: 1e-6\n",
    "* Recorded at simulation time: 1e-6\n.ic v(a) = 1\nv(b) 2\n",
    "* Recorded at simulation time: 1e-6\n.ic v(a) = one\n",
    "* Recorded at simulation time: later\n.ic v(a) = 1\n",
])
def test_garbled_state_fails(tmp_path, text):
    path = tmp_path / "state.ic"
    path.write_text(text)
    with pytest.raises(ValueError):
        restart.read_state(path)
    assert not restart.state_is_at(path, 1e-6)


def test_missing_state_fails(tmp_path):
    with pytest.raises(OSError):
        restart.read_state(tmp_path / "none.ic")
    assert not restart.state_is_at(tmp_path / "none.ic", 1e-6)


def test_state_is_at_its_own_time_only():
    path = f"{CASES}/state_checkpoint.ic"
    assert restart.state_is_at(path, 1.00438e-6)
    assert not restart.state_is_at(path, 1.00438e-6 + PERIOD)
    assert not restart.state_is_at(path, 0.5 * 1.00438e-6)


def test_pulse_keeps_its_edges():
    start = FIRST_EDGE + 15.75 * PERIOD
    delay = restart.pulse_delay(FIRST_EDGE, PERIOD, start)
    assert delay == pytest.approx(0.25 * PERIOD)
    # the first edge of the restarted source lands on an edge of the original
    assert ((start + delay - FIRST_EDGE) / PERIOD) % 1 == pytest.approx(0, abs=1e-9)


def test_sine_continues():
    frequency, phase, start = 4.0113e6, 30.0, 7.31e-6
    shifted = restart.sine_phase_deg(phase, frequency, start)
    t = np.linspace(0, 1e-6, 101)
    original = np.sin(2 * np.pi * frequency * (t + start) + np.radians(phase))
    restarted = np.sin(2 * np.pi * frequency * t + np.radians(shifted))
    assert restarted == pytest.approx(original, abs=1e-9)
    wrong_sign = np.sin(2 * np.pi * frequency * t + np.radians(phase - 360 * frequency * start))
    assert not np.allclose(wrong_sign, original, atol=1e-3)


def piece(times, level):
    times = np.asarray(times, dtype=float)
    return {"time": times, "v(a)": np.full(len(times), level)}


def test_stitch_joins_pieces_on_absolute_time():
    first = piece([0, 1, 2, 3], 1.0)
    second = piece([0, 1, 2], 2.0)
    joined = restart.stitch([(0, 2, first), (2, 4, second)])
    assert list(joined["time"]) == [0, 1, 2, 3, 4]
    assert list(joined["v(a)"]) == [1, 1, 1, 2, 2]


def test_stitch_drops_the_restart_operating_point():
    first = piece([0, 1e-9, 2e-9], 1.0)
    # the restart's first row lands a rounding error after the checkpoint
    second = {"time": np.array([1e-18, 1e-9]), "v(a)": np.array([0.0, 2.0])}
    joined = restart.stitch([(0, 2e-9, first), (2e-9, 3e-9, second)])
    assert joined["time"] == pytest.approx([0, 1e-9, 2e-9, 3e-9], abs=1e-21)
    assert list(joined["v(a)"]) == [1, 1, 1, 2]


def test_stitch_refuses_mismatched_or_empty_pieces():
    with pytest.raises(ValueError):
        restart.stitch([])
    other = {"time": np.array([0.0, 1.0]), "v(b)": np.zeros(2)}
    with pytest.raises(ValueError):
        restart.stitch([(0, 1, piece([0, 1], 1.0)), (1, 2, other)])
    with pytest.raises(ValueError):
        restart.stitch([(0, 2, piece([0, 1, 2], 1.0)), (1, 2, piece([0, 1], 2.0))])


def test_path_start_puts_the_state_between_the_outputs():
    entries = restart.path_start("xdut.xpatha.", "xdut.outpa", "xdut.outna", 0.6, 0.35, state=0.2)
    assert entries[:2] == ["v(xdut.outpa)=0.7", "v(xdut.outna)=0.5"]
    assert "v(xdut.xpatha.xota.cmc)=0.35" in entries
    assert "v(xdut.xpatha.vgp)=0.35" in entries and "v(xdut.xpatha.vgn)=0.35" in entries


def test_path_start_needs_a_dotted_prefix():
    with pytest.raises(ValueError):
        restart.path_start("xdut.xpatha", "outp", "outn", 0.6, 0.35)
