#!/usr/bin/env python3
"""g and p of the path at each trim code from the states that path_step.sp wrote."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trestle import stepfit, waves  # noqa: E402

STEP_V = 0.2
CODES = (0, 7, 15)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    for code in CODES:
        path = folder / f"states_c{code}.txt"
        if not path.exists():
            sys.exit(f"path_step: {path.name} is missing")
        states = waves.read_printed_vector(path)
        gain, pole = stepfit.fit_path(states, STEP_V)
        print(f"g_c{code:02d} = {gain:.5f}")
        print(f"p_c{code:02d} = {pole:.5f}")


if __name__ == "__main__":
    main()
