"""The whole-modulator record against the model: tone agreement, and g, p and d fitted from the record."""

import numpy as np

from trestle import spectrum, stepfit

# A model run started this many samples ahead of a record's first sample
# matches it bit for bit when the alignment is right.
ALIGNMENT_SPAN = 4
ALIGNMENT_BITS = 64


def tone_error_db(record_bits, model_bits, frequency):
    """Demodulated tone of the model minus that of the record, dB, both read as the modulator bench reads them."""
    record = np.asarray(record_bits, dtype=float)
    model = np.asarray(model_bits, dtype=float)
    if record.shape != model.shape:
        raise ValueError(f"the record has {record.shape} bits and the model {model.shape}")
    return spectrum.sndr(model, frequency)["tone_dbfs"] - spectrum.sndr(record, frequency)["tone_dbfs"]


def match_shift(record_bits, model_bits, nominal, span=ALIGNMENT_SPAN, length=ALIGNMENT_BITS):
    """Agreement of the record's first bits with the model's at shifts around `nominal`.

    model_bits[nominal + i] is taken to be the model's bit for record bit i.
    Returns (best shift, {shift: share of equal bits}).
    """
    record = np.asarray(record_bits, dtype=float)[:length]
    model = np.asarray(model_bits, dtype=float)
    if len(record) < length:
        raise ValueError(f"the record holds {len(record)} bits, {length} are compared")
    shares = {}
    for shift in range(nominal - span, nominal + span + 1):
        if shift < 0 or shift + length > len(model):
            continue
        shares[shift] = float(np.mean(model[shift:shift + length] == record))
    if not shares:
        raise ValueError("the model run does not cover the record at any shift")
    return max(shares, key=shares.get), shares


def path_transfers(states, inputs, bits, newest_a, path):
    """One path's transfers from a record read at its CLK edges.

    states: the path's differential output just before each edge (V);
    inputs: the differential input at each edge (V); bits: the interleaved
    bits (+1/-1); newest_a: 1 where path A's bit is the newest at an edge.
    A path samples at the edges where the other path's bit is the newest, and
    its transfer after such an edge takes the bit that was newest one edge
    before. Returns (states, inputs, bits) for stepfit.fit_path.
    """
    states = np.asarray(states, dtype=float)
    inputs = np.asarray(inputs, dtype=float)
    bits = np.asarray(bits, dtype=float)
    newest_a = np.asarray(newest_a)
    if not (len(states) == len(inputs) == len(bits) == len(newest_a)):
        raise ValueError("states, inputs, bits and DPHASE must have one value an edge")
    if np.any(newest_a[1:] == newest_a[:-1]):
        raise ValueError("DPHASE does not alternate")
    own = 0 if path == "a" else 1
    edges = np.nonzero(newest_a == own)[0]
    edges = edges[edges >= 1]
    if len(edges) < 8:
        raise ValueError(f"path {path.upper()} has {len(edges)} sampling edges in the record")
    return states[edges], inputs[edges[:-1]], bits[edges[:-1] - 1]


def record_fits(outputs, inputs, bits, newest_a, reference):
    """g, p and the DAC levels of both paths fitted from the record at its sampling instants.

    outputs maps 'a' and 'b' to the differential path outputs just before each edge.
    """
    fits = {}
    for path in "ab":
        fits[path] = stepfit.fit_path(*path_transfers(outputs[path], inputs, bits, newest_a, path), reference)
    return fits
