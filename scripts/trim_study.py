#!/usr/bin/env python3
"""The production trim on many model parts at each noise level: where the picked poles land, and the refusals."""

import argparse
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trestle import trim  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parts", type=int, default=500, help="model parts at each noise level")
    parser.add_argument("--noise", type=float, nargs="+", default=[-70.0, -65.0, -58.0],
                        help="in-band input-referred thermal noise, dBFS")
    parser.add_argument("--seed", type=int, default=20261221)
    args = parser.parse_args()

    print(f"# {args.parts} model parts a noise level: untrimmed pole at code 7 from 0.985 to 1.015, "
          f"LSB 0.43% to 0.45%, DAC levels 1.000 to 1.008, clip 1.5 to 2.1, random start states;")
    print("# burst at a random phase on one part in three and at path A's or path B's worst phase on the others")
    print("# noise in dBFS: white input-referred noise in the 100 kHz band against a full-scale sine")
    started = time.process_time()
    for index, noise_dbfs in enumerate(args.noise):
        before = time.process_time()
        result = trim.study(args.parts, noise_dbfs, args.seed + index)
        poles = result.picked_poles
        refused = sum(result.refusals.values())
        print(f"noise {noise_dbfs:g} dBFS: {result.parts} parts, {result.picks} picks, "
              f"in [{trim.WINDOW[0]}, {trim.WINDOW[1]}] {100 * result.in_window:.2f}%, "
              f"picked poles {poles.min():.5f} to {poles.max():.5f}, "
              f"at the highest code under 1 {100 * result.on_edge:.2f}%, "
              f"paths apart by more than 0.005 {100 * result.apart:.2f}%, "
              f"refused {refused}{' ' + str(result.refusals) if refused else ''}, "
              f"cpu_s {time.process_time() - before:.1f}")
    print(f"cpu_s = {time.process_time() - started:.1f}")


if __name__ == "__main__":
    main()
