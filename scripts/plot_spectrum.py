#!/usr/bin/env python3
"""Output spectrum of a modulator record (bits.npy) as a small PNG."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trestle import spectrum  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bits")
    parser.add_argument("png")
    parser.add_argument("--title", default="")
    parser.add_argument("--frequency", type=float, default=4.0113e6)
    args = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    bits = np.load(args.bits)
    reading = spectrum.sndr(bits, args.frequency)
    window = spectrum.blackman_harris(len(bits))
    power = np.abs(np.fft.rfft(window * bits)) ** 2 / np.sum(window) ** 2 * 4
    freqs = np.fft.rfftfreq(len(bits), 1 / 16e6)

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    axes.plot(freqs / 1e6, 10 * np.log10(power + 1e-20), lw=0.8)
    axes.axvspan(3.95, 4.05, color="tab:green", alpha=0.2, label="100 kHz band")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("dBFS")
    axes.set_ylim(-80, 5)
    axes.set_title(f"{args.title} SNDR {reading['sndr_db']:.1f} dB, tone {reading['tone_dbfs']:.1f} dBFS",
                   fontsize=9)
    axes.legend(fontsize=8, loc="lower left")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)


if __name__ == "__main__":
    main()
