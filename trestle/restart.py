"""Checkpoints of a long transient, and restarts from them.

ngspice can lose a long record to a NaN solution that it then reuses at every
smaller step. The record is therefore run with a checkpoint at fixed times:
each checkpoint writes every node voltage (wrnodev), and a run that stops is
continued from its last good checkpoint by a new run whose sources are shifted
in time and whose nodes start from that state through .ic.
"""

import re

import numpy as np

RECORDED_AT = re.compile(r"(?m)^\*\s*Recorded at simulation time:\s*(\S+)")
IC_LINE = re.compile(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)
# wrnodev prints six significant digits
TIME_TOLERANCE = 1e-5
SAME_INSTANT = 1e-15


def checkpoint_times(first_edge, period, every, stop, lead=0.25):
    """Checkpoints every `every` clock periods, a quarter period before a rising edge.

    A quarter period before a rising edge the clock is low and every phase has
    been steady for most of a period, so nothing switches across a restart.
    The last checkpoint lies at least one period before stop.
    """
    if every < 1 or period <= 0:
        raise ValueError("checkpoint spacing must be at least one clock period")
    times = []
    edge = every
    while True:
        at = first_edge + (edge - lead) * period
        if at > stop - period:
            return times
        times.append(at)
        edge += every


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise ValueError(f"{what}: unreadable number {text!r}") from None


def read_state(path):
    """Node voltages of a wrnodev file and the time it was written at.

    Returns (time, {node: volts}); a missing time stamp, an unparsed line, a
    non-finite value or an empty file is an error.
    """
    with open(path) as handle:
        text = handle.read()
    stamp = RECORDED_AT.search(text)
    if not stamp:
        raise ValueError(f"{path}: no 'Recorded at simulation time' line")
    time = _number(stamp.group(1), f"{path}: time stamp")
    nodes = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        match = IC_LINE.match(line.strip())
        if not match:
            raise ValueError(f"{path}:{number}: unparsed line")
        volts = _number(match.group(2), f"{path}:{number}: {match.group(1)}")
        if not np.isfinite(volts):
            raise ValueError(f"{path}:{number}: {match.group(1)} is not finite")
        nodes[match.group(1)] = volts
    if not nodes:
        raise ValueError(f"{path}: no node voltages")
    return time, nodes


def state_is_at(path, time):
    """True if the wrnodev file holds a finite state written at `time`."""
    try:
        written, _ = read_state(path)
    except (OSError, ValueError):
        return False
    return abs(written - time) <= TIME_TOLERANCE * max(abs(time), 1e-12)


def pulse_delay(first_edge, period, start):
    """Delay of a PULSE source restarted at `start` so its edges stay where they were."""
    return (first_edge - start) % period


def sine_phase_deg(phase_deg, frequency, start):
    """Phase of a SIN source restarted at `start` that continues the same sine."""
    return (phase_deg + 360.0 * frequency * start) % 360.0


def stitch(pieces):
    """Join waveform pieces into one record on the absolute time axis.

    Each piece is (start, end, data), where data maps names to arrays and
    data["time"] runs from 0 at `start`. Rows after `end` are dropped, and so
    are a piece's rows at or within SAME_INSTANT of the previous piece's last
    time: a restart's first row is its operating point, where the .ic clamps
    carry the node currents and every source reads 0 A.
    """
    if not pieces:
        raise ValueError("no waveform pieces")
    names = list(pieces[0][2])
    joined = {name: [] for name in names}
    last = -np.inf
    for start, end, data in pieces:
        if sorted(data) != sorted(names):
            raise ValueError("waveform pieces hold different signals")
        absolute = np.asarray(data["time"]) + start
        keep = (absolute > last + SAME_INSTANT) & (absolute <= end + SAME_INSTANT)
        if not np.any(keep):
            raise ValueError(f"the piece from {start:g} s adds no points")
        for name in names:
            values = absolute if name == "time" else np.asarray(data[name])
            joined[name].append(values[keep])
        last = absolute[keep][-1]
    return {name: np.concatenate(parts) for name, parts in joined.items()}


def path_start(prefix, outp, outn, vcm, vcmi, state=0.0):
    """.ic entries that give one path's static operating point a defined start.

    In a static phase the switched-capacitor common-mode loop has no DC level:
    its CMFB node, the virtual grounds and the outputs hang on capacitors, and
    the solver found the railed solution (outputs near the supply) or none.
    The outputs `outp` and `outn` start at vcm with `state` volts between them,
    the virtual grounds and the CMFB node at vcmi, where the loop settles.
    Recovery from a railed CMFB node is the ota_recover bench's case.
    `prefix` is the path instance with its dot, for example "xdut.xpatha.".
    """
    if not prefix.endswith("."):
        raise ValueError(f"path prefix {prefix!r} must end with a dot")
    return [f"v({outp})={vcm + state / 2:.6g}", f"v({outn})={vcm - state / 2:.6g}",
            f"v({prefix}vgp)={vcmi:.6g}", f"v({prefix}vgn)={vcmi:.6g}",
            f"v({prefix}xota.cmc)={vcmi:.6g}"]
