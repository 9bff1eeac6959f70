#!/usr/bin/env python3
"""Input-referred noise of one path and the OTA's output range, at one corner."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trestle import noise  # noqa: E402
from trestle.bench import corner_value, report_cpu  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, default=7, help="trim code of both C2 banks")
    args = parser.parse_args()

    vdd, vcm, temp_c = corner_value("vdd"), corner_value("vcm"), corner_value("temp")
    vrefp, vrefn = corner_value("vrefp"), corner_value("vrefn")
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    try:
        estimate = noise.run(folder, vdd, vcm, vrefp, vrefn, temp_c, args.code)
    except (RuntimeError, ValueError, OSError) as error:
        report_cpu()
        sys.exit(f"noise: {error}")

    for line in noise.report(estimate, vrefp - vrefn, args.code):
        print(line)
    report_cpu()


if __name__ == "__main__":
    main()
