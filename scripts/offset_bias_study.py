#!/usr/bin/env python3
"""How a path's offset biases its bits over the trim capture's large tone, and how many parts of the
circuit's offset spread the bit-density limit refuses (model parts, outside CI)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trestle import model, trim  # noqa: E402

REFERENCE = 0.5   # VREFP - VREFN at the test condition, V
GAIN = 0.485      # path gain g from the step bench at tt


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", type=int, default=600)
    parser.add_argument("--offset-mean-mv", type=float, default=-3.0, help="nominal path offset, mV")
    parser.add_argument("--offset-sigma-mv", type=float, default=12.3, help="path offset over mismatch, mV rms")
    parser.add_argument("--noise", type=float, default=-58.7, help="in-band input-referred noise, dBFS")
    parser.add_argument("--seed", type=int, default=7)
    args = parser.parse_args()

    # an offset o (V) moves the DAC levels apart: d(+1) = 1 + o / (g ref), d(-1) = 1 - o / (g ref)
    per_mv = 1e-3 / (REFERENCE * GAIN)
    rng = np.random.default_rng(args.seed)
    offsets, means = [], []
    chunk = 50
    for start in range(0, args.parts, chunk):
        count = min(chunk, args.parts - start)
        offset = rng.normal(args.offset_mean_mv, args.offset_sigma_mv, size=(count, 2))
        crossing = rng.uniform(4, 11, size=(count, 2))
        poles = 1.0 + (np.arange(trim.CODES)[None, None, :] - crossing[:, :, None]) * 0.0044
        shift = np.broadcast_to((offset * per_mv)[:, :, None], poles.shape)
        bits = trim.model_bits(poles, args.seed + start, gain=model.GAIN, dac_high=1 + shift, dac_low=1 - shift,
                               clip=1.81, noise_rms=trim.noise_rms(args.noise),
                               burst_phase=trim.worst_burst_phase())
        large = slice(trim.BURST + trim.SETTLE + trim.SMALL, trim.PATH_SAMPLES)
        for lane, path in enumerate(trim.PATHS):
            # path A on the even bits of the capture, path B on the odd ones
            values = 2.0 * bits[:, :, lane::2][:, :, large] - 1.0
            means.append(values.mean(axis=(1, 2)))
            offsets.append(offset[:, lane])
    means = np.stack([np.concatenate(means[0::2]), np.concatenate(means[1::2])], axis=1)
    offsets = np.stack([np.concatenate(offsets[0::2]), np.concatenate(offsets[1::2])], axis=1)
    slope, intercept = np.polyfit(offsets.ravel(), means.ravel(), 1)
    scatter = float(np.std(means.ravel() - (slope * offsets.ravel() + intercept)))
    print(f"# {args.parts} model parts, path offsets {args.offset_mean_mv:+.1f} mV +/- {args.offset_sigma_mv:.1f} "
          f"mV rms, {args.noise:.1f} dBFS of noise, poles crossing 1 between codes 4 and 11")
    print(f"bias_per_mv = {slope:.5f}")
    print(f"bias_scatter = {scatter:.4f}")
    spread = float(np.hypot(slope * args.offset_sigma_mv, scatter))
    centre = slope * args.offset_mean_mv + intercept
    print(f"bias_centre = {centre:+.4f}")
    print(f"bias_sigma = {spread:.4f}")
    worst = np.max(np.abs(means), axis=1)
    for limit in sorted({0.1, 0.15, trim.MEAN_LIMIT}):
        print(f"limit {limit:g}: {np.sum(worst > limit)} of {args.parts} parts refused, "
              f"{(limit - abs(centre)) / spread:.2f} sigma of the bias spread")


if __name__ == "__main__":
    main()
