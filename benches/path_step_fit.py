#!/usr/bin/env python3
"""g, p and the DAC gain of the path at each trim code from the waveforms that path_step.sp wrote."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from trestle import stepfit, waves  # noqa: E402
from trestle.bench import corner_value  # noqa: E402

CODES = (0, 7, 15)
RECORD_START = 300e-9
LEAD_IN = 1
TRANSFERS = 13
NAMES = ["v(outp)", "v(outn)", "v(inp)", "v(inn)", "v(d)", "v(pa1)", "v(pa2)"]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = corner_value("vdd")
    reference = corner_value("vrefp") - corner_value("vrefn")
    poles = []
    try:
        for code in CODES:
            data = waves.read_wrdata(folder / f"step_c{code}.txt", NAMES)
            states, inputs, bits = stepfit.sample_transfers(
                data["time"], data["v(outp)"] - data["v(outn)"], data["v(inp)"] - data["v(inn)"],
                data["v(d)"], data["v(pa1)"], data["v(pa2)"], vdd, RECORD_START, TRANSFERS)
            fit = stepfit.fit_path(states[LEAD_IN:], inputs[LEAD_IN:], bits[LEAD_IN:], reference)
            stepfit.require_circuit_signs(fit, f"code {code}")
            poles.append(fit.pole)
            print(f"g_c{code:02d} = {fit.gain:.5f}")
            print(f"p_c{code:02d} = {fit.pole:.5f}")
            print(f"dac_gain_c{code:02d} = {fit.dac_gain:.5f}")
            print(f"dac_ratio_c{code:02d} = {fit.dac_ratio:.5f}")
            print(f"offset_mv_c{code:02d} = {fit.offset * 1e3:.3f}")
            print(f"fit_rms_mv_c{code:02d} = {fit.rms * 1e3:.4f}")
            print(f"# code {code}: states {' '.join(f'{value:+.4f}' for value in states)}")
        span = poles[-1] - poles[0]
        code = stepfit.window_code(CODES, poles)
    except (OSError, ValueError) as error:
        sys.exit(f"path_step: {error}")
    print(f"span_pct = {span * 100:.3f}")
    print(f"lsb_pct = {span / 15 * 100:.3f}")
    if code is None:
        sys.exit("path_step: no code brings the pole into [0.99, 1.0]")
    print(f"code_window = {code}")
    print(f"p_window = {stepfit.pole_at_codes(CODES, poles, [code])[0]:.5f}")


if __name__ == "__main__":
    main()
