"""Reading ngspice waveforms and the modulator's figures from them."""

import numpy as np


def read_wrdata(path, names):
    """Columns of a file written by wrdata with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name (and 'time') to an array.
    """
    with open(path) as handle:
        header = handle.readline().split()
        if not header:
            raise ValueError(f"{path}: empty file")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise ValueError(f"{path}:{number}: unparsed line") from None
    data = np.array(rows)
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two rows")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite values")
    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    columns["time"] = data[:, 0]
    if np.any(np.diff(columns["time"]) < 0):
        raise ValueError(f"{path}: time runs backwards")
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise ValueError(f"{path}: no column for {', '.join(missing)}")
    return {name: columns[name.lower()] for name in list(names) + ["time"]}


def read_printed_vector(path):
    """Values of a vector that ngspice printed to a file, one indexed row each."""
    values = []
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) == 2 and fields[0].isdigit():
                if int(fields[0]) != len(values):
                    raise ValueError(f"{path}: row {fields[0]} out of order")
                values.append(float(fields[1]))
    if not values:
        raise ValueError(f"{path}: no values")
    return np.array(values)


def logic_level(values, vdd, name):
    """Map voltages to 0/1; a level within the middle 60% of the supply is refused."""
    values = np.asarray(values, dtype=float)
    undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if np.any(undecided):
        raise ValueError(f"{name}: {np.count_nonzero(undecided)} samples between logic levels")
    return (values >= 0.5 * vdd).astype(int)


def interleaved_bits(time, path_a, path_b, phase, edges, vdd, delay):
    """The full-rate bitstream (+1/-1) in the order that DPHASE gives.

    At each rising CLK edge plus delay, DPHASE high means path A's bit is the
    newest, so the sample comes from DOUTA; otherwise from DOUTB.
    """
    at = np.asarray(edges, dtype=float) + delay
    if at[0] < time[0] or at[-1] > time[-1]:
        raise ValueError("sampling times fall outside the waveform")
    newest_a = logic_level(np.interp(at, time, phase), vdd, "DPHASE")
    if np.any(newest_a[1:] == newest_a[:-1]):
        raise ValueError("DPHASE does not alternate from one CLK edge to the next")
    bit_a = logic_level(np.interp(at, time, path_a), vdd, "DOUTA")
    bit_b = logic_level(np.interp(at, time, path_b), vdd, "DOUTB")
    bits = np.where(newest_a == 1, bit_a, bit_b)
    return 2.0 * bits - 1.0, newest_a


def headroom(time, outputs, vdd, start, stop):
    """Least distance of any output from either rail inside [start, stop].

    Returns (volts, name of the output that comes closest).
    """
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise ValueError("no waveform points inside the record window")
    worst_name, worst = None, np.inf
    for name, values in outputs.items():
        window = np.asarray(values)[inside]
        distance = float(min(window.min(), vdd - window.max()))
        if distance < worst:
            worst_name, worst = name, distance
    if worst_name is None:
        raise ValueError("no outputs given")
    return worst, worst_name


def pin_power(time, pins, start, stop):
    """Mean power into each pin over [start, stop], in W.

    pins maps a name to (voltage, current into the pin) waveforms on `time`.
    """
    if not pins:
        raise ValueError("no supply or reference pins given")
    return {name: window_mean(time, np.asarray(volts, dtype=float) * np.asarray(amps, dtype=float), start, stop)
            for name, (volts, amps) in pins.items()}


def drawn_power(pin_watts):
    """Total power drawn from the pins, W.

    A pin that takes power back from the circuit (a reference sinking the
    current that another one sources) counts as zero, not as a credit.
    """
    if not pin_watts:
        raise ValueError("no pin powers given")
    total = sum(max(watts, 0.0) for watts in pin_watts.values())
    if not total > 0:
        raise ValueError("no pin draws power: the reading is zero or negative")
    return total


def window_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal, ends interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if not stop > start:
        raise ValueError("the averaging window is empty")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the averaging window reaches outside the waveform")
    if not np.all(np.isfinite(values)):
        raise ValueError("waveform holds NaN or infinite values")
    inside = (time > start) & (time < stop)
    points = np.concatenate([[start], time[inside], [stop]])
    levels = np.concatenate([[np.interp(start, time, values)], values[inside],
                             [np.interp(stop, time, values)]])
    return float(np.sum((levels[1:] + levels[:-1]) * np.diff(points)) / 2 / (stop - start))
