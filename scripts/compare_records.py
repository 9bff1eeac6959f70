#!/usr/bin/env python3
"""Compare two modulator records bit by bit (bits.npy and outputs.npy of each folder)."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trestle import spectrum  # noqa: E402


def load(folder):
    bits = np.load(Path(folder) / "bits.npy")
    outputs = np.load(Path(folder) / "outputs.npy")
    if bits.ndim != 1 or outputs.shape != (4, len(bits)):
        sys.exit(f"compare_records: {folder} holds records of unexpected shape")
    return bits, outputs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("first")
    parser.add_argument("second")
    parser.add_argument("--frequency", type=float, default=4.0113e6)
    args = parser.parse_args()

    first_bits, first_outputs = load(args.first)
    second_bits, second_outputs = load(args.second)
    if len(first_bits) != len(second_bits):
        sys.exit(f"compare_records: {len(first_bits)} against {len(second_bits)} samples")
    differ = np.flatnonzero(first_bits != second_bits)
    print(f"samples = {len(first_bits)}")
    print(f"differing_bits = {len(differ)}")
    if len(differ):
        print(f"first_differing_sample = {differ[0]}")
    same_until = differ[0] if len(differ) else len(first_bits)
    gap = np.abs(first_outputs[:, :same_until] - second_outputs[:, :same_until])
    print(f"output_difference_max_uv = {gap.max() * 1e6:.2f}")
    for name, bits in (("first", first_bits), ("second", second_bits)):
        print(f"sndr_{name}_db = {spectrum.sndr(bits, args.frequency)['sndr_db']:.2f}")
    return 1 if len(differ) else 0


if __name__ == "__main__":
    sys.exit(main())
