#!/usr/bin/env python3
"""Gain, phase, skew and third-order term of both paths' input networks at the test tone."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trestle import tracking  # noqa: E402
from trestle.bench import corner_value, report_cpu  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, default=4.0113e6)
    parser.add_argument("--options", default=tracking.OPTIONS)
    parser.add_argument("--max-step", type=float, default=tracking.MAX_STEP)
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        result = tracking.run(folder, corner_value("vdd"), corner_value("vcm"), corner_value("vrefp"),
                              corner_value("vrefn"), args.frequency, args.options, args.max_step)
    except (RuntimeError, ValueError, OSError) as error:
        report_cpu()
        sys.exit(f"tracking: {error}")

    for line in tracking.report(result):
        print(line)
    report_cpu()


if __name__ == "__main__":
    main()
